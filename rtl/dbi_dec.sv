module dbi_dec (
    input  logic         enable,
    input  logic [287:0] pins,
    output logic [255:0] data
);

    for (genvar pin = 0; pin < 16; pin++) begin : lane
        assign data[16 * pin +: 16] = pins[16 * pin +: 16] ^ ({16{enable}} & pins[16 * (16 + pin / 8) +: 16]);
    end

endmodule
