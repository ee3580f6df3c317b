`timescale 1ns / 1ps

module slice_map_tb;

    import slice_pkg::*;

    logic ck1 = 1'b0, ck = 1'b0, ck_dll = 1'b0, wck = 1'b0;
    logic rst_n = 1'b0;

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
    logic [255:0]       tx_data = '0;
    logic [255:0]       rx_data;
    logic               rx_valid;
    logic [6:0]         reg_address = '0;
    logic [31:0]        reg_write_data = '0;
    logic               reg_write = 1'b0;
    logic [31:0]        reg_read_data;
    logic               locked, lock_failed, train_done, retrain_request;

    slice_top top (
        .ck1(ck1), .ck(ck), .ck_dll(ck_dll), .wck(wck), .rst_n(rst_n), .upw(1'b0), .dnw(1'b0),
        .master_turn(master_turn), .master_fsel(master_fsel), .master_f(master_f), .master_load(master_load),
        .slave_turn(slave_turn), .slave_fsel(slave_fsel), .slave_f(slave_f), .slave_load(slave_load),
        .tx_word(tx_word), .rx_word('0), .tx_data(tx_data), .rx_data(rx_data), .rx_valid(rx_valid),
        .reg_address(reg_address), .reg_write_data(reg_write_data), .reg_write(reg_write),
        .reg_read_data(reg_read_data), .locked(locked), .lock_failed(lock_failed), .train_done(train_done),
        .retrain_request(retrain_request));

    logic [255:0]       word;
    logic [16*PINS-1:0] aligned;

    // one user word through the encoder from a quiet bus
    task automatic send(input string label);
        @(negedge ck) tx_data = '0;
        @(negedge ck) tx_data = word;
        @(negedge ck) $display("%s %h", label, top.encoded);
        tx_data = '0;
    endtask

    initial begin
        if (!$value$plusargs("word=%h", word) || !$value$plusargs("aligned=%h", aligned))
            $fatal(1, "give +word=HEX and +aligned=HEX");

        // the package's placement
        for (int pin = 0; pin < 8 * BYTES; pin++)
            $display("data_slice %0d %0d", pin, data_slice(pin));
        for (int byte_index = 0; byte_index < BYTES; byte_index++)
            $display("inversion_slice %0d %0d", byte_index, inversion_slice(byte_index));

        #5 rst_n = 1'b1;
        repeat (4) @(negedge ck);
        send("plain");

        // bus inversion on
        @(negedge ck) begin
            reg_address    = 7'h00;
            reg_write_data = 32'd4;
            reg_write      = 1'b1;
        end
        @(negedge ck) reg_write = 1'b0;
        send("inverted");

        force top.aligned_flat = aligned;
        #0.1 $display("decoded %h", top.decoded);
        release top.aligned_flat;
        $finish;
    end

endmodule
