module rx_fifo (
    input  logic       wck,
    input  logic       wrst_n,
    input  logic [7:0] din,
    input  logic       ck1,
    input  logic       rrst_n,
    output logic [7:0] dout
);

    logic [7:0] memory [4];
    logic [2:0] write_bin, write_gray;
    logic [2:0] read_bin;
    logic [2:0] gray_meta, gray_sync;
    logic [2:0] write_seen;
    logic [2:0] fill;
    logic       started;

    // write side
    always_ff @(posedge wck or negedge wrst_n)
        if (!wrst_n) begin
            write_bin  <= '0;
            write_gray <= '0;
        end else begin
            write_bin  <= write_bin + 3'd1;
            write_gray <= (write_bin + 3'd1) ^ ((write_bin + 3'd1) >> 1);
        end

    always_ff @(posedge wck)
        memory[write_bin[1:0]] <= din;

    // read side
    assign write_seen = gray_sync ^ (gray_sync >> 1) ^ (gray_sync >> 2);

    assign fill = write_seen - read_bin;

    // reading starts at a fill of two words and then runs on every ck1, since wck has the same rate
    always_ff @(posedge ck1 or negedge rrst_n)
        if (!rrst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
            read_bin  <= '0;
            started   <= 1'b0;
            dout      <= '0;
        end else begin
            gray_meta <= write_gray;
            gray_sync <= gray_meta;
            if (fill >= 3'd2)
                started <= 1'b1;
            if ((started || fill >= 3'd2) && fill != 3'd0) begin
                dout     <= memory[read_bin[1:0]];
                read_bin <= read_bin + 3'd1;
            end
        end

endmodule
