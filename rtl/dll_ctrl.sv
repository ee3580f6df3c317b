module dll_ctrl #(
    parameter int S_INIT = 8,
    parameter int NUM0   = 2,
    parameter int NUM1   = 4,
    parameter int SETTLE = 3,
    parameter int HOLD   = 1024
) (
    input  logic       ck_dll,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       upw,
    input  logic       dnw,
    output logic [9:0] code,
    output logic [9:0] code_gray,
    output logic       locked,
    output logic       range_fail
);

    typedef enum logic [2:0] {ARM, HALF, FULL, SEARCH, LOCK, FAIL} state_t;
    typedef enum logic [1:0] {NONE, UP, DOWN, WINDOW} move_t;

    state_t      state;
    move_t       decision, run_decision, event_decision, last_move;
    logic [3:0]  run_length;
    logic [3:0]  settle;
    logic [3:0]  reversals;
    logic [9:0]  step;
    logic [9:0]  half_code;
    logic        ceiling;
    logic [10:0] hold_count;
    logic        sweeping;
    logic        filtered;
    logic [3:0]  needed;
    logic [10:0] code_up, code_down;
    logic [9:0]  next_step;
    logic        reversal;

    always_comb
        case ({upw, dnw})
            2'b10:   decision = UP;
            2'b01:   decision = DOWN;
            default: decision = WINDOW;
        endcase

    assign sweeping = state == ARM || state == HALF || state == FULL;
    assign needed   = state == LOCK ? 4'(NUM1) : 4'(NUM0);

    // consecutive-decision filter, blind for SETTLE cycles after a move
    always_comb begin
        filtered       = 1'b0;
        event_decision = decision;
        if (settle == 0 && decision == run_decision && run_length + 4'd1 >= needed)
            filtered = 1'b1;
        else if (settle == 0 && decision != run_decision && needed == 4'd1)
            filtered = 1'b1;
    end

    assign reversal  = (event_decision == UP && last_move == DOWN) || (event_decision == DOWN && last_move == UP);
    assign next_step = reversal && step > 10'd1 ? step >> 1 : step;
    assign code_up   = {1'b0, code} + {1'b0, next_step};
    assign code_down = {1'b0, code} - {1'b0, next_step};

    always_ff @(posedge ck_dll or negedge rst_n)
        if (!rst_n) begin
            state        <= ARM;
            code         <= '0;
            code_gray    <= '0;
            locked       <= 1'b0;
            range_fail   <= 1'b0;
            run_decision <= NONE;
            run_length   <= '0;
            settle       <= '0;
            reversals    <= '0;
            step         <= 10'(S_INIT);
            half_code    <= '0;
            ceiling      <= 1'b0;
            hold_count   <= '0;
            last_move    <= NONE;
        end else if (!enable) begin
            state        <= ARM;
            code         <= '0;
            code_gray    <= '0;
            locked       <= 1'b0;
            range_fail   <= 1'b0;
            run_decision <= NONE;
            run_length   <= '0;
            settle       <= '0;
            reversals    <= '0;
            step         <= 10'(S_INIT);
            ceiling      <= 1'b0;
            hold_count   <= '0;
            last_move    <= NONE;
        end else begin
            code_gray <= code ^ (code >> 1);

            // filter
            if (settle != 0) begin
                settle       <= settle - 4'd1;
                run_decision <= NONE;
                run_length   <= '0;
            end else if (filtered) begin
                run_decision <= NONE;
                run_length   <= '0;
            end else if (decision == run_decision) begin
                run_length <= run_length + 4'd1;
            end else begin
                run_decision <= decision;
                run_length   <= 4'd1;
            end

            // sweep from code 0, reading the detector only for the arming, 180 and 360 degree changes
            if (sweeping) begin
                if ({1'b0, code} + 11'(S_INIT) > 11'd1023) begin
                    state      <= FAIL;
                    range_fail <= 1'b1;
                end else begin
                    code <= code + 10'(S_INIT);
                end
                if (filtered) begin
                    case (state)
                        ARM:  if (event_decision == DOWN) state <= HALF;
                        HALF: if (event_decision == UP) begin
                                  state     <= FULL;
                                  half_code <= code;
                              end
                        FULL: if (event_decision == DOWN) begin
                                  state     <= SEARCH;
                                  step      <= 10'(S_INIT);
                                  last_move <= NONE;
                                  reversals <= '0;
                                  settle    <= 4'(SETTLE);
                              end
                        default: ;
                    endcase
                end
            end

            // binary search, step halved at each change of direction
            if (state == SEARCH && filtered) begin
                case (event_decision)
                    WINDOW: begin
                        step      <= 10'd1;
                        reversals <= step == 10'd1 ? reversals + 4'd1 : 4'd1;
                        if (step == 10'd1 && reversals + 4'd1 >= 4'(NUM1)) begin
                            state   <= LOCK;
                            locked  <= 1'b1;
                            ceiling <= 1'b0;
                        end
                    end
                    UP: begin
                        if (step == 10'd1 && reversal && ceiling && reversals + 4'd1 >= 4'(NUM1)) begin
                            state  <= LOCK;
                            locked <= 1'b1;
                        end else begin
                            if (step == 10'd1)
                                reversals <= reversal ? reversals + 4'd1 : 4'd0;
                            code      <= code_up > 11'd1023 ? 10'd1023 : code_up[9:0];
                            step      <= next_step;
                            last_move <= UP;
                            ceiling   <= 1'b0;
                            settle    <= 4'(SETTLE);
                        end
                    end
                    DOWN: begin
                        if (step == 10'd1)
                            reversals <= reversal ? reversals + 4'd1 : 4'd0;
                        // never below the 180 degree point, so the loop cannot settle on the opposite edge
                        code      <= code_down <= {1'b0, half_code} ? half_code : code_down[9:0];
                        step      <= next_step;
                        last_move <= DOWN;
                        ceiling   <= next_step == 10'd1;
                        settle    <= 4'(SETTLE);
                    end
                    default: ;
                endcase
            end

            // once locked, a late reading moves down at once. An early reading on a code whose upper
            // neighbour read late is held for HOLD events before the loop tries one code up, so a
            // lock point between two codes does not dither.
            if (state == LOCK && filtered) begin
                case (event_decision)
                    DOWN: begin
                        if (code > half_code + 10'd1)
                            code <= code - 10'd1;
                        ceiling    <= 1'b1;
                        hold_count <= '0;
                        settle     <= 4'(SETTLE);
                    end
                    UP: begin
                        if (ceiling && hold_count != 11'(HOLD - 1)) begin
                            hold_count <= hold_count + 11'd1;
                        end else begin
                            if (code != 10'd1023)
                                code <= code + 10'd1;
                            ceiling    <= 1'b0;
                            hold_count <= '0;
                            settle     <= 4'(SETTLE);
                        end
                    end
                    default: hold_count <= '0;
                endcase
            end
        end

endmodule
