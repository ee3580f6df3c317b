module prbs_gen (
    input  logic        ck,
    input  logic        rst_n,
    input  logic [1:0]  sel,
    output logic [15:0] word
);

    // the last 31 bits, oldest in bit 0
    logic [30:0] history;
    logic [1:0]  sel_last;
    logic [15:0] next_word;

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

    assign next_word = continue_sequence(history, sel);

    // a new polynomial restarts from ones, because the old history may hold a run of zeros
    always_ff @(posedge ck or negedge rst_n)
        if (!rst_n) begin
            history  <= '1;
            sel_last <= 2'd0;
            word     <= 16'd0;
        end else begin
            sel_last <= sel;
            if (sel != sel_last) begin
                history <= '1;
            end else begin
                history <= {next_word, history[30:16]};
                word    <= next_word;
            end
        end

endmodule
