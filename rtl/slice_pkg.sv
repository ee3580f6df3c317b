package slice_pkg;

    // the word that training slips each pin to. Each module is linted as top with every file, so the
    // modules that never send or look for it would flag it as unused.
    /* verilator lint_off UNUSEDPARAM */
    localparam logic [15:0] MARKER = 16'hb5a7;
    /* verilator lint_on UNUSEDPARAM */

    // the delay line's code map, the same for the master and every slave
    localparam int STAGES = 33;
    localparam int LEGS   = 16;

    // segment s turns chain A at its even stage and chain B at its odd one of s and s + 1
    function automatic logic [STAGES-1:0] turn_lines(input logic [4:0] segment);
        return STAGES'(3) << segment;
    endfunction

    // the outer input follows the early chain in the lower half and the late one in the upper half,
    // and chain B is early in odd segments
    function automatic logic fsel_line(input logic odd_segment, input logic upper_half);
        return odd_segment ^ upper_half;
    endfunction

    // legs on the middle phase, the fine code reflected in the upper half
    function automatic logic [LEGS-1:0] weight_lines(input logic upper_half, input logic [3:0] fine);
        return upper_half ? 16'hffff >> fine : ~(16'hffff << fine);
    endfunction

endpackage
