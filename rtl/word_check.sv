module word_check (
    input  logic        ck,
    input  logic        rst_n,
    input  logic [15:0] word,
    input  logic [15:0] previous,
    output logic        word_error
);

    // training sends PRBS7, so every received bit must equal the XOR of the bits 6 and 7 before it. The
    // check follows the stream through a slip after one word, and a dead pin's zeros never pass it.
    logic [31:0] stream;
    logic [15:0] miss;

    assign stream = {word, previous};

    always_comb
        for (int i = 0; i < 16; i++)
            miss[i] = stream[16 + i] ^ stream[10 + i] ^ stream[9 + i];

    always_ff @(posedge ck or negedge rst_n)
        if (!rst_n) word_error <= 1'b1;
        else word_error <= miss != 16'd0 || word == 16'd0;

endmodule
