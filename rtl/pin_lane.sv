module pin_lane (
    input  logic        ck1,
    input  logic        ck,
    input  logic        wck,
    input  logic        rst_ck1_n,
    input  logic        rst_core_n,
    input  logic        rst_wck_n,
    input  logic        gear_load,

    // analog slice
    output logic [7:0]  tx_word,
    input  logic [7:0]  rx_word,
    output logic [32:0] slave_turn,
    output logic        slave_fsel,
    output logic [15:0] slave_f,
    output logic        slave_load,

    // words
    input  logic        use_pattern,
    input  logic        send_marker,
    input  logic [15:0] pattern,
    input  logic [15:0] data,
    output logic [15:0] word,
    output logic [15:0] aligned_word,

    // slave code
    input  logic        master_valid,
    input  logic        scan_hit,
    input  logic [9:0]  scan_goal,
    output logic [9:0]  line_code,

    // training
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
    output logic [9:0]  target,
    output logic        settled,
    output logic        finished,
    output logic        marker_seen,
    output logic [1:0]  marker_phase,
    output logic        fail,
    output logic        moved,
    output logic [1:0]  k,
    output logic [11:0] offset,
    output logic [3:0]  slip,
    output logic [1:0]  word_delay
);

    logic [7:0]  fifo_out;
    logic [15:0] delayed [2];
    logic        word_error, direct, at_target;
    logic [9:0]  direct_code;

    gearbox_tx serialiser (
        .ck1(ck1), .rst_n(rst_ck1_n), .load(gear_load),
        .word(send_marker ? slice_pkg::MARKER : (use_pattern ? pattern : data)), .out(tx_word));

    rx_fifo fifo (
        .wck(wck), .wrst_n(rst_wck_n), .din(rx_word), .ck1(ck1), .rrst_n(rst_ck1_n), .dout(fifo_out));

    // the deserialiser loads on ck1 edges that are core edges, so its word is the core's
    gearbox_rx deserialiser (
        .ck1(ck1), .rst_n(rst_ck1_n), .load(gear_load), .slip(slip), .in(fifo_out), .word(word));

    // word delay
    always_ff @(posedge ck or negedge rst_core_n)
        if (!rst_core_n) begin
            delayed[0] <= '0;
            delayed[1] <= '0;
        end else begin
            delayed[0] <= word;
            delayed[1] <= delayed[0];
        end

    assign aligned_word = word_delay[1] ? delayed[1] : (word_delay[0] ? delayed[0] : word);

    word_check pattern_check (
        .ck(ck), .rst_n(rst_core_n), .word(word), .previous(delayed[0]), .word_error(word_error));

    slave_code walker (
        .ck(ck), .rst_n(rst_core_n), .master_valid(master_valid), .direct(direct), .direct_code(direct_code),
        .scan_hit(scan_hit), .scan_goal(scan_goal), .code(line_code), .at_target(at_target), .turn(slave_turn),
        .fsel(slave_fsel), .f(slave_f), .load(slave_load));

    train_pin trainer (
        .ck(ck), .rst_n(rst_core_n), .begin_training(begin_training), .sweeping(sweeping), .judged(judged),
        .centring(centring), .aligning(aligning), .finishing(finishing), .slip_reset(slip_reset),
        .sweep_code(sweep_code), .sweep_seen(sweep_seen), .middle_code(middle_code),
        .align_window(align_window), .align_retry(align_retry), .frame(frame), .split_k(split_k),
        .split_offset(split_offset), .reference_valid(reference_valid), .reference_phase(reference_phase),
        .word_error(word_error), .word(word), .at_target(at_target), .direct(direct), .direct_code(direct_code),
        .target(target), .settled(settled), .finished(finished), .aligned(marker_seen),
        .marker_phase(marker_phase), .fail(fail), .moved(moved), .k(k), .offset(offset), .slip(slip),
        .word_delay(word_delay));

endmodule
