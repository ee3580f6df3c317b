package slice_pkg;

    // the word that training slips each pin to. Each module is linted as top with every file, so the
    // modules that never send or look for it would flag it as unused.
    /* verilator lint_off UNUSEDPARAM */
    localparam logic [15:0] MARKER = 16'hb5a7;

    // training phases, broadcast from the sequencer to every lane
    localparam logic [2:0] IDLE = 3'd0, WALK = 3'd1, SWEEP = 3'd2, CENTRE = 3'd3, ALIGN = 3'd4, FINISH = 3'd5;
    /* verilator lint_on UNUSEDPARAM */

    // the lanes on each side of the shared logic, registered every GROUP lanes on the way out and back, so
    // that a request from the shared logic to the farthest lane and its answer take 2 * GROUPS + 1 clocks
    // with the shared logic's own registers
    /* verilator lint_off UNUSEDPARAM */
    localparam int PINS         = 18;
    localparam int HALF         = PINS / 2;
    localparam int GROUP        = 3;
    localparam int GROUPS       = HALF / GROUP;
    localparam int ROUND_TRIP   = 2 * GROUPS + 1;
    localparam int READ_LATENCY = ROUND_TRIP;
    /* verilator lint_on UNUSEDPARAM */

    // each byte's eight data pins and its bus-inversion pin sit on nine neighbouring slices, the inversion
    // slice in the middle, so that the byte's encoder and decoder above it are within four slices of every
    // pin that they serve
    /* verilator lint_off UNUSEDPARAM */
    localparam int BYTES          = 2;
    localparam int BYTE_SLICES    = PINS / BYTES;
    localparam int INVERSION_SLOT = 4;
    /* verilator lint_on UNUSEDPARAM */

    function automatic int data_slice(input int pin);
        return BYTE_SLICES * (pin / 8) + pin % 8 + (pin % 8 >= INVERSION_SLOT ? 1 : 0);
    endfunction

    function automatic int inversion_slice(input int byte_index);
        return BYTE_SLICES * byte_index + INVERSION_SLOT;
    endfunction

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
