module gearbox_tx (
    input  logic        ck1,
    input  logic        rst_n,
    input  logic        load,
    input  logic [15:0] word,
    output logic [7:0]  out
);

    logic [7:0] upper;

    // load is high on the ck1 edge that coincides with a core edge
    always_ff @(posedge ck1 or negedge rst_n)
        if (!rst_n) begin
            upper <= '0;
            out   <= '0;
        end else if (load) begin
            upper <= word[15:8];
            out   <= word[7:0];
        end else begin
            out   <= upper;
        end

endmodule
