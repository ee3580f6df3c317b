module train_pin #(
    parameter int MIN_WIDTH = 6
) (
    input  logic        ck,
    input  logic        rst_n,

    // sequence
    input  logic        begin_training,
    input  logic        sweeping,
    input  logic        judged,
    input  logic        centring,
    input  logic        aligning,
    input  logic        finishing,
    input  logic        slip_reset,
    input  logic [9:0]  sweep_code,
    input  logic [9:0]  sweep_seen,
    input  logic [9:0]  middle_code,
    input  logic        align_window,
    input  logic        align_retry,
    input  logic [1:0]  frame,
    input  logic [1:0]  split_k,
    input  logic [11:0] split_offset,
    input  logic        reference_valid,
    input  logic [1:0]  reference_phase,

    // pin
    input  logic        word_error,
    input  logic [15:0] word,
    input  logic        at_target,
    output logic        direct,
    output logic [9:0]  direct_code,
    output logic [9:0]  target,
    output logic        settled,
    output logic        finished,
    output logic        aligned,
    output logic [1:0]  marker_phase,
    output logic        fail,
    output logic        moved,
    output logic [1:0]  k,
    output logic [11:0] offset,
    output logic [3:0]  slip,
    output logic [1:0]  word_delay
);

    logic [9:0] left_edge, centre, distance, best;
    logic [3:0] width, slip_old;
    logic [1:0] delay_new;
    logic       started, saw_fail, eye_seen, found;
    logic       wide;

    // an eye ends at the first failing code after it; its centre is (left + right + 1) / 2 with right
    // one code below the failing one
    assign centre    = 10'((11'(left_edge) + 11'(sweep_seen)) >> 1);
    assign wide      = width > 4'(MIN_WIDTH);
    assign distance  = centre > middle_code ? centre - middle_code : middle_code - centre;
    assign delay_new = reference_phase + 2'd1 - marker_phase;

    assign direct_code = sweeping ? sweep_code : target;
    assign settled     = fail || at_target;
    assign finished    = fail || aligned;

    always_ff @(posedge ck or negedge rst_n)
        if (!rst_n) begin
            target       <= '0;
            direct       <= 1'b0;
            k            <= '0;
            offset       <= '0;
            slip         <= '0;
            slip_old     <= '0;
            word_delay   <= '0;
            fail         <= 1'b0;
            moved        <= 1'b0;
            started      <= 1'b0;
            saw_fail     <= 1'b0;
            eye_seen     <= 1'b0;
            found        <= 1'b0;
            left_edge    <= '0;
            width        <= '0;
            best         <= '0;
            aligned      <= 1'b0;
            marker_phase <= '0;
        end else begin
            if (begin_training) begin
                slip_old <= slip;
                direct   <= 1'b1;
                fail     <= 1'b0;
                moved    <= 1'b0;
                started  <= 1'b0;
                saw_fail <= 1'b0;
                eye_seen <= 1'b0;
                found    <= 1'b0;
                aligned  <= 1'b0;
            end

            // sweep one strobe period and keep the eye centred nearest half the master code, which lies
            // between a quarter and three quarters of it. An eye before it marks the pin as moved by one UI.
            if (judged) begin
                if (word_error) begin
                    saw_fail <= 1'b1;
                    started  <= 1'b0;
                    if (started && wide) begin
                        eye_seen <= 1'b1;
                        if (!found || distance < best) begin
                            found  <= 1'b1;
                            target <= centre;
                            best   <= distance;
                            moved  <= eye_seen;
                        end
                    end
                end else if (!started && saw_fail) begin
                    started   <= 1'b1;
                    left_edge <= sweep_seen;
                    width     <= 4'd1;
                end else if (started && !wide) begin
                    width <= width + 4'd1;
                end
            end

            if (centring && !found)
                fail <= 1'b1;

            // slip by bits until the marker word shows, then note the frame phase it came in
            if (aligning && !fail && !aligned) begin
                if (align_window && word == slice_pkg::MARKER) begin
                    aligned      <= 1'b1;
                    marker_phase <= frame;
                end else if (align_retry) begin
                    if (slip == 4'd15)
                        fail <= 1'b1;
                    else
                        slip <= slip + 4'd1;
                end
            end

            // hand the centre to k and offset in one update that keeps their sum. A failed pin keeps the k,
            // offset and word delay that it had and gets its old slip back.
            if (finishing) begin
                direct <= 1'b0;
                if (fail || !found || !aligned || delay_new == 2'd3) begin
                    fail <= 1'b1;
                    slip <= slip_old;
                end else begin
                    k          <= split_k;
                    offset     <= split_offset;
                    word_delay <= reference_valid ? delay_new : 2'd1;
                end
            end

            // the slip search starts from zero, set only once the centres are reached because a new slip
            // breaks the stream that the checker follows
            if (slip_reset && !fail)
                slip <= '0;
        end

endmodule
