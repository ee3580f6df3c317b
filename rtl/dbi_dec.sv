module dbi_dec (
    input  logic         enable,
    input  logic [143:0] pins,
    output logic [127:0] data
);

    for (genvar pin = 0; pin < 8; pin++) begin : lane
        assign data[16 * pin +: 16] = pins[16 * pin +: 16] ^ ({16{enable}} & pins[128 +: 16]);
    end

endmodule
