module train #(
    parameter int PINS         = 18,
    parameter int LAT          = 6,
    parameter int MIN_WIDTH    = 6,
    parameter int REFIND_LIMIT = 2047,
    parameter int TRAIN_LIMIT  = 8191,
    parameter logic [15:0] MARKER = 16'hb5a7
) (
    input  logic               ck,
    input  logic               rst_n,
    input  logic               start,
    input  logic               master_valid,
    input  logic [9:0]         master,
    input  logic [39:0]        tracked,
    input  logic [9:0]         u,
    input  logic [10*PINS-1:0] line_code,
    input  logic [PINS-1:0]    word_error,
    input  logic [16*PINS-1:0] rx_word,
    output logic [2*PINS-1:0]  k,
    output logic [12*PINS-1:0] offset,
    output logic [PINS-1:0]    direct_target,
    output logic [10*PINS-1:0] direct_code,
    output logic [4*PINS-1:0]  slip,
    output logic [2*PINS-1:0]  word_delay,
    output logic [1:0]         tx_mode,
    output logic [1:0]         frame,
    output logic [2:0]         phase,
    output logic               busy,
    output logic               done,
    output logic [PINS-1:0]    fail,
    output logic [PINS-1:0]    moved,
    output logic [15:0]        clocks
);

    localparam logic [2:0] IDLE = 3'd0, WALK = 3'd1, SWEEP = 3'd2, MOVE = 3'd3, REFIND = 3'd4,
                           ALIGN = 3'd5, FINISH = 3'd6;
    localparam logic [1:0] MODE_DATA = 2'd0, MODE_PRBS = 2'd1, MODE_FRAME = 2'd2;
    localparam logic [2:0] P_IDLE = 3'd0, P_LEFT = 3'd1, P_RIGHT = 3'd2, P_CENTRE = 3'd3, P_DONE = 3'd4,
                           P_FAIL = 3'd5, P_WALK = 3'd6;
    localparam int FLUSH = LAT + 3;
    localparam int ALIGN_WAIT = LAT + 6;

    logic [9:0]  period_code, quarter_code, ui_code, upper_code;
    logic [9:0]  sweep_code;
    logic [4:0]  wait_count;
    logic [13:0] elapsed;
    logic [11:0] refind_time;
    logic [4:0]  index;
    logic [3:0]  align_wait;
    logic [2:0]  align_watch;
    logic        align_window, align_retry;
    logic [PINS-1:0] settled, finished, aligned;
    logic [1:0]  reference_phase;
    logic        reference_valid;
    logic [2*PINS-1:0]  marker_phase;
    logic [10*PINS-1:0] left_found, right_found, targets;
    logic [PINS-1:0]    found;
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

    // line code of the word that the checker judges now; every line holds the same code in the sweep
    logic [9:0] sweep_history [LAT];
    logic [9:0] sweep_seen, sweep_last;

    always_ff @(posedge ck or negedge rst_n)
        if (!rst_n)
            for (int stage = 0; stage < LAT; stage++)
                sweep_history[stage] <= '0;
        else begin
            sweep_history[0] <= line_code[9:0];
            for (int stage = 1; stage < LAT; stage++)
                sweep_history[stage] <= sweep_history[stage - 1];
        end

    assign sweep_seen = sweep_history[LAT - 1];

    // shared centre and move, one pin a clock
    logic [9:0]  move_left, move_right, move_centre, move_target;
    logic        move_found, move_moved;

    always_comb begin
        move_left   = left_found[10 * index +: 10];
        move_right  = right_found[10 * index +: 10];
        move_found  = found[index];
        move_centre = 10'((11'(move_left) + 11'(move_right) + 11'd1) >> 1);
        move_moved  = 1'b1;
        if (move_centre < quarter_code)
            move_target = move_centre + ui_code;
        else if (move_centre >= upper_code)
            move_target = move_centre - ui_code;
        else begin
            move_target = move_centre;
            move_moved  = 1'b0;
        end
    end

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
    logic [1:0]  split_k_held;
    logic [11:0] split_offset_held;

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
            quarter_code <= '0;
            ui_code      <= '0;
            upper_code   <= '0;
            frame        <= '0;
            index        <= '0;
            refind_time  <= '0;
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
                        quarter_code <= 10'((11'(master) + 11'd2) >> 2);
                        ui_code      <= 10'((11'(master) + 11'd1) >> 1);
                        upper_code   <= 10'((11'(master) + 11'd2) >> 2) + 10'((11'(master) + 11'd1) >> 1);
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
                SWEEP:
                    if (sweep_code != period_code) begin
                        sweep_code <= sweep_code + 10'd1;
                    end else if (wait_count == 5'(FLUSH)) begin
                        phase      <= MOVE;
                        wait_count <= '0;
                        index      <= '0;
                    end else begin
                        wait_count <= wait_count + 5'd1;
                    end
                MOVE:
                    if (32'(index) != PINS) begin
                        index <= index + 5'd1;
                    end else if (&settled) begin
                        if (wait_count == 5'(FLUSH)) begin
                            phase       <= REFIND;
                            wait_count  <= '0;
                            refind_time <= '0;
                        end else begin
                            wait_count <= wait_count + 5'd1;
                        end
                    end
                REFIND: begin
                    refind_time <= refind_time + 12'd1;
                    if (&finished) begin
                        phase       <= ALIGN;
                        align_wait  <= '0;
                        align_watch <= '0;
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

    // each pin
    for (genvar pin = 0; pin < PINS; pin++) begin : bit_train
        logic [9:0]  line;
        logic [9:0]  target;
        logic [9:0]  left_edge;
        logic [10:0] seen_left, seen_right;
        logic [9:0]  refound;
        logic [3:0]  rest;
        logic        started, saw_fail, again;
        logic [2:0]  state;
        logic [1:0]  k_held, k_old;
        logic [11:0] offset_held, offset_old;
        logic [3:0]  slip_held, slip_old;
        logic [1:0]  delay_held, delay_old;
        logic        direct;
        logic        align_found;
        logic [1:0]  phase_seen;
        logic        mine, finishing;

        assign line = line_code[10 * pin +: 10];
        assign mine      = 32'(index) == pin;
        assign finishing = 32'(index) == pin + 1;

        // in the edge search the line walks one code a clock, so the judged word is LAT codes behind.
        // Once the line rests at code 0, the words in flight still come from the codes above it.
        assign seen_left  = 11'(line) + 11'(LAT) - 11'(rest > 4'(LAT) ? 4'(LAT) : rest);
        assign seen_right = 11'(line) - 11'(LAT);
        assign refound    = 10'((11'(left_edge) + seen_right) >> 1);

        assign settled[pin]  = fail[pin] || line == target;
        assign finished[pin] = phase == REFIND ? (state == P_DONE || state == P_FAIL) :
                               (fail[pin] || align_found);

        assign k[2 * pin +: 2]             = k_held;
        assign offset[12 * pin +: 12]      = offset_held;
        assign direct_target[pin]          = direct;
        assign direct_code[10 * pin +: 10] = target;
        assign targets[10 * pin +: 10]     = target;
        assign slip[4 * pin +: 4]          = slip_held;
        assign word_delay[2 * pin +: 2]    = delay_held;
        assign marker_phase[2 * pin +: 2]  = phase_seen;
        assign aligned[pin]                = align_found;

        always_ff @(posedge ck or negedge rst_n)
            if (!rst_n) begin
                target      <= '0;
                direct      <= 1'b0;
                k_held      <= '0;
                offset_held <= '0;
                slip_held   <= '0;
                delay_held  <= '0;
                k_old       <= '0;
                offset_old  <= '0;
                slip_old    <= '0;
                delay_old   <= '0;
                fail[pin]   <= 1'b0;
                moved[pin]  <= 1'b0;
                state       <= P_IDLE;
                started     <= 1'b0;
                saw_fail    <= 1'b0;
                again       <= 1'b0;
                rest        <= '0;
                left_edge   <= '0;
                found[pin]  <= 1'b0;
                left_found[10 * pin +: 10]  <= '0;
                right_found[10 * pin +: 10] <= '0;
                align_found <= 1'b0;
                phase_seen  <= '0;
            end else begin
                case (phase)
                    IDLE:
                        if (start && master_valid) begin
                            k_old       <= k_held;
                            offset_old  <= offset_held;
                            slip_old    <= slip_held;
                            delay_old   <= delay_held;
                            direct      <= 1'b1;
                            target      <= '0;
                            fail[pin]   <= 1'b0;
                            moved[pin]  <= 1'b0;
                            state       <= P_IDLE;
                            started     <= 1'b0;
                            saw_fail    <= 1'b0;
                            found[pin]  <= 1'b0;
                            align_found <= 1'b0;
                        end

                    // sweep one strobe period and keep the first whole eye
                    SWEEP: begin
                        target <= sweep_code;
                        if (sweep_seen != sweep_last && !found[pin]) begin
                            if (word_error[pin]) begin
                                saw_fail <= 1'b1;
                                if (started) begin
                                    if (sweep_seen - 10'd1 - left_edge >= 10'(MIN_WIDTH)) begin
                                        found[pin]                  <= 1'b1;
                                        left_found[10 * pin +: 10]  <= left_edge;
                                        right_found[10 * pin +: 10] <= sweep_seen - 10'd1;
                                    end
                                    started <= 1'b0;
                                end
                            end else if (!started && saw_fail) begin
                                started   <= 1'b1;
                                left_edge <= sweep_seen;
                            end
                        end
                    end

                    // centre between a quarter and three quarters of the master code, one UI away if needed
                    MOVE:
                        if (mine) begin
                            if (!move_found) begin
                                fail[pin] <= 1'b1;
                                state     <= P_FAIL;
                            end else begin
                                target     <= move_target;
                                moved[pin] <= move_moved;
                                again      <= 1'b0;
                                rest       <= '0;
                                state      <= P_LEFT;
                            end
                        end

                    // find both edges again from the new centre, walking out to the left and then right
                    REFIND:
                        if (refind_time == 12'(REFIND_LIMIT) && state != P_DONE && state != P_FAIL) begin
                            state     <= P_FAIL;
                            fail[pin] <= 1'b1;
                        end else
                            case (state)
                                P_LEFT:
                                    if (word_error[pin]) begin
                                        left_edge <= 10'(seen_left + 11'd1);
                                        target    <= line;
                                        state     <= P_RIGHT;
                                    end else if (target != 10'd0) begin
                                        target <= target - 10'd1;
                                    end else if (line == 10'd0) begin
                                        // an edge a few codes above 0 is judged up to LAT clocks after the
                                        // line gets there, so fail only once code 0 itself has passed twice
                                        if (rest == 4'(LAT + 1)) begin
                                            state     <= P_FAIL;
                                            fail[pin] <= 1'b1;
                                        end else begin
                                            rest <= rest + 4'd1;
                                        end
                                    end
                                P_RIGHT:
                                    if (word_error[pin] && !seen_right[10] &&
                                        seen_right[9:0] >= left_edge + 10'(MIN_WIDTH)) begin
                                        if (seen_right[9:0] - 10'd1 < left_edge + 10'(MIN_WIDTH)) begin
                                            state     <= P_FAIL;
                                            fail[pin] <= 1'b1;
                                        end else if (!again && (refound < quarter_code - 10'd1 || refound > upper_code)) begin
                                            // the sweep reads a left edge late, so a centre it put just inside
                                            // the window can fall outside it here. Move it once more only when it
                                            // lies more than a code outside, because a moved centre found afresh
                                            // can land two codes from where it was aimed.
                                            target     <= refound < quarter_code ? refound + ui_code : refound - ui_code;
                                            moved[pin] <= !moved[pin];
                                            again      <= 1'b1;
                                            rest       <= '0;
                                            state      <= P_WALK;
                                        end else begin
                                            target <= refound;
                                            state  <= P_CENTRE;
                                        end
                                    end else if (target == 10'd1023) begin
                                        state     <= P_FAIL;
                                        fail[pin] <= 1'b1;
                                    end else begin
                                        target <= target + 10'd1;
                                    end
                                P_CENTRE:
                                    if (line == target)
                                        state <= P_DONE;
                                P_WALK:
                                    if (line == target) begin
                                        if (rest == 4'(FLUSH)) begin
                                            rest  <= '0;
                                            state <= P_LEFT;
                                        end else begin
                                            rest <= rest + 4'd1;
                                        end
                                    end
                                default: ;
                            endcase

                    // slip by bits until the marker word shows, then note the frame phase it came in
                    ALIGN:
                        if (!fail[pin] && !align_found) begin
                            if (align_window && rx_word[16 * pin +: 16] == MARKER) begin
                                align_found <= 1'b1;
                                phase_seen  <= frame;
                            end else if (align_retry) begin
                                if (slip_held == 4'd15)
                                    fail[pin] <= 1'b1;
                                else
                                    slip_held <= slip_held + 4'd1;
                            end
                        end

                    // hand the centre to k and offset in one update that keeps their sum, or restore
                    FINISH:
                        if (finishing) begin
                            direct <= 1'b0;
                            if (fail[pin] || state != P_DONE || !align_found) begin
                                fail[pin]   <= 1'b1;
                                k_held      <= k_old;
                                offset_held <= offset_old;
                                slip_held   <= slip_old;
                                delay_held  <= delay_old;
                            end else begin
                                k_held      <= split_k_held;
                                offset_held <= split_offset_held;
                                delay_held  <= reference_valid ? reference_phase + 2'd2 - phase_seen : 2'd0;
                            end
                            state <= P_IDLE;
                        end

                    default: ;
                endcase

                // the slip search starts from zero, set only once the edges are found because a new slip
                // breaks the stream that the checker follows
                if (phase == REFIND && &finished && !fail[pin])
                    slip_held <= '0;
            end
    end

endmodule
