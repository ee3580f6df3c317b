`timescale 1ns / 1ps

module slice_tb;

    localparam int PINS = 18;

    logic ck1 = 1'b0, ck = 1'b0, ck_dll = 1'b0, wck = 1'b0;
    logic rst_n = 1'b1;
    logic strobe_running = 1'b1;

    // ck1 and the core clock rise together; wck trails ck1
    initial forever begin
        #0.5 ck1 = 1'b1; ck = 1'b1;
        #0.5 ck1 = 1'b0;
        #0.5 ck1 = 1'b1; ck = 1'b0;
        #0.5 ck1 = 1'b0;
    end

    always @(ck1) wck <= #0.3 ck1;

    // detector clock, divided from the strobe, stops with it
    initial begin
        #0.7;
        forever #1.0 if (strobe_running) ck_dll = !ck_dll;
    end

    // design
    logic                upw = 1'b0, dnw = 1'b0;
    logic [31:0]         master_csel;
    logic                master_fsel, master_load;
    logic [15:0]         master_f;
    logic [32*PINS-1:0]  slave_csel;
    logic [PINS-1:0]     slave_fsel, slave_load;
    logic [16*PINS-1:0]  slave_f;
    logic [8*PINS-1:0]   tx_word;
    logic [8*PINS-1:0]   rx_word = '0;
    logic [255:0]        tx_data = '0;
    logic [255:0]        rx_data;
    logic                rx_valid;
    logic [6:0]          reg_address = '0;
    logic [31:0]         reg_write_data = '0;
    logic                reg_write = 1'b0;
    logic [31:0]         reg_read_data;
    logic                locked, lock_failed, train_done, retrain_request;

    slice_top top (.*);

    // line model tables, written by the Python bench before it toggles reload
    logic [6:0] pin_model [PINS * 1024];
    logic [1:0] master_model [1024];
    logic       reload = 1'b0;

    always @(reload) begin
        $readmemh("pin_model.hex", pin_model);
        $readmemh("master_model.hex", master_model);
    end

    function automatic logic [9:0] line_code(input logic [31:0] csel, input logic fsel, input logic [15:0] f);
        return 10'($countones(csel) * 32 + fsel * 16 + $countones(f));
    endfunction

    // detector: the master line takes its controls one cycle late, the detector answers one cycle later
    logic [9:0] master_code = '0;

    always @(posedge ck_dll) begin
        master_code <= line_code(master_csel, master_fsel, master_f);
        {upw, dnw}  <= master_model[master_code];
    end

    // each pin's stream is the transmitted stream delayed by a number of bits and corrupted outside the eye
    logic [63:0] sent [PINS];
    logic [9:0]  pin_code [PINS];
    logic [6:0]  pin_state [PINS];
    logic [31:0] noise = 32'h1;
    logic        inject_request = 1'b0, inject_done = 1'b0;
    logic [4:0]  inject_pin = '0;
    logic [2:0]  inject_bit = '0;

    always @(posedge ck1) begin
        noise <= {noise[30:0], noise[31] ^ noise[21] ^ noise[1] ^ noise[0]};
        for (int pin = 0; pin < PINS; pin++) begin
            sent[pin]      <= {tx_word[8 * pin +: 8], sent[pin][63:8]};
            if (slave_load[pin])
                pin_code[pin] <= line_code(slave_csel[32 * pin +: 32], slave_fsel[pin], slave_f[16 * pin +: 16]);
            pin_state[pin] <= pin_model[pin * 1024 + pin_code[pin]];
        end
    end

    always @(posedge wck) begin
        for (int pin = 0; pin < PINS; pin++) begin
            logic [7:0] word;
            word = sent[pin][(56 - pin_state[pin][5:0]) +: 8];
            if (pin_state[pin][6])
                word = word ^ (8'(noise >> pin) | 8'h01);
            if (inject_request != inject_done && 32'(inject_pin) == pin)
                word[inject_bit] = !word[inject_bit];
            rx_word[8 * pin +: 8] <= word;
        end
        if (inject_request != inject_done)
            inject_done <= inject_request;
    end

    // code monitors: largest step of each slave line, and master moves once locked
    logic [9:0]  slave_last [PINS];
    logic [9:0]  slave_step [PINS];
    logic [9:0]  master_last = '0;
    logic [9:0]  master_step = '0;
    logic [31:0] master_moves = '0;

    initial
        for (int pin = 0; pin < PINS; pin++) begin
            slave_last[pin] = '0;
            slave_step[pin] = '0;
            pin_code[pin]   = '0;
        end

    always @(posedge ck) begin
        for (int pin = 0; pin < PINS; pin++) if (slave_load[pin]) begin
            logic [9:0] now, change;
            now = line_code(slave_csel[32 * pin +: 32], slave_fsel[pin], slave_f[16 * pin +: 16]);
            change = now > slave_last[pin] ? now - slave_last[pin] : slave_last[pin] - now;
            if (change > slave_step[pin]) slave_step[pin] <= change;
            slave_last[pin] <= now;
        end
    end

    always @(posedge ck_dll) begin
        logic [9:0] now, change;
        now = line_code(master_csel, master_fsel, master_f);
        change = now > master_last ? now - master_last : master_last - now;
        if (top.controller.locked && change != 0) begin
            master_moves <= master_moves + 1;
            if (change > master_step) master_step <= change;
        end
        master_last <= now;
    end

endmodule
