module dbi_enc (
    input  logic         ck,
    input  logic         rst_n,
    input  logic         enable,
    input  logic [127:0] data,
    output logic [143:0] pins
);

    logic [7:0]   last_byte, next_last_byte;
    logic         last_invert, next_last_invert;
    logic [143:0] encoded;

    // a UI inverts when the byte and its bus-inversion wire would otherwise toggle five or more of
    // their nine wires. Nine wires never tie, so the choice is a running parity of the UIs whose raw
    // byte differs from the previous raw byte in five or more bits.
    always_comb begin
        logic [7:0] previous, current;
        logic       invert;
        int         toggles;
        encoded  = '0;
        previous = last_byte;
        invert   = last_invert;
        current  = '0;
        for (int ui = 0; ui < 16; ui++) begin
            for (int bit_index = 0; bit_index < 8; bit_index++)
                current[bit_index] = data[16 * bit_index + ui];
            toggles = 0;
            for (int bit_index = 0; bit_index < 8; bit_index++)
                toggles = toggles + ((current[bit_index] != previous[bit_index]) ? 1 : 0);
            invert = enable && (invert ^ (toggles >= 5));
            for (int bit_index = 0; bit_index < 8; bit_index++)
                encoded[16 * bit_index + ui] = current[bit_index] ^ invert;
            encoded[128 + ui] = invert;
            previous = current;
        end
        next_last_byte   = previous;
        next_last_invert = invert;
    end

    always_ff @(posedge ck or negedge rst_n)
        if (!rst_n) begin
            pins        <= '0;
            last_byte   <= '0;
            last_invert <= 1'b0;
        end else begin
            pins        <= encoded;
            last_byte   <= next_last_byte;
            last_invert <= next_last_invert;
        end

endmodule
