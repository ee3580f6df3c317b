module prbs_chk (
    input  logic        ck,
    input  logic        rst_n,
    input  logic [1:0]  sel,
    input  logic [15:0] word,
    input  logic        clear,
    input  logic        resync,
    output logic        locked,
    output logic [15:0] errors
);

    // unlocked, each word is predicted from the received bits, which follows a slip. Locked, it is
    // predicted from the checker's own sequence, so each wrong bit counts once.
    logic [30:0] received;
    logic [30:0] expected;
    logic [30:0] history;
    logic [15:0] predicted, miss;
    logic [1:0]  filled;
    logic        stuck;
    logic [4:0]  miss_count;

    function automatic logic [15:0] continue_sequence(input logic [30:0] past, input logic [1:0] poly);
        logic [46:0] bits;
        int taps_n, taps_m;
        case (poly)
            2'd1:    begin taps_n = 15; taps_m = 14; end
            2'd2:    begin taps_n = 31; taps_m = 28; end
            default: begin taps_n = 7;  taps_m = 6;  end
        endcase
        bits = {16'b0, past};
        for (int i = 0; i < 16; i++)
            bits[31 + i] = bits[31 + i - taps_n] ^ bits[31 + i - taps_m];
        return bits[46:31];
    endfunction

    assign history   = locked ? expected : received;
    assign predicted = continue_sequence(history, sel);
    assign miss      = word ^ predicted;

    // PRBS7 and PRBS15 never hold a word of equal bits
    assign stuck = (sel != 2'd2) && (word == 16'h0000 || word == 16'hffff);

    always_comb begin
        miss_count = '0;
        for (int i = 0; i < 16; i++)
            miss_count = miss_count + 5'(miss[i]);
    end

    always_ff @(posedge ck or negedge rst_n)
        if (!rst_n) begin
            received   <= '0;
            expected   <= '0;
            filled     <= '0;
            locked     <= 1'b0;
            errors     <= '0;
        end else begin
            received   <= {word, received[30:16]};
            if (filled != 2'd2)
                filled <= filled + 2'd1;

            if (resync || !locked) begin
                expected <= {word, received[30:16]};
                locked   <= !resync && filled == 2'd2 && miss == 16'd0 && !stuck && word != 16'd0;
            end else begin
                expected <= {predicted, expected[30:16]};
            end

            if (clear)
                errors <= '0;
            else if (locked && !resync)
                errors <= errors > 16'hffff - 16'(miss_count) ? 16'hffff : errors + 16'(miss_count);
        end

endmodule
