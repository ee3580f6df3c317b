module code_dec #(
    parameter int PINS = 18
) (
    // master line, on the detector clock
    input  logic              ck_dll,
    input  logic              dll_rst_n,
    input  logic [9:0]        dll_code,
    output logic [32:0]       master_turn,
    output logic              master_fsel,
    output logic [15:0]       master_f,
    output logic              master_load,

    // slave lines, on the core clock
    input  logic              ck,
    input  logic              rst_n,
    input  logic [9:0]        master,
    input  logic [2*PINS-1:0] k,
    input  logic [12*PINS-1:0] offset,
    output logic [39:0]       tracked,
    output logic [PINS-1:0]   scan_hit,
    output logic [9:0]        scan_goal
);

    // master controls, in one load a controller code. Its edges reach only pd_window, and the filter
    // drops a decision that a load disturbed.
    logic [9:0] master_last;

    always_ff @(posedge ck_dll or negedge dll_rst_n)
        if (!dll_rst_n) begin
            master_last <= '0;
            master_turn <= slice_pkg::turn_lines('0);
            master_fsel <= slice_pkg::fsel_line(1'b0, 1'b0);
            master_f    <= slice_pkg::weight_lines(1'b0, '0);
            master_load <= 1'b0;
        end else begin
            master_last <= dll_code;
            master_turn <= slice_pkg::turn_lines(dll_code[9:5]);
            master_fsel <= slice_pkg::fsel_line(dll_code[5], dll_code[4]);
            master_f    <= slice_pkg::weight_lines(dll_code[4], dll_code[3:0]);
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

    // tracked goals, one pin a clock, which slave_code keeps: the master moves one code in many
    // microseconds, so a goal may be up to PINS clocks old
    logic [4:0]         scan;
    logic signed [13:0] sum;

    assign sum       = $signed({4'b0, tracked[10 * k[2 * scan +: 2] +: 10]}) + 14'($signed(offset[12 * scan +: 12]));
    assign scan_goal = sum < 0 ? 10'd0 : (sum > 14'sd1023 ? 10'd1023 : sum[9:0]);

    always_ff @(posedge ck or negedge rst_n)
        if (!rst_n) scan <= '0;
        else scan <= 32'(scan) == PINS - 1 ? 5'd0 : scan + 5'd1;

    for (genvar pin = 0; pin < PINS; pin++) begin : scan_turn
        assign scan_hit[pin] = 32'(scan) == pin;
    end

endmodule
