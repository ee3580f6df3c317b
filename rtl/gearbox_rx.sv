module gearbox_rx (
    input  logic        ck1,
    input  logic        rst_n,
    input  logic        load,
    input  logic [3:0]  slip,
    input  logic [7:0]  in,
    output logic [15:0] word
);

    // oldest bit in bit 0
    logic [23:0] history;
    logic [31:0] next_history;

    assign next_history = {in, history};

    always_ff @(posedge ck1 or negedge rst_n)
        if (!rst_n) begin
            history <= '0;
            word    <= '0;
        end else begin
            history <= next_history[31:8];
            if (load)
                word <= next_history[{1'b0, slip} +: 16];
        end

endmodule
