`timescale 1ns / 1ps

module reset_tb;

    localparam int PINS = 18;
    localparam int OUTPUT_BITS = 33 + 1 + 16 + 1 + PINS * (33 + 1 + 16 + 1) + 8 * PINS + 256 + 1 + 32 + 4;

    logic ck1 = 1'b0, ck = 1'b0, ck_dll = 1'b0, wck = 1'b0;
    logic rst_n = 1'b1;

    initial forever begin
        #0.5 ck1 = 1'b1; ck = 1'b1;
        #0.5 ck1 = 1'b0;
        #0.5 ck1 = 1'b1; ck = 1'b0;
        #0.5 ck1 = 1'b0;
    end

    always @(ck1) wck <= #0.3 ck1;

    initial begin
        #0.7;
        forever #1.0 ck_dll = !ck_dll;
    end

    logic [32:0]        master_turn;
    logic               master_fsel, master_load;
    logic [15:0]        master_f;
    logic [33*PINS-1:0] slave_turn;
    logic [PINS-1:0]    slave_fsel, slave_load;
    logic [16*PINS-1:0] slave_f;
    logic [8*PINS-1:0]  tx_word;
    logic [255:0]       rx_data;
    logic               rx_valid;
    logic [31:0]        reg_read_data;
    logic               locked, lock_failed, train_done, retrain_request;

    slice_top top (
        .ck1(ck1), .ck(ck), .ck_dll(ck_dll), .wck(wck), .rst_n(rst_n), .upw(1'b0), .dnw(1'b0),
        .master_turn(master_turn), .master_fsel(master_fsel), .master_f(master_f), .master_load(master_load),
        .slave_turn(slave_turn), .slave_fsel(slave_fsel), .slave_f(slave_f), .slave_load(slave_load),
        .tx_word(tx_word), .rx_word('0), .tx_data('0), .rx_data(rx_data), .rx_valid(rx_valid),
        .reg_address('0), .reg_write_data('0), .reg_write(1'b0), .reg_read_data(reg_read_data),
        .locked(locked), .lock_failed(lock_failed), .train_done(train_done), .retrain_request(retrain_request));

    wire [OUTPUT_BITS-1:0] outputs = {master_turn, master_fsel, master_f, master_load, slave_turn, slave_fsel,
                                      slave_f, slave_load, tx_word, rx_data, rx_valid, reg_read_data, locked,
                                      lock_failed, train_done, retrain_request};

    function automatic int unknowns(input logic [OUTPUT_BITS-1:0] bits);
        int count;
        count = 0;
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (bits[i] !== 1'b0 && bits[i] !== 1'b1) count++;
        return count;
    endfunction

    // asserted with the clocks running, then released; outputs are judged in reset and after it
    int in_reset, after_reset;

    initial begin
        #1 rst_n = 1'b0;
        #40 in_reset = unknowns(outputs);
        rst_n = 1'b1;
        #200 after_reset = unknowns(outputs);
        $display("unknown_bits_in_reset = %0d", in_reset);
        $display("unknown_bits = %0d", in_reset > after_reset ? in_reset : after_reset);
        $display("output_bits = %0d", OUTPUT_BITS);
        $finish;
    end

endmodule
