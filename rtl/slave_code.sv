module slave_code (
    input  logic        ck,
    input  logic        rst_n,
    input  logic        master_valid,
    input  logic        direct,
    input  logic [9:0]  direct_code,
    input  logic        scan_hit,
    input  logic [9:0]  scan_goal,
    output logic [9:0]  code,
    output logic        at_target,
    output logic [31:0] csel,
    output logic        fsel,
    output logic [15:0] f,
    output logic        load
);

    // the tracked goal is refreshed when code_dec's scan comes by. While the line takes its code directly
    // the goal follows that code, and training splits it into k and offset with the same sum, so the goal
    // is right when the line is handed back.
    logic [9:0] goal, target, next_code;

    assign target    = direct ? direct_code : goal;
    assign at_target = target == code;

    always_comb
        if (!master_valid || at_target)
            next_code = code;
        else if (target > code)
            next_code = code + 10'd1;
        else
            next_code = code - 10'd1;

    always_ff @(posedge ck or negedge rst_n)
        if (!rst_n) begin
            goal <= '0;
            code <= '0;
            csel <= '0;
            fsel <= 1'b0;
            f    <= '0;
            load <= 1'b0;
        end else begin
            if (direct)
                goal <= direct_code;
            else if (scan_hit)
                goal <= scan_goal;
            code <= next_code;
            csel <= slice_pkg::coarse_lines(next_code[9:5]);
            fsel <= next_code[4];
            f    <= slice_pkg::fine_lines(next_code[3:0]);
            load <= next_code != code;
        end

endmodule
