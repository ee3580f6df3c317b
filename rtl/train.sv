module train #(
    parameter int PINS         = 18,
    parameter int LAT          = 5,
    parameter int TRAIN_LIMIT  = 8191
) (
    input  logic               ck,
    input  logic               rst_n,
    input  logic               start,
    input  logic               master_valid,
    input  logic [9:0]         master,
    input  logic [39:0]        tracked,
    input  logic [9:0]         u,
    input  logic [9:0]         line_code,
    input  logic [10*PINS-1:0] targets,
    input  logic [PINS-1:0]    settled,
    input  logic [PINS-1:0]    finished,
    input  logic [PINS-1:0]    aligned,
    input  logic [2*PINS-1:0]  marker_phase,
    input  logic [PINS-1:0]    fail,

    // to every pin
    output logic               begin_training,
    output logic               sweeping,
    output logic               judged,
    output logic               centring,
    output logic               aligning,
    output logic [PINS-1:0]    finishing,
    output logic               slip_reset,
    output logic [9:0]         sweep_code,
    output logic [9:0]         sweep_seen,
    output logic [9:0]         middle_code,
    output logic               align_window,
    output logic               align_retry,
    output logic [1:0]         split_k_held,
    output logic [11:0]        split_offset_held,
    output logic               reference_valid,
    output logic [1:0]         reference_phase,

    output logic [1:0]         tx_mode,
    output logic [1:0]         frame,
    output logic [2:0]         phase,
    output logic               busy,
    output logic               done,
    output logic [15:0]        clocks
);

    localparam logic [2:0] IDLE = 3'd0, WALK = 3'd1, SWEEP = 3'd2, CENTRE = 3'd3, ALIGN = 3'd4, FINISH = 3'd5;
    localparam logic [1:0] MODE_DATA = 2'd0, MODE_PRBS = 2'd1, MODE_FRAME = 2'd2;
    localparam int FLUSH = LAT + 3;
    localparam int ALIGN_WAIT = LAT + 6;

    logic [9:0]  period_code;
    logic [4:0]  wait_count;
    logic [13:0] elapsed;
    logic [4:0]  index;
    logic [3:0]  align_wait;
    logic [2:0]  align_watch;
    logic [9:0]  t0, ui_live;
    logic [8:0]  ui_half;

    assign t0      = tracked[9:0];
    assign ui_live = tracked[19:10] - tracked[9:0];
    assign ui_half = ui_live[9:1];

    assign busy    = phase != IDLE;
    assign tx_mode = phase == ALIGN ? MODE_FRAME : (phase == IDLE ? MODE_DATA : MODE_PRBS);

    // reference pin for the word delay: the lowest pin that saw the marker
    always_comb begin
        reference_valid = 1'b0;
        reference_phase = '0;
        for (int pin = PINS - 1; pin >= 0; pin--)
            if (aligned[pin] && !fail[pin]) begin
                reference_valid = 1'b1;
                reference_phase = marker_phase[2 * pin +: 2];
            end
    end

    // line code of the word that word_check judges now; every line holds the same code in the sweep
    logic [9:0] sweep_history [LAT];
    logic [9:0] sweep_last;

    always_ff @(posedge ck or negedge rst_n)
        if (!rst_n)
            for (int stage = 0; stage < LAT; stage++)
                sweep_history[stage] <= '0;
        else begin
            sweep_history[0] <= line_code;
            for (int stage = 1; stage < LAT; stage++)
                sweep_history[stage] <= sweep_history[stage - 1];
        end

    assign sweep_seen = sweep_history[LAT - 1];
    assign judged     = phase == SWEEP && sweep_seen != sweep_last;

    // shared split of a centre into k and offset: k is the whole number of UIs nearest to
    // (centre + u - tracked quarter) / UI
    logic [9:0]         split_code, split_tracked;
    logic signed [12:0] excess;
    logic [1:0]         split_k;
    logic [11:0]        split_offset;

    always_comb begin
        split_code = targets[10 * index +: 10];
        excess     = $signed({3'b0, split_code}) + $signed({3'b0, u}) - $signed({3'b0, t0});
        if (excess < $signed({4'b0, ui_half}))
            split_k = 2'd0;
        else if (excess < $signed({3'b0, ui_live}) + $signed({4'b0, ui_half}))
            split_k = 2'd1;
        else if (excess < $signed({2'b0, ui_live, 1'b0}) + $signed({4'b0, ui_half}))
            split_k = 2'd2;
        else
            split_k = 2'd3;
        split_tracked = tracked[10 * split_k +: 10];
        split_offset  = 12'(split_code) - 12'(split_tracked);
    end

    // the split is registered and a pin takes it a clock later, at index pin + 1, since the mux, the
    // comparisons and the subtraction behind it fill a core cycle at the slow corner
    always_ff @(posedge ck or negedge rst_n)
        if (!rst_n) begin
            split_k_held      <= '0;
            split_offset_held <= '0;
        end else begin
            split_k_held      <= split_k;
            split_offset_held <= split_offset;
        end

    // slip search windows, shared by every pin
    assign align_window = phase == ALIGN && align_wait == 4'(ALIGN_WAIT);
    assign align_retry  = align_window && align_watch == 3'd4;

    // sequence
    always_ff @(posedge ck or negedge rst_n)
        if (!rst_n) begin
            phase        <= IDLE;
            done         <= 1'b0;
            clocks       <= '0;
            elapsed      <= '0;
            wait_count   <= '0;
            sweep_code   <= '0;
            sweep_last   <= '0;
            period_code  <= '0;
            middle_code  <= '0;
            frame        <= '0;
            index        <= '0;
            align_wait   <= '0;
            align_watch  <= '0;
        end else begin
            frame      <= frame + 2'd1;
            sweep_last <= sweep_seen;
            if (phase != IDLE) begin
                elapsed <= elapsed + 14'd1;
                clocks  <= clocks + 16'd1;
            end

            case (phase)
                IDLE:
                    if (start && master_valid) begin
                        phase        <= WALK;
                        done         <= 1'b0;
                        clocks       <= '0;
                        elapsed      <= '0;
                        wait_count   <= '0;
                        sweep_code   <= '0;
                        period_code  <= master;
                        middle_code  <= 10'((11'(master) + 11'd1) >> 1);
                    end
                WALK:
                    if (&settled) begin
                        if (wait_count == 5'(FLUSH)) begin
                            phase      <= SWEEP;
                            wait_count <= '0;
                        end else begin
                            wait_count <= wait_count + 5'd1;
                        end
                    end
                // the lines fall behind the sweep code by the extra updates of each boundary step, so
                // the sweep ends once they have reached the master code
                SWEEP:
                    if (sweep_code != period_code) begin
                        sweep_code <= sweep_code + 10'd1;
                    end else if (&settled) begin
                        if (wait_count == 5'(FLUSH)) begin
                            phase      <= CENTRE;
                            wait_count <= '0;
                        end else begin
                            wait_count <= wait_count + 5'd1;
                        end
                    end
                CENTRE:
                    if (&settled) begin
                        if (wait_count == 5'(FLUSH)) begin
                            phase       <= ALIGN;
                            wait_count  <= '0;
                            align_wait  <= '0;
                            align_watch <= '0;
                        end else begin
                            wait_count <= wait_count + 5'd1;
                        end
                    end
                ALIGN: begin
                    if (align_wait != 4'(ALIGN_WAIT))
                        align_wait <= align_wait + 4'd1;
                    else if (align_watch == 3'd4) begin
                        align_wait  <= '0;
                        align_watch <= '0;
                    end else
                        align_watch <= align_watch + 3'd1;
                    if (&finished) begin
                        phase <= FINISH;
                        index <= '0;
                    end
                end
                FINISH:
                    if (32'(index) == PINS) begin
                        phase <= IDLE;
                        done  <= 1'b1;
                    end else begin
                        index <= index + 5'd1;
                    end
                default: phase <= IDLE;
            endcase

            if (phase != IDLE && phase != FINISH && elapsed == 14'(TRAIN_LIMIT)) begin
                phase <= FINISH;
                index <= '0;
            end
        end

    // to every pin
    assign begin_training = phase == IDLE && start && master_valid;
    assign sweeping       = phase == WALK || phase == SWEEP;
    assign centring       = phase == CENTRE;
    assign aligning       = phase == ALIGN;
    assign slip_reset     = phase == CENTRE && &settled;

    for (genvar pin = 0; pin < PINS; pin++) begin : pin_turn
        assign finishing[pin] = phase == FINISH && 32'(index) == pin + 1;
    end

endmodule
