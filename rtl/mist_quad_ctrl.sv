// Start-up, lock and calibration controller of the MIST-QUAD MDLL, on clk_ref.
//
// Out of reset the ring runs with vctrl preset to vdd/2 while we pick a band by counting fb_slow edges
// against the reference (a coarse successive approximation, then one long window), and repeat the long
// window at the 0.65 vdd tap to set the pump code from the ring's gain. Injection then starts, the pump is
// released a cycle later, and lock is declared on 32 cycles of near. In lock the pump's offset trim follows
// the bang-bang sampler, and loss of lock or a register write restarts the sequence from the band search.
//
// rst_n is an active-low asynchronous reset. It is asserted at once and released through a two-flop
// synchroniser on clk_ref, so it can come straight from a pad or a power-on detector.

module mist_quad_ctrl #(
    parameter int SETTLE_CYCLES = 8,
    parameter int PSEL_CYCLES = 16,
    // vctrl falls to a preset tap through the divider alone (36 ns at tt, 52 ns at ss), so a window after
    // a downward move of the tap waits longer than one after a band change
    parameter int START_CYCLES = 32,
    parameter int RETURN_CYCLES = 64,
    parameter int COARSE_WINDOW = 64,
    parameter int FINE_WINDOW = 256,
    parameter int LOCK_CYCLES = 32,
    parameter int LOSS_SPAN = 16,
    parameter int LOSS_MISSES = 8,
    parameter int CAL_BLANK = 16,
    parameter int CAL_SPAN = 16,
    parameter int ACQUIRE_LIMIT = 2048,
    // Gain count thresholds, in fb_slow edges of the fine window between the two preset taps. Kvco/f of
    // 3 /V across 0.15 vdd gives 20 edges at code 2, and the bounds sit at the geometric means of the
    // codes' 5, 7, 10 and 14 fins.
    parameter int ICP3_MAX_DELTA = 17,
    parameter int ICP2_MAX_DELTA = 24,
    parameter int ICP1_MAX_DELTA = 34,
    parameter logic [1:0] NSEL_RESET = 2'd2
) (
    input  logic       clk_ref,
    input  logic       rst_n,

    input  logic       fb_slow,
    input  logic       near,
    input  logic       bb,

    input  logic       reg_we,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,

    output logic       ring_en,
    output logic       preset,
    output logic       psel,
    output logic       cp_en,
    output logic       inj_en,
    output logic [3:0] band,
    output logic [1:0] icp,
    output logic [1:0] nsel,
    output logic [5:0] trim,

    output logic       locked,
    output logic       lost,
    output logic       cal_done,
    output logic       cal_fail,
    output logic       nsel_err
);

    localparam int COARSE_TARGET = COARSE_WINDOW / 4;
    localparam int FINE_TARGET = FINE_WINDOW / 4;
    localparam logic signed [5:0] TRIM_MAX = 6'sd31;
    localparam logic signed [5:0] TRIM_MIN = -6'sd31;

    localparam logic [2:0] ADDR_NSEL = 3'd0;
    localparam logic [2:0] ADDR_BAND = 3'd1;
    localparam logic [2:0] ADDR_ICP = 3'd2;
    localparam logic [2:0] ADDR_TRIM = 3'd3;
    localparam logic [2:0] ADDR_STATUS = 3'd4;
    localparam logic [2:0] ADDR_CODES = 3'd5;
    localparam logic [2:0] ADDR_TRIM_LIVE = 3'd6;
    localparam logic [2:0] ADDR_STATE = 3'd7;

    typedef enum logic [2:0] {
        COARSE,
        FINE,
        GAIN,
        RETURN,
        INJECT,
        ACQUIRE,
        LOCKED
    } state_t;

    typedef enum logic [1:0] {
        CAL_SEARCH,
        CAL_TRACK,
        CAL_HOLD
    } cal_state_t;

    // reset synchroniser
    logic [1:0] reset_pipe;
    logic       reset_n;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) reset_pipe <= 2'b00;
        else reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign reset_n = reset_pipe[1];

    // input synchronisers
    logic [1:0] fb_slow_pipe, near_pipe, bb_pipe;
    logic       fb_slow_last;
    logic       fb_slow_s, near_s, bb_s, fb_edge;

    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            fb_slow_pipe <= 2'b00;
            near_pipe <= 2'b00;
            bb_pipe <= 2'b00;
            fb_slow_last <= 1'b0;
        end else begin
            fb_slow_pipe <= {fb_slow_pipe[0], fb_slow};
            near_pipe <= {near_pipe[0], near};
            bb_pipe <= {bb_pipe[0], bb};
            fb_slow_last <= fb_slow_pipe[1];
        end
    end

    assign fb_slow_s = fb_slow_pipe[1];
    assign near_s = near_pipe[1];
    assign bb_s = bb_pipe[1];
    assign fb_edge = fb_slow_s ^ fb_slow_last;

    // registers
    logic [1:0] nsel_reg;
    logic       band_ovr_en, icp_ovr_en, trim_ovr_en;
    logic [3:0] band_ovr;
    logic [1:0] icp_ovr;
    logic [5:0] trim_ovr;
    logic       write_restart;

    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            nsel_reg <= NSEL_RESET;
            band_ovr_en <= 1'b0;
            band_ovr <= 4'd8;
            icp_ovr_en <= 1'b0;
            icp_ovr <= 2'd2;
            trim_ovr_en <= 1'b0;
            trim_ovr <= 6'd0;
        end else if (reg_we) begin
            case (reg_addr)
                ADDR_NSEL: if (reg_wdata[1:0] != 2'd3) nsel_reg <= reg_wdata[1:0];
                ADDR_BAND: {band_ovr_en, band_ovr} <= {reg_wdata[7], reg_wdata[3:0]};
                ADDR_ICP: {icp_ovr_en, icp_ovr} <= {reg_wdata[7], reg_wdata[1:0]};
                ADDR_TRIM: {trim_ovr_en, trim_ovr} <= {reg_wdata[7], reg_wdata[5:0]};
                default: ;
            endcase
        end
    end

    assign write_restart = reg_we && ((reg_addr == ADDR_NSEL && reg_wdata[1:0] != 2'd3)
                                      || reg_addr == ADDR_BAND || reg_addr == ADDR_ICP);

    // sequencer
    state_t      state;
    logic [10:0] timer;
    logic [8:0]  edge_count, count_now, fine_count;
    logic [1:0]  sar_bit;
    logic [3:0]  band_work, band_next;
    logic [1:0]  icp_work, icp_pick;
    logic [4:0]  near_run;
    logic        window_end, counting, lock_event, timeout, loss_event, restart;
    logic signed [9:0] gain_delta;

    // The first coarse window after reset or a restart, and the gain window, wait for vctrl at their tap.
    logic first_window;

    always_comb begin
        int window, settle;
        window = (state == COARSE) ? COARSE_WINDOW : FINE_WINDOW;
        if (state == COARSE && first_window) settle = START_CYCLES;
        else if (state == GAIN) settle = PSEL_CYCLES;
        else settle = SETTLE_CYCLES;
        counting = (state == COARSE || state == FINE || state == GAIN) && timer >= 11'(settle);
        window_end = counting && timer == 11'(settle + window - 1);
    end

    assign first_window = sar_bit == 2'd3;

    assign count_now = edge_count + 9'(fb_edge);
    assign lock_event = state == ACQUIRE && near_s && near_run == 5'(LOCK_CYCLES - 1);
    assign timeout = state == ACQUIRE && !lock_event && timer == 11'(ACQUIRE_LIMIT - 1);
    assign restart = write_restart || loss_event || timeout;

    // coarse step: keep the trial bit unless the ring already runs fast, then try the next bit down
    always_comb begin
        band_next = band_work;
        if (count_now > 9'(COARSE_TARGET)) band_next[sar_bit] = 1'b0;
        band_next[sar_bit - 2'd1] = 1'b1;
    end

    // pump code from the gain count
    assign gain_delta = $signed({1'b0, count_now}) - $signed({1'b0, fine_count});

    always_comb begin
        if (gain_delta <= 10'(ICP3_MAX_DELTA)) icp_pick = 2'd3;
        else if (gain_delta <= 10'(ICP2_MAX_DELTA)) icp_pick = 2'd2;
        else if (gain_delta <= 10'(ICP1_MAX_DELTA)) icp_pick = 2'd1;
        else icp_pick = 2'd0;
    end

    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            state <= COARSE;
            timer <= '0;
            edge_count <= '0;
            fine_count <= '0;
            sar_bit <= 2'd3;
            band_work <= 4'd8;
            icp_work <= 2'd2;
            near_run <= '0;
            preset <= 1'b1;
            psel <= 1'b0;
            inj_en <= 1'b0;
            cp_en <= 1'b0;
            locked <= 1'b0;
        end else if (restart) begin
            state <= COARSE;
            timer <= '0;
            edge_count <= '0;
            sar_bit <= 2'd3;
            band_work <= 4'd8;
            near_run <= '0;
            preset <= 1'b1;
            psel <= 1'b0;
            inj_en <= 1'b0;
            cp_en <= 1'b0;
            locked <= 1'b0;
        end else begin
            timer <= timer + 11'd1;
            if (timer == '0) edge_count <= '0;
            else if (counting) edge_count <= count_now;

            case (state)
                COARSE: if (window_end) begin
                    band_work <= band_next;
                    timer <= '0;
                    if (sar_bit == 2'd1) state <= FINE;
                    else sar_bit <= sar_bit - 2'd1;
                end

                FINE: if (window_end) begin
                    fine_count <= count_now;
                    psel <= 1'b1;
                    timer <= '0;
                    state <= GAIN;
                end

                GAIN: if (window_end) begin
                    icp_work <= icp_pick;
                    if (fine_count > 9'(FINE_TARGET)) band_work[0] <= 1'b0;
                    psel <= 1'b0;
                    timer <= '0;
                    state <= RETURN;
                end

                // vctrl back at vdd/2 before the divider restarts
                RETURN: if (timer == 11'(RETURN_CYCLES - 1)) begin
                    inj_en <= 1'b1;
                    state <= INJECT;
                end

                INJECT: begin
                    cp_en <= 1'b1;
                    preset <= 1'b0;
                    timer <= '0;
                    near_run <= '0;
                    state <= ACQUIRE;
                end

                ACQUIRE: begin
                    near_run <= near_s ? near_run + 5'd1 : '0;
                    if (lock_event) begin
                        locked <= 1'b1;
                        state <= LOCKED;
                    end
                end

                LOCKED: timer <= '0;

                default: state <= COARSE;
            endcase
        end
    end

    // calibration
    cal_state_t        cal_state;
    logic signed [5:0] trim_cal, lock_trim;
    logic [4:0]        cal_timer;
    logic [4:0]        bb_ones, ones_now;
    logic              cal_started, cal_down;
    logic              cal_run, decide, ask_down, ask_up, at_rail, near_drop, cal_abort, step;

    assign cal_run = state == LOCKED && !trim_ovr_en && cal_state != CAL_HOLD;
    assign decide = cal_run && cal_timer == 5'(CAL_BLANK + CAL_SPAN - 1);
    assign ones_now = bb_ones + 5'(bb_s);

    always_comb begin
        if (cal_state == CAL_SEARCH) begin
            ask_down = ones_now > 5'(CAL_SPAN / 2);
            ask_up = ones_now < 5'(CAL_SPAN / 2);
        end else begin
            ask_down = ones_now >= 5'(CAL_SPAN * 3 / 4);
            ask_up = ones_now <= 5'(CAL_SPAN / 4);
        end
    end

    // Stepping on in the search when the sampler flips would overshoot by one code, so the first
    // reversal only hands over to tracking.
    assign step = decide && (ask_down || ask_up)
                  && (cal_state == CAL_TRACK || !cal_started || ask_down == cal_down);
    assign at_rail = (ask_down && trim_cal == TRIM_MIN) || (ask_up && trim_cal == TRIM_MAX);

    // A trim walking the wrong way can push the error out of the near window before it reaches a rail.
    // The code held at lock is restored on the first cycle without near, ahead of the loss-of-lock count.
    assign near_drop = cal_run && cal_state == CAL_SEARCH && !near_s;
    assign cal_abort = near_drop || (step && at_rail);

    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            cal_state <= CAL_SEARCH;
            trim_cal <= '0;
            lock_trim <= '0;
            cal_timer <= '0;
            bb_ones <= '0;
            cal_started <= 1'b0;
            cal_down <= 1'b0;
            cal_done <= 1'b0;
            cal_fail <= 1'b0;
        end else if (restart) begin
            cal_state <= CAL_SEARCH;
            cal_timer <= '0;
            bb_ones <= '0;
            cal_started <= 1'b0;
            cal_done <= 1'b0;
            cal_fail <= 1'b0;
        end else if (lock_event) begin
            lock_trim <= trim_cal;
            cal_state <= CAL_SEARCH;
            cal_timer <= '0;
            bb_ones <= '0;
            cal_started <= 1'b0;
        end else if (cal_abort) begin
            trim_cal <= lock_trim;
            cal_state <= CAL_HOLD;
            cal_fail <= 1'b1;
        end else if (cal_run) begin
            cal_timer <= cal_timer + 5'd1;
            if (cal_timer < 5'(CAL_BLANK)) bb_ones <= '0;
            else bb_ones <= ones_now;

            if (step) begin
                trim_cal <= ask_down ? trim_cal - 6'sd1 : trim_cal + 6'sd1;
                cal_started <= 1'b1;
                cal_down <= ask_down;
            end else if (decide && cal_state == CAL_SEARCH) begin
                cal_state <= CAL_TRACK;
                cal_done <= 1'b1;
            end
        end
    end

    // loss of lock over the last LOSS_SPAN cycles
    logic [LOSS_SPAN-1:0] miss_history;
    logic [4:0]           miss_count, miss_next;

    assign miss_next = miss_count + 5'(!near_s) - 5'(miss_history[LOSS_SPAN-1]);
    assign loss_event = state == LOCKED && !cal_abort && !write_restart && miss_next >= 5'(LOSS_MISSES);

    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            miss_history <= '0;
            miss_count <= '0;
        end else if (state != LOCKED || cal_abort) begin
            miss_history <= '0;
            miss_count <= '0;
        end else begin
            miss_history <= {miss_history[LOSS_SPAN-2:0], !near_s};
            miss_count <= miss_next;
        end
    end

    // flags
    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            lost <= 1'b0;
            nsel_err <= 1'b0;
        end else begin
            if (loss_event || timeout) lost <= 1'b1;
            else if (reg_we && reg_addr == ADDR_STATUS && reg_wdata[1]) lost <= 1'b0;

            if (reg_we && reg_addr == ADDR_NSEL && reg_wdata[1:0] == 2'd3) nsel_err <= 1'b1;
            else if (reg_we && reg_addr == ADDR_STATUS && reg_wdata[4]) nsel_err <= 1'b0;
        end
    end

    // pins, registered so that the codes change cleanly
    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            band <= 4'd8;
            icp <= 2'd2;
            trim <= 6'd0;
        end else begin
            band <= band_ovr_en ? band_ovr : band_work;
            icp <= icp_ovr_en ? icp_ovr : icp_work;
            if (trim_ovr_en) trim <= trim_ovr;
            else if (trim_cal < 0) trim <= {1'b1, 5'(-trim_cal)};
            else trim <= {1'b0, 5'(trim_cal)};
        end
    end

    assign ring_en = 1'b1;
    assign nsel = nsel_reg;

    // register read
    always_comb begin
        case (reg_addr)
            ADDR_NSEL: reg_rdata = {6'd0, nsel_reg};
            ADDR_BAND: reg_rdata = {band_ovr_en, 3'd0, band_ovr};
            ADDR_ICP: reg_rdata = {icp_ovr_en, 5'd0, icp_ovr};
            ADDR_TRIM: reg_rdata = {trim_ovr_en, 1'b0, trim_ovr};
            ADDR_STATUS: reg_rdata = {3'd0, nsel_err, cal_fail, cal_done, lost, locked};
            ADDR_CODES: reg_rdata = {2'd0, icp, band};
            ADDR_TRIM_LIVE: reg_rdata = {2'd0, trim};
            ADDR_STATE: reg_rdata = {3'd0, cal_state, state};
            default: reg_rdata = 8'd0;
        endcase
    end

endmodule
