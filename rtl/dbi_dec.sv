module dbi_dec (
    input  logic         enable,
    input  logic [287:0] pins,
    output logic [255:0] data
);

    always_comb
        for (int pin = 0; pin < 16; pin++)
            for (int ui = 0; ui < 16; ui++)
                data[16 * pin + ui] = pins[16 * pin + ui] ^ (enable & pins[16 * (16 + pin / 8) + ui]);

endmodule
