module code_dec #(
    parameter int PINS = 18
) (
    // master line, on the detector clock
    input  logic              ck_dll,
    input  logic              dll_rst_n,
    input  logic [9:0]        dll_code,
    output logic [31:0]       master_csel,
    output logic              master_fsel,
    output logic [15:0]       master_f,
    output logic              master_load,

    // slave lines, on the core clock
    input  logic              ck,
    input  logic              rst_n,
    input  logic              master_valid,
    input  logic [9:0]        master,
    input  logic [2*PINS-1:0] k,
    input  logic [12*PINS-1:0] offset,
    input  logic [PINS-1:0]   direct_target,
    input  logic [10*PINS-1:0] direct_code,
    output logic [39:0]       tracked,
    output logic [10*PINS-1:0] line_code,
    output logic [32*PINS-1:0] slave_csel,
    output logic [PINS-1:0]   slave_fsel,
    output logic [16*PINS-1:0] slave_f,
    output logic [PINS-1:0]   slave_load
);

    // thermometer codes, so that one code step moves one wire
    function automatic logic [31:0] coarse_lines(input logic [4:0] coarse);
        return (32'd1 << coarse) - 32'd1;
    endfunction

    function automatic logic [15:0] fine_lines(input logic [3:0] fine);
        return (16'd1 << fine) - 16'd1;
    endfunction

    // master controls
    logic [9:0] master_last;

    always_ff @(posedge ck_dll or negedge dll_rst_n)
        if (!dll_rst_n) begin
            master_last <= '0;
            master_csel <= '0;
            master_fsel <= 1'b0;
            master_f    <= '0;
            master_load <= 1'b0;
        end else begin
            master_last <= dll_code;
            master_csel <= coarse_lines(dll_code[9:5]);
            master_fsel <= dll_code[4];
            master_f    <= fine_lines(dll_code[3:0]);
            master_load <= dll_code != master_last;
        end

    // tracked part round((2k+1) * master / 4) for k = 0..3, rounded once so that k adds no error. It is
    // registered, since the master code moves rarely and the slave sum behind it fills a core cycle.
    logic [12:0] times [4];

    always_comb begin
        times[0] = 13'(master);
        times[1] = 13'(master) + 13'({master, 1'b0});
        times[2] = 13'({master, 2'b0}) + 13'(master);
        times[3] = 13'({master, 3'b0}) - 13'(master);
    end

    always_ff @(posedge ck or negedge rst_n)
        if (!rst_n)
            tracked <= '0;
        else
            for (int j = 0; j < 4; j++)
                tracked[10 * j +: 10] <= 10'((times[j] + 13'd2) >> 2);

    // slave codes walk one code an update towards their targets
    for (genvar pin = 0; pin < PINS; pin++) begin : slave
        logic signed [13:0] sum;
        logic [9:0]         target;
        logic [9:0]         current;
        logic [9:0]         next_code;

        assign sum = $signed({4'b0, tracked[10 * k[2 * pin +: 2] +: 10]}) + 14'($signed(offset[12 * pin +: 12]));
        assign target = direct_target[pin] ? direct_code[10 * pin +: 10] :
                        (sum < 0 ? 10'd0 : (sum > 14'sd1023 ? 10'd1023 : sum[9:0]));

        always_comb
            if (!master_valid || target == current)
                next_code = current;
            else if (target > current)
                next_code = current + 10'd1;
            else
                next_code = current - 10'd1;

        always_ff @(posedge ck or negedge rst_n)
            if (!rst_n) begin
                current                 <= '0;
                slave_csel[32 * pin +: 32] <= '0;
                slave_fsel[pin]         <= 1'b0;
                slave_f[16 * pin +: 16] <= '0;
                slave_load[pin]         <= 1'b0;
            end else begin
                current                 <= next_code;
                slave_csel[32 * pin +: 32] <= coarse_lines(next_code[9:5]);
                slave_fsel[pin]         <= next_code[4];
                slave_f[16 * pin +: 16] <= fine_lines(next_code[3:0]);
                slave_load[pin]         <= next_code != current;
            end

        assign line_code[10 * pin +: 10] = current;
    end

endmodule
