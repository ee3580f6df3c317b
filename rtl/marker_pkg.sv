package marker_pkg;

    // the word that training slips each pin to. Each module is linted as top with every file, so the
    // modules that never send or look for it would flag it as unused.
    /* verilator lint_off UNUSEDPARAM */
    localparam logic [15:0] MARKER = 16'hb5a7;
    /* verilator lint_on UNUSEDPARAM */

endpackage
