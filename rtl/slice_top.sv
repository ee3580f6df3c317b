module slice_top #(
    parameter int PINS = 18,
    parameter logic [9:0] U_RESET = 10'd193,
    parameter int LOCK_TIMEOUT = 1024
) (
    input  logic               ck1,
    input  logic               ck,
    input  logic               ck_dll,
    input  logic               wck,
    input  logic               rst_n,

    // master DLL
    input  logic               upw,
    input  logic               dnw,
    output logic [32:0]        master_turn,
    output logic               master_fsel,
    output logic [15:0]        master_f,
    output logic               master_load,

    // slave lines
    output logic [33*PINS-1:0] slave_turn,
    output logic [PINS-1:0]    slave_fsel,
    output logic [16*PINS-1:0] slave_f,
    output logic [PINS-1:0]    slave_load,

    // analog words
    output logic [8*PINS-1:0]  tx_word,
    input  logic [8*PINS-1:0]  rx_word,

    // user data
    input  logic [255:0]       tx_data,
    output logic [255:0]       rx_data,
    output logic               rx_valid,

    // registers
    input  logic [6:0]         reg_address,
    input  logic [31:0]        reg_write_data,
    input  logic               reg_write,
    output logic [31:0]        reg_read_data,

    output logic               locked,
    output logic               lock_failed,
    output logic               train_done,
    output logic               retrain_request
);

    // reset release, one synchroniser a clock
    logic [1:0] reset_ck1, reset_core, reset_dll, reset_wck;
    logic       rst_ck1_n, rst_core_n, rst_dll_n, rst_wck_n;

    always_ff @(posedge ck1 or negedge rst_n)
        if (!rst_n) reset_ck1 <= '0; else reset_ck1 <= {reset_ck1[0], 1'b1};
    always_ff @(posedge ck or negedge rst_n)
        if (!rst_n) reset_core <= '0; else reset_core <= {reset_core[0], 1'b1};
    always_ff @(posedge ck_dll or negedge rst_n)
        if (!rst_n) reset_dll <= '0; else reset_dll <= {reset_dll[0], 1'b1};
    always_ff @(posedge wck or negedge rst_n)
        if (!rst_n) reset_wck <= '0; else reset_wck <= {reset_wck[0], 1'b1};

    assign rst_ck1_n  = reset_ck1[1];
    assign rst_core_n = reset_core[1];
    assign rst_dll_n  = reset_dll[1];
    assign rst_wck_n  = reset_wck[1];

    // registers
    logic        dll_enable, auto_train, dbi_enable, send_prbs;
    logic [1:0]  prbs_select;
    logic [9:0]  u;
    logic        train_start, retrain_grant, error_clear, resync;
    logic [15:0] status;
    logic [15:0] lock_clocks, train_clocks;
    logic [9:0]  master, master_trained;
    logic [PINS-1:0]    train_fail, moved;
    logic [10*PINS-1:0] line_code;
    logic [2*PINS-1:0]  k, word_delay;
    logic [12*PINS-1:0] offset;
    logic [4*PINS-1:0]  slip;
    logic [4:0]         check_pin;
    logic [15:0]        errors;
    logic               checker_locked;
    logic               train_busy;

    regs #(.PINS(PINS), .U_RESET(U_RESET)) registers (
        .ck(ck), .rst_n(rst_core_n), .address(reg_address), .write_data(reg_write_data), .write(reg_write),
        .read_data(reg_read_data), .dll_enable(dll_enable), .auto_train(auto_train), .dbi_enable(dbi_enable),
        .prbs_select(prbs_select), .send_prbs(send_prbs), .u(u), .train_start(train_start),
        .retrain_grant(retrain_grant), .error_clear(error_clear), .resync(resync), .status(status),
        .master(master), .master_trained(master_trained), .fail(train_fail), .moved(moved),
        .check_pin(check_pin), .checker_locked(checker_locked),
        .lock_clocks(lock_clocks),
        .train_clocks(train_clocks), .line_code(line_code), .k(k), .offset(offset), .slip(slip),
        .word_delay(word_delay), .errors(errors));

    // DLL controller on the detector clock
    logic [1:0] enable_sync;
    logic [9:0] dll_code, dll_gray;
    logic       dll_locked, dll_range_fail;

    always_ff @(posedge ck_dll or negedge rst_dll_n)
        if (!rst_dll_n) enable_sync <= '0; else enable_sync <= {enable_sync[0], dll_enable};

    dll_ctrl controller (
        .ck_dll(ck_dll), .rst_n(rst_dll_n), .enable(enable_sync[1]), .upw(upw), .dnw(dnw), .code(dll_code),
        .code_gray(dll_gray), .locked(dll_locked), .range_fail(dll_range_fail));

    // lock and master code into the core; the code is Gray and moves one code at a time once locked
    logic [9:0]  gray_meta, gray_sync, gray_binary;
    logic [1:0]  locked_sync, range_sync;
    logic [15:0] lock_timer;
    logic        master_valid;

    always_ff @(posedge ck or negedge rst_core_n)
        if (!rst_core_n) begin
            gray_meta   <= '0;
            gray_sync   <= '0;
            locked_sync <= '0;
            range_sync  <= '0;
        end else begin
            gray_meta   <= dll_gray;
            gray_sync   <= gray_meta;
            locked_sync <= {locked_sync[0], dll_locked};
            range_sync  <= {range_sync[0], dll_range_fail};
        end

    always_comb
        for (int i = 0; i < 10; i++)
            gray_binary[i] = ^(gray_sync >> i);

    // a lock time-out ends in the failure flag, and a lock after it is ignored
    always_ff @(posedge ck or negedge rst_core_n)
        if (!rst_core_n) begin
            lock_timer   <= '0;
            lock_failed  <= 1'b0;
            master_valid <= 1'b0;
            master       <= '0;
            lock_clocks  <= '0;
        end else if (!dll_enable) begin
            lock_timer   <= '0;
            lock_failed  <= 1'b0;
            master_valid <= 1'b0;
        end else begin
            if (!master_valid && !lock_failed) begin
                lock_timer <= lock_timer + 16'd1;
                if (lock_timer == 16'(LOCK_TIMEOUT) || range_sync[1])
                    lock_failed <= 1'b1;
                else if (locked_sync[1]) begin
                    master_valid <= 1'b1;
                    master       <= gray_binary;
                    lock_clocks  <= lock_timer + 16'd1;
                end
            end
            if (master_valid && locked_sync[1])
                master <= gray_binary;
        end

    assign locked = master_valid;

    // master controls, and the tracked goals of the slaves
    logic [39:0]     tracked;
    logic [PINS-1:0] scan_hit;
    logic [9:0]      scan_goal;

    code_dec #(.PINS(PINS)) decoder (
        .ck_dll(ck_dll), .dll_rst_n(rst_dll_n), .dll_code(dll_code), .master_turn(master_turn),
        .master_fsel(master_fsel), .master_f(master_f), .master_load(master_load), .ck(ck), .rst_n(rst_core_n),
        .master(master), .k(k), .offset(offset), .tracked(tracked), .scan_hit(scan_hit), .scan_goal(scan_goal));

    // training on start, on a granted request, or once after the first lock
    logic [10*PINS-1:0] targets;
    logic [PINS-1:0]    settled, finished, marker_seen, finishing;
    logic [2*PINS-1:0]  marker_phase;
    logic [1:0]         tx_mode, frame, split_k, reference_phase;
    logic [11:0]        split_offset;
    logic [9:0]         sweep_code, sweep_seen, middle_code;
    logic [2:0]         train_phase;
    logic               begin_training, sweeping, judged, centring, aligning, slip_reset, align_window,
                        align_retry, reference_valid;
    logic               auto_started, train_go;

    assign train_go = train_start || (retrain_grant && retrain_request) || (auto_train && !auto_started && master_valid);

    always_ff @(posedge ck or negedge rst_core_n)
        if (!rst_core_n) auto_started <= 1'b0;
        else if (!auto_train) auto_started <= 1'b0;
        else if (master_valid && !train_busy) auto_started <= 1'b1;

    train #(.PINS(PINS)) trainer (
        .ck(ck), .rst_n(rst_core_n), .start(train_go && !train_busy), .master_valid(master_valid),
        .master(master), .tracked(tracked), .u(u), .line_code(line_code[9:0]), .targets(targets),
        .settled(settled), .finished(finished), .aligned(marker_seen), .marker_phase(marker_phase),
        .fail(train_fail), .begin_training(begin_training), .sweeping(sweeping), .judged(judged),
        .centring(centring), .aligning(aligning), .finishing(finishing), .slip_reset(slip_reset),
        .sweep_code(sweep_code), .sweep_seen(sweep_seen), .middle_code(middle_code),
        .align_window(align_window), .align_retry(align_retry), .split_k_held(split_k),
        .split_offset_held(split_offset), .reference_valid(reference_valid), .reference_phase(reference_phase),
        .tx_mode(tx_mode), .frame(frame), .phase(train_phase), .busy(train_busy), .done(train_done),
        .clocks(train_clocks));

    // retraining is requested once the master has moved more than 1/32 since the last training
    logic [10:0] master_change;

    always_ff @(posedge ck or negedge rst_core_n)
        if (!rst_core_n) master_trained <= '0;
        else if (train_busy) master_trained <= master;

    assign master_change = master > master_trained ? 11'(master - master_trained) : 11'(master_trained - master);

    always_ff @(posedge ck or negedge rst_core_n)
        if (!rst_core_n) retrain_request <= 1'b0;
        else retrain_request <= train_done && !train_busy && master_valid && {master_change, 5'b0} > 16'(master_trained);

    assign status = {5'd0, train_phase, 1'b0, rx_valid, retrain_request, |train_fail, train_done, train_busy, lock_failed,
                     locked};

    // transmit words: training sends PRBS7 whatever the checker's polynomial, since the pins judge it
    logic [15:0]  prbs_word, pattern;
    logic [1:0]   pattern_select;
    logic [287:0] encoded;
    logic         use_pattern, send_marker;

    assign pattern_select = train_busy ? 2'd0 : prbs_select;

    prbs_gen generator (.ck(ck), .rst_n(rst_core_n), .sel(pattern_select), .word(prbs_word));

    dbi_enc encoder (.ck(ck), .rst_n(rst_core_n), .enable(dbi_enable), .data(tx_data), .pins(encoded));

    always_ff @(posedge ck or negedge rst_core_n)
        if (!rst_core_n) begin
            pattern     <= '0;
            send_marker <= 1'b0;
            use_pattern <= 1'b0;
        end else begin
            pattern     <= tx_mode == 2'd2 ? 16'd0 : prbs_word;
            send_marker <= tx_mode == 2'd2 && frame == 2'd0;
            use_pattern <= tx_mode != 2'd0 || send_prbs;
        end

    // ck1 edges that coincide with a core edge
    logic toggle, toggle_seen, toggle_last, gear_load;

    always_ff @(posedge ck or negedge rst_core_n)
        if (!rst_core_n) toggle <= 1'b0; else toggle <= !toggle;

    always_ff @(posedge ck1 or negedge rst_ck1_n)
        if (!rst_ck1_n) begin
            toggle_seen <= 1'b0;
            toggle_last <= 1'b0;
        end else begin
            toggle_seen <= toggle;
            toggle_last <= toggle_seen;
        end

    assign gear_load = toggle_seen ^ toggle_last;

    // each pin
    logic [15:0]  rx_core [PINS];
    logic [287:0] aligned_flat;

    for (genvar pin = 0; pin < PINS; pin++) begin : lane
        pin_lane slice (
            .ck1(ck1), .ck(ck), .wck(wck), .rst_ck1_n(rst_ck1_n), .rst_core_n(rst_core_n), .rst_wck_n(rst_wck_n),
            .gear_load(gear_load), .tx_word(tx_word[8 * pin +: 8]), .rx_word(rx_word[8 * pin +: 8]),
            .slave_turn(slave_turn[33 * pin +: 33]), .slave_fsel(slave_fsel[pin]), .slave_f(slave_f[16 * pin +: 16]),
            .slave_load(slave_load[pin]), .use_pattern(use_pattern), .send_marker(send_marker),
            .pattern(pattern),
            .data(encoded[16 * pin +: 16]), .word(rx_core[pin]), .aligned_word(aligned_flat[16 * pin +: 16]),
            .master_valid(master_valid), .scan_hit(scan_hit[pin]), .scan_goal(scan_goal),
            .line_code(line_code[10 * pin +: 10]), .begin_training(begin_training), .sweeping(sweeping),
            .judged(judged), .centring(centring), .aligning(aligning), .finishing(finishing[pin]),
            .slip_reset(slip_reset), .sweep_code(sweep_code), .sweep_seen(sweep_seen), .middle_code(middle_code),
            .align_window(align_window), .align_retry(align_retry), .frame(frame),
            .split_k(split_k), .split_offset(split_offset), .reference_valid(reference_valid),
            .reference_phase(reference_phase), .target(targets[10 * pin +: 10]), .settled(settled[pin]),
            .finished(finished[pin]), .marker_seen(marker_seen[pin]), .marker_phase(marker_phase[2 * pin +: 2]),
            .fail(train_fail[pin]), .moved(moved[pin]), .k(k[2 * pin +: 2]), .offset(offset[12 * pin +: 12]),
            .slip(slip[4 * pin +: 4]), .word_delay(word_delay[2 * pin +: 2]));
    end

    // one PRBS checker with its error counter, on the pin that the register selects
    logic [4:0]  checked_pin;
    logic [15:0] checked_word;

    always_ff @(posedge ck or negedge rst_core_n)
        if (!rst_core_n) begin
            checked_pin  <= '0;
            checked_word <= '0;
        end else begin
            checked_pin  <= check_pin;
            checked_word <= rx_core[check_pin];
        end

    prbs_chk prbs_checker (
        .ck(ck), .rst_n(rst_core_n), .sel(prbs_select), .word(checked_word), .clear(error_clear),
        .resync(resync || train_busy || checked_pin != check_pin), .locked(checker_locked),
        .errors(errors));

    // received data
    logic [255:0] decoded;

    dbi_dec decoder_dbi (.enable(dbi_enable), .pins(aligned_flat), .data(decoded));

    // data stay valid after a failed retraining, whose pins are back on their old codes
    logic trained;

    always_ff @(posedge ck or negedge rst_core_n)
        if (!rst_core_n) begin
            trained  <= 1'b0;
            rx_data  <= '0;
            rx_valid <= 1'b0;
        end else begin
            if (!dll_enable)
                trained <= 1'b0;
            else if (train_done && !train_busy && !(|train_fail))
                trained <= 1'b1;
            rx_data  <= decoded;
            rx_valid <= trained && !train_busy && master_valid;
        end

endmodule
