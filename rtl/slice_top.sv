module slice_top
    import slice_pkg::*;
#(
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
    logic [4:0]  check_pin;
    logic [5:0]  read_select;
    logic [15:0] errors, lane_read;
    logic        checker_locked, any_failed;
    logic        train_busy;

    regs #(.U_RESET(U_RESET)) registers (
        .ck(ck), .rst_n(rst_core_n), .address(reg_address), .write_data(reg_write_data), .write(reg_write),
        .read_data(reg_read_data), .dll_enable(dll_enable), .auto_train(auto_train), .dbi_enable(dbi_enable),
        .prbs_select(prbs_select), .send_prbs(send_prbs), .u(u), .train_start(train_start),
        .retrain_grant(retrain_grant), .error_clear(error_clear), .resync(resync), .check_pin(check_pin),
        .read_select(read_select), .status(status), .master(master), .master_trained(master_trained),
        .any_failed(any_failed), .checker_locked(checker_locked), .lock_clocks(lock_clocks),
        .train_clocks(train_clocks), .errors(errors), .lane_read(lane_read));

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

    // master controls
    code_dec decoder (
        .ck_dll(ck_dll), .dll_rst_n(rst_dll_n), .dll_code(dll_code), .master_turn(master_turn),
        .master_fsel(master_fsel), .master_f(master_f), .master_load(master_load));

    // training on start, on a granted request, or once after the first lock
    logic [2:0] train_phase;
    logic [1:0] reference_phase;
    logic       reference_valid, auto_started, train_go;
    logic       all_settled, all_finished, marker_valid;
    logic [1:0] marker_phase;

    assign train_go = train_start || (retrain_grant && retrain_request) || (auto_train && !auto_started && master_valid);

    always_ff @(posedge ck or negedge rst_core_n)
        if (!rst_core_n) auto_started <= 1'b0;
        else if (!auto_train) auto_started <= 1'b0;
        else if (master_valid && !train_busy) auto_started <= 1'b1;

    train trainer (
        .ck(ck), .rst_n(rst_core_n), .start(train_go && !train_busy), .master_valid(master_valid),
        .all_settled(all_settled), .all_finished(all_finished), .marker_valid(marker_valid),
        .marker_phase(marker_phase), .phase(train_phase), .reference_valid(reference_valid),
        .reference_phase(reference_phase), .busy(train_busy), .done(train_done), .clocks(train_clocks));

    // retraining is requested once the master has moved more than 1/32 since the last training
    logic [10:0] master_change;

    always_ff @(posedge ck or negedge rst_core_n)
        if (!rst_core_n) master_trained <= '0;
        else if (train_busy) master_trained <= master;

    assign master_change = master > master_trained ? 11'(master - master_trained) : 11'(master_trained - master);

    always_ff @(posedge ck or negedge rst_core_n)
        if (!rst_core_n) retrain_request <= 1'b0;
        else retrain_request <= train_done && !train_busy && master_valid && {master_change, 5'b0} > 16'(master_trained);

    assign status = {5'd0, train_phase, 1'b0, rx_valid, retrain_request, any_failed, train_done, train_busy, lock_failed,
                     locked};

    // bus inversion, one encoder and decoder a byte above its inversion slice
    logic [16*PINS-1:0] encoded, aligned_flat;
    logic [255:0]       decoded;

    for (genvar byte_index = 0; byte_index < BYTES; byte_index++) begin : coding
        logic [143:0] byte_encoded, byte_aligned;

        dbi_enc encoder (.ck(ck), .rst_n(rst_core_n), .enable(dbi_enable), .data(tx_data[128 * byte_index +: 128]),
                         .pins(byte_encoded));
        dbi_dec decoder (.enable(dbi_enable), .pins(byte_aligned), .data(decoded[128 * byte_index +: 128]));

        for (genvar bit_index = 0; bit_index < 8; bit_index++) begin : data_pin
            localparam int SLICE = data_slice(8 * byte_index + bit_index);
            assign encoded[16 * SLICE +: 16]         = byte_encoded[16 * bit_index +: 16];
            assign byte_aligned[16 * bit_index +: 16] = aligned_flat[16 * SLICE +: 16];
        end
        assign encoded[16 * inversion_slice(byte_index) +: 16] = byte_encoded[128 +: 16];
        assign byte_aligned[128 +: 16]                          = aligned_flat[16 * inversion_slice(byte_index) +: 16];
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

    // broadcasts leave registers of the shared logic and are registered again before each further group
    // of lanes on either side
    localparam int BROADCAST = 41;
    localparam int CHAIN     = 38;

    typedef logic [BROADCAST-1:0] broadcast_t;
    typedef logic [CHAIN-1:0]     chain_t;

    // all settled and all finished hold, none failed, no marker, nothing read or checked
    localparam chain_t CHAIN_START = {1'b1, 1'b1, 1'b0, 1'b0, 2'b0, 16'd0, 16'd0};

    broadcast_t broadcast, broadcast_group [2][GROUPS];
    // split_var: the lanes' chain links are independent, not one signal through every lane
    chain_t     chain_out [PINS] /*verilator split_var*/, chain_in [PINS] /*verilator split_var*/;
    chain_t     chain_group [2][GROUPS];

    assign broadcast = {train_phase, master_valid, master, u, reference_valid, reference_phase, prbs_select,
                        send_prbs, read_select, check_pin};

    for (genvar side = 0; side < 2; side++) begin : spread
        assign broadcast_group[side][0] = broadcast;
        for (genvar group = 1; group < GROUPS; group++) begin : stage
            always_ff @(posedge ck or negedge rst_core_n)
                if (!rst_core_n) broadcast_group[side][group] <= '0;
                else broadcast_group[side][group] <= broadcast_group[side][group - 1];
        end
    end

    // chains run from the outer lanes towards the middle: lanes 0 to 8 on the left, 17 down to 9 on the right
    for (genvar pin = 0; pin < PINS; pin++) begin : link
        localparam int SIDE     = pin < HALF ? 0 : 1;
        localparam int DISTANCE = SIDE == 0 ? HALF - 1 - pin : pin - HALF;
        localparam int GROUP_OF = DISTANCE / GROUP;
        localparam int FROM     = SIDE == 0 ? pin - 1 : pin + 1;

        if (DISTANCE % GROUP != GROUP - 1) begin : inner
            assign chain_in[pin] = chain_out[FROM];
        end else if (GROUP_OF == GROUPS - 1) begin : outermost
            assign chain_in[pin] = CHAIN_START;
        end else begin : registered
            assign chain_in[pin] = chain_group[SIDE][GROUP_OF + 1];
        end

        if (DISTANCE % GROUP == 0) begin : stage
            always_ff @(posedge ck or negedge rst_core_n)
                if (!rst_core_n) chain_group[SIDE][GROUP_OF] <= CHAIN_START;
                else chain_group[SIDE][GROUP_OF] <= chain_out[pin];
        end
    end

    // the two halves meet at the shared logic; a marker on the left is nearer than one on the right
    chain_t left, right;

    assign left         = chain_group[0][0];
    assign right        = chain_group[1][0];
    assign all_settled  = left[37] && right[37];
    assign all_finished = left[36] && right[36];
    assign any_failed   = left[35] || right[35];
    assign marker_valid = left[34] || right[34];
    assign marker_phase = left[34] ? left[33:32] : right[33:32];
    assign lane_read    = left[31:16] | right[31:16];

    // each pin
    for (genvar pin = 0; pin < PINS; pin++) begin : lane
        localparam int SIDE     = pin < HALF ? 0 : 1;
        localparam int GROUP_OF = (SIDE == 0 ? HALF - 1 - pin : pin - HALF) / GROUP;

        broadcast_t seen;

        assign seen = broadcast_group[SIDE][GROUP_OF];

        pin_lane slice (
            .ck1(ck1), .ck(ck), .wck(wck), .rst_ck1_n(rst_ck1_n), .rst_core_n(rst_core_n), .rst_wck_n(rst_wck_n),
            .gear_load(gear_load), .index(5'(pin)), .tx_word(tx_word[8 * pin +: 8]), .rx_word(rx_word[8 * pin +: 8]),
            .slave_turn(slave_turn[33 * pin +: 33]), .slave_fsel(slave_fsel[pin]), .slave_f(slave_f[16 * pin +: 16]),
            .slave_load(slave_load[pin]), .data(encoded[16 * pin +: 16]), .aligned_word(aligned_flat[16 * pin +: 16]),
            .phase(seen[40:38]), .master_valid(seen[37]), .master(seen[36:27]), .u(seen[26:17]),
            .reference_valid(seen[16]), .reference_phase(seen[15:14]), .prbs_select(seen[13:12]),
            .send_prbs(seen[11]), .read_select(seen[10:5]), .check_pin(seen[4:0]),
            .settled_in(chain_in[pin][37]), .finished_in(chain_in[pin][36]), .failed_in(chain_in[pin][35]),
            .marker_in(chain_in[pin][34]), .marker_phase_in(chain_in[pin][33:32]), .read_in(chain_in[pin][31:16]),
            .check_in(chain_in[pin][15:0]), .settled_out(chain_out[pin][37]), .finished_out(chain_out[pin][36]),
            .failed_out(chain_out[pin][35]), .marker_out(chain_out[pin][34]),
            .marker_phase_out(chain_out[pin][33:32]), .read_out(chain_out[pin][31:16]),
            .check_out(chain_out[pin][15:0]));
    end

    // one PRBS checker with its error counter, on the pin that the register selects. It is held in resync
    // for a round trip after the pin changes, while the chain still brings the old pin's words.
    logic [4:0] check_last;
    logic [3:0] check_hold;

    always_ff @(posedge ck or negedge rst_core_n)
        if (!rst_core_n) begin
            check_last <= '0;
            check_hold <= '0;
        end else begin
            check_last <= check_pin;
            if (check_pin != check_last)
                check_hold <= 4'(ROUND_TRIP);
            else if (check_hold != 4'd0)
                check_hold <= check_hold - 4'd1;
        end

    prbs_chk prbs_checker (
        .ck(ck), .rst_n(rst_core_n), .sel(prbs_select), .word(left[15:0] | right[15:0]), .clear(error_clear),
        .resync(resync || train_busy || check_pin != check_last || check_hold != 4'd0), .locked(checker_locked),
        .errors(errors));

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
            else if (train_done && !train_busy && !any_failed)
                trained <= 1'b1;
            rx_data  <= decoded;
            rx_valid <= trained && !train_busy && master_valid;
        end

endmodule
