package slice_pkg;

    // the word that training slips each pin to. Each module is linted as top with every file, so the
    // modules that never send or look for it would flag it as unused.
    /* verilator lint_off UNUSEDPARAM */
    localparam logic [15:0] MARKER = 16'hb5a7;
    /* verilator lint_on UNUSEDPARAM */

    // the delay line's code map, the same for the master and every slave: thermometer codes, so that one
    // code step moves one wire
    function automatic logic [31:0] coarse_lines(input logic [4:0] coarse);
        return (32'd1 << coarse) - 32'd1;
    endfunction

    function automatic logic [15:0] fine_lines(input logic [3:0] fine);
        return (16'd1 << fine) - 16'd1;
    endfunction

endpackage
