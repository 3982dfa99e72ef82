// mdll_ctrl: the MDLL's logic (architecture, section Logic). Clocked by refclk; the sampler's counter runs on divout.
//   Sequencer: RESET -> WAIT (bias wait, 32 clean refclk edges) -> CAL <-> FIT (8 bands) -> PRESET -> CLOSE -> LOCKED,
//   with SLEEP (standby, DR-3) and FAILED (no band reaches N x 100 MHz: cal_fail, loop open; second review, case 5).
//   WAIT goes to PRESET instead of CAL when calibration has run, or when CTRL[3] asks for a preset from written codes.
//   Calibration: loop open, hold_mid high, injection off, counter at /6; codes 16, 48, 80, 112 of each band, 16
//   settling cycles, then a 256-cycle count; the line fit in mdll_fit.
//   PRESET order (DR-1, DR-4; second review, case 2): inj_en, loop_en and start_n low, hold_mid high; N and codes
//   change; 50 ns; start_n released on a rising edge, inj_en on the falling edge after it (before the reference edge
//   at which selcnt releases the counter), loop_en and hold_mid on the next rising edge.
//   Lock: 64 refclk cycles running with no pd_wide and a full count (256 within one, second review, case 3).
//   Loss of lock, armed only in LOCKED and acting on its event (DR-5): pd_wide in 16 cycles running or a wrong count;
//   it sets the sticky lol bit and goes to PRESET. A preset that has not settled (64 quiet cycles) within 2 us, or whose
//   count is wrong, fails; the second failed preset in a row goes to CAL.
//   pd_wide is sampled on refclk's falling edge (second review, case 4): the PFD holds it between comparisons.
//   Standby (DR-3): sleep high (synchronised) is honoured from every state but RESET (in CAL or FIT it aborts the
//   calibration with cal_done 0); SLEEP sets the standby flop, which takes en low. Sleep low clears that flop through
//   its asynchronous reset, with no clock: en rises, and the sequencer leaves SLEEP once a reset synchroniser has seen
//   clean refclk edges, then WAIT counts 32 more. The stored codes are flops that only rst_n clears.
//   Registers: 0 CTRL (N select [1:0]: 0, 1, 2 for N = 6, 7, 8, 3 taken as 2; recalibrate [2], reads 0; preset at
//   wake [3], reads back: WAIT goes to PRESET with the stored codes of N, no calibration, when they are valid (a
//   fast boot from codes saved elsewhere and written in 2..7; cal_done stays 0, as no calibration ran; a stored code
//   that does not lock fails two presets and calibrates, as any preset does; a recalibrate request still calibrates));
//   1 STATUS (lock [0], lol [1] (write 1 to clear), cal_done [2], cal_fail [3], state [7:4]);
//   2, 3: C and P for N = 6; 4, 5: for N = 7; 6, 7: for N = 8 (a write overrides, used at the next PRESET).
//   No register is written while asleep.
`timescale 1ns/1ps
module mdll_ctrl (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       sleep,
    input  logic       div_clk,
    input  logic       pd_wide,
    input  logic       reg_we,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,
    output logic [1:0] nsel,
    output logic [2:0] band,
    output logic [6:0] code,
    output logic       en,
    output logic       inj_en,
    output logic       start_n,
    output logic       loop_en,
    output logic       hold_mid,
    output logic       lock,
    output logic       lol,
    output logic       cal_done,
    output logic       cal_fail
);
    typedef enum logic [3:0] {
        RESET = 4'd0, WAIT = 4'd1, CAL = 4'd2, FIT = 4'd3, PRESET = 4'd4, CLOSE = 4'd5, LOCKED = 4'd6,
        SLEEP = 4'd7, FAILED = 4'd8
    } state_t;

    localparam int WAKE_EDGES   = 32;    // clean refclk edges in WAIT
    localparam int SETTLE       = 16;    // cycles before each calibration count
    localparam int PRESET_HOLD  = 5;     // 50 ns with everything held
    localparam int QUIET        = 64;    // cycles with no pd_wide for lock
    localparam int WIDE_RUN     = 16;    // cycles of pd_wide running for loss of lock
    localparam int SETTLE_LIMIT = 200;   // 2 us: a preset must settle within it
    localparam int CLOSE_LIMIT  = 1023;  // 10 us: a preset must lock within it
    localparam logic [9:0] FULL = 10'd256;

    // ------------------------------------------------------------------ resets, sleep, standby
    logic rst_i_n;                       // rst_n, released synchronously to refclk
    mdll_sync #(.RESET_VAL(1'b0)) u_rsync (.clk(clk_ref), .rst_n(rst_n), .d(1'b1), .q(rst_i_n));

    logic sleep_s;
    mdll_sync #(.RESET_VAL(1'b0)) u_ssync (.clk(clk_ref), .rst_n(rst_i_n), .d(sleep), .q(sleep_s));

    state_t state;
    logic   stby;                        // standby flop, set in SLEEP; en = !(stby & sleep & rst_n)
    logic   stby_clr_n;                  // sleep low or reset clears it with no clock (DR-3)
    assign  stby_clr_n = rst_n & sleep;
    always_ff @(posedge clk_ref or negedge stby_clr_n)
        if (!stby_clr_n)                         stby <= 1'b0;
        else if (state == SLEEP && sleep_s)      stby <= 1'b1;
    // standby only while the flop is set and sleep is still high: en rises as soon as sleep (or rst_n) falls, with no
    // clock, and is known from the pins alone before the flop has seen a clock or a reset edge
    logic stby_on;
    assign stby_on = stby & sleep & rst_n;
    assign en = !stby_on;

    // wake synchroniser: set at once by standby or reset, released by two clean refclk edges
    logic asleep_s, wake_hold_n;
    assign wake_hold_n = rst_n & !stby_on;
    mdll_sync #(.RESET_VAL(1'b1)) u_wsync (.clk(clk_ref), .rst_n(wake_hold_n), .d(1'b0), .q(asleep_s));

    // pd_wide on refclk's falling edge
    logic pdw;
    always_ff @(negedge clk_ref or negedge rst_i_n)
        if (!rst_i_n) pdw <= 1'b0;
        else          pdw <= pd_wide;

    // ------------------------------------------------------------------ registers
    logic [1:0]  n_pend;                 // N select written, applied at the next PRESET
    logic        recal_req;
    logic        wake_preset;            // CTRL[3]: preset from the stored codes of N at wake, when valid
    logic [6:0]  c_store [3];
    logic [2:0]  p_store [3];
    logic [2:0]  valid;                  // a code for N = 6 + i (calibrated or written)
    logic        lol_q, cal_done_q, cal_fail_q;
    logic        ctrl_wr;
    wire         wr_ok = reg_we && state != SLEEP && !stby_on;

    // ------------------------------------------------------------------ sampler and fit
    logic       smp_start, smp_abort, smp_idle, smp_done;
    logic [9:0] smp_count;
    mdll_sampler u_smp (
        .clk_ref(clk_ref), .rst_n(rst_i_n), .div_clk(div_clk), .div_arst_n(rst_n),
        .start(smp_start), .abort(smp_abort), .idle(smp_idle), .done(smp_done), .count(smp_count));

    logic        fit_clear, acc_clear, acc_en, fit_go, fit_busy;
    logic [1:0]  acc_idx;
    logic [2:0]  fit_found;
    logic [8:0]  fit_band;
    logic [20:0] fit_code;
    logic [2:0]  cal_band;
    logic [1:0]  cal_ci;
    logic        cal_sampling;
    mdll_fit u_fit (
        .clk(clk_ref), .rst_n(rst_i_n), .cal_clear(fit_clear), .acc_clear(acc_clear), .acc_en(acc_en),
        .acc_idx(acc_idx), .acc_count(smp_count), .fit_go(fit_go), .fit_band(cal_band), .fit_busy(fit_busy),
        .found(fit_found), .best_band(fit_band), .best_code(fit_code));

    // ------------------------------------------------------------------ sequencer
    logic [9:0] tmr;                     // cycles in the state (WAIT, CAL settling, PRESET, CLOSE)
    logic [6:0] quiet;                   // cycles running with no pd_wide (saturates at QUIET)
    logic [4:0] wide;                    // cycles running with pd_wide (saturates at WIDE_RUN)
    logic       settled;                 // this preset has seen QUIET cycles running
    logic       failed_once;             // a failed preset since the last lock
    logic       fit_started;
    logic       inj_want;
    wire        count_ok = (smp_count >= FULL - 10'd1) && (smp_count <= FULL + 10'd1);
    wire [1:0]  n_cur = (n_pend == 2'd3) ? 2'd2 : n_pend;

    always_ff @(posedge clk_ref or negedge rst_i_n)
        if (!rst_i_n) begin
            quiet <= '0; wide <= '0;
        end else begin
            // counted only while the loop is closed (CLOSE, LOCKED)
            quiet <= (pdw || !loop_en) ? 7'd0 : (quiet == 7'(QUIET) ? quiet : quiet + 7'd1);
            wide  <= (!pdw || !loop_en) ? 5'd0 : (wide == 5'(WIDE_RUN) ? wide : wide + 5'd1);
        end

    // the sequencer's state, outputs and registers
    always_ff @(posedge clk_ref or negedge rst_i_n)
        if (!rst_i_n) begin
            state <= RESET; tmr <= '0;
            nsel <= 2'd2; band <= '0; code <= '0;
            start_n <= 1'b0; loop_en <= 1'b0; hold_mid <= 1'b1; lock <= 1'b0;
            settled <= 1'b0; failed_once <= 1'b0; fit_started <= 1'b0;
            cal_band <= '0; cal_ci <= '0; cal_sampling <= 1'b0;
            smp_start <= 1'b0; smp_abort <= 1'b0; fit_clear <= 1'b0; acc_clear <= 1'b0; acc_en <= 1'b0;
            acc_idx <= '0; fit_go <= 1'b0;
            n_pend <= 2'd2; recal_req <= 1'b0; wake_preset <= 1'b0; ctrl_wr <= 1'b0;
            lol_q <= 1'b0; cal_done_q <= 1'b0; cal_fail_q <= 1'b0; valid <= '0;
            c_store[0] <= '0; c_store[1] <= '0; c_store[2] <= '0;
            p_store[0] <= '0; p_store[1] <= '0; p_store[2] <= '0;
        end else begin
            smp_start <= 1'b0; smp_abort <= 1'b0; fit_clear <= 1'b0; acc_clear <= 1'b0; acc_en <= 1'b0;
            fit_go <= 1'b0; ctrl_wr <= 1'b0;

            // register writes (not while asleep)
            if (wr_ok) begin
                case (reg_addr)
                    3'd0: begin
                        n_pend <= (reg_wdata[1:0] == 2'd3) ? 2'd2 : reg_wdata[1:0];
                        if (reg_wdata[2]) recal_req <= 1'b1;
                        wake_preset <= reg_wdata[3];
                        ctrl_wr <= 1'b1;
                    end
                    3'd1: if (reg_wdata[1]) lol_q <= 1'b0;
                    3'd2: begin c_store[0] <= reg_wdata[6:0]; valid[0] <= 1'b1; end
                    3'd3: begin p_store[0] <= reg_wdata[2:0]; valid[0] <= 1'b1; end
                    3'd4: begin c_store[1] <= reg_wdata[6:0]; valid[1] <= 1'b1; end
                    3'd5: begin p_store[1] <= reg_wdata[2:0]; valid[1] <= 1'b1; end
                    3'd6: begin c_store[2] <= reg_wdata[6:0]; valid[2] <= 1'b1; end
                    3'd7: begin p_store[2] <= reg_wdata[2:0]; valid[2] <= 1'b1; end
                    default: ;
                endcase
            end

            if (state != SLEEP && state != RESET && sleep_s) begin
                // ---- standby, from every state (second review, case 5; DR-3, DR-5)
                go_safe(SLEEP);
                smp_abort <= 1'b1;
            end else begin
                tmr <= (tmr == '1) ? tmr : tmr + 10'd1;
                case (state)
                    RESET: if (!asleep_s) enter_wait();

                    WAIT: begin
                        if (asleep_s) tmr <= '0;
                        else if (tmr == 10'(WAKE_EDGES - 1)) begin
                            if (recal_req || !(cal_done_q || (wake_preset && valid[n_cur]))) enter_cal();
                            else enter_preset();
                        end
                    end

                    SLEEP: if (!sleep_s && !asleep_s) enter_wait();

                    CAL: begin
                        if (!cal_sampling) begin
                            if (tmr >= 10'(SETTLE - 1) && smp_idle) begin
                                smp_start <= 1'b1;
                                cal_sampling <= 1'b1;
                            end
                        end else if (smp_done) begin
                            acc_en <= 1'b1;            // the fit takes smp_count at this code index
                            acc_idx <= cal_ci;
                            cal_sampling <= 1'b0;
                            if (cal_ci == 2'd3) begin
                                state <= FIT;
                                fit_go <= 1'b1;
                                fit_started <= 1'b0;
                            end else begin
                                cal_ci <= cal_ci + 2'd1;
                                code <= {cal_ci + 2'd1, 5'b10000};
                                tmr <= '0;
                            end
                        end
                    end

                    FIT: begin
                        if (fit_busy) fit_started <= 1'b1;
                        else if (fit_started) begin
                            if (cal_band == 3'd7) finish_cal();
                            else begin
                                state <= CAL;
                                cal_band <= cal_band + 3'd1;
                                cal_ci <= 2'd0;
                                band <= cal_band + 3'd1;
                                code <= 7'd16;
                                acc_clear <= 1'b1;
                                tmr <= '0;
                            end
                        end
                    end

                    PRESET: begin
                        if (tmr == 10'(PRESET_HOLD - 1)) start_n <= 1'b1;   // inj_en follows on the falling edge
                        else if (tmr == 10'(PRESET_HOLD)) begin
                            loop_en <= 1'b1;
                            hold_mid <= 1'b0;
                            state <= CLOSE;
                            tmr <= '0;
                            settled <= 1'b0;
                        end
                    end

                    CLOSE: begin
                        if (quiet == 7'(QUIET)) settled <= 1'b1;
                        if (recal_req) enter_cal_abort();
                        else if (n_cur != nsel) begin smp_abort <= 1'b1; enter_preset(); end
                        else if (smp_done && count_ok && quiet == 7'(QUIET)) begin
                            state <= LOCKED;
                            lock <= 1'b1;
                            failed_once <= 1'b0;
                        end else if ((smp_done && !count_ok) || (tmr >= 10'(SETTLE_LIMIT) && !settled)
                                     || tmr == 10'(CLOSE_LIMIT)) begin
                            smp_abort <= 1'b1;
                            if (failed_once) enter_cal();
                            else begin
                                failed_once <= 1'b1;
                                enter_preset();
                            end
                        end else if (smp_idle && !smp_start && tmr >= 10'd8) smp_start <= 1'b1;   // divout runs again
                    end

                    LOCKED: begin
                        if (recal_req) enter_cal_abort();
                        else if (n_cur != nsel) begin smp_abort <= 1'b1; enter_preset(); end
                        else if (wide == 5'(WIDE_RUN) || (smp_done && !count_ok)) begin
                            // loss of lock: acts on this event, never on the sticky bit
                            lol_q <= 1'b1;
                            smp_abort <= 1'b1;
                            enter_preset();
                        end else if (smp_idle && !smp_start) smp_start <= 1'b1;
                    end

                    FAILED: begin
                        if (recal_req) enter_cal();
                        else if (ctrl_wr && valid[n_cur]) enter_preset();
                    end

                    default: go_safe(RESET);
                endcase
            end
        end

    // ---- the sequencer's entries (tasks so that every entry sets the same outputs)
    task automatic go_safe(input state_t to);
        state <= to; tmr <= '0;
        start_n <= 1'b0; loop_en <= 1'b0; hold_mid <= 1'b1; lock <= 1'b0;
        cal_sampling <= 1'b0;
    endtask

    task automatic enter_wait();
        go_safe(WAIT);
    endtask

    task automatic enter_cal();
        go_safe(CAL);
        start_n <= 1'b1;                 // the counter runs at /6, injection off
        nsel <= 2'd0;
        cal_band <= '0; cal_ci <= '0;
        band <= '0; code <= 7'd16;
        fit_clear <= 1'b1; acc_clear <= 1'b1;
        recal_req <= 1'b0;
        cal_done_q <= 1'b0; cal_fail_q <= 1'b0;
    endtask

    task automatic enter_cal_abort();
        smp_abort <= 1'b1;
        enter_cal();
    endtask

    task automatic enter_preset();
        go_safe(PRESET);
        if (!valid[n_cur]) begin
            state <= FAILED;             // no code for this N: loop open
            cal_fail_q <= 1'b1;
            cal_done_q <= 1'b0;
        end else begin
            nsel <= n_cur;
            band <= p_store[n_cur];
            code <= c_store[n_cur];
            cal_fail_q <= 1'b0;
        end
    endtask

    task automatic finish_cal();
        for (int i = 0; i < 3; i++)
            if (fit_found[i]) begin
                c_store[i] <= fit_code[7*i +: 7];
                p_store[i] <= fit_band[3*i +: 3];
                valid[i] <= 1'b1;
            end
        failed_once <= 1'b0;
        if (fit_found[n_cur]) begin
            cal_done_q <= 1'b1;
            cal_fail_q <= 1'b0;
            go_safe(PRESET);
            nsel <= n_cur;
            band <= fit_band[3*n_cur +: 3];
            code <= fit_code[7*n_cur +: 7];
        end else begin
            go_safe(FAILED);             // a failed calibration keeps the old codes of that N, loop open
            cal_fail_q <= 1'b1;
            cal_done_q <= 1'b0;
        end
    endtask

    // inj_en follows start_n on the falling edge, in the states that inject
    assign inj_want = start_n && (state == PRESET || state == CLOSE || state == LOCKED);
    always_ff @(negedge clk_ref or negedge rst_i_n)
        if (!rst_i_n) inj_en <= 1'b0;
        else          inj_en <= inj_want;

    assign lol      = lol_q;
    assign cal_done = cal_done_q;
    assign cal_fail = cal_fail_q;

    // ------------------------------------------------------------------ register read
    always_comb
        case (reg_addr)
            3'd0:    reg_rdata = {4'd0, wake_preset, 1'b0, n_pend};
            3'd1:    reg_rdata = {state, cal_fail_q, cal_done_q, lol_q, lock};
            3'd2:    reg_rdata = {1'b0, c_store[0]};
            3'd3:    reg_rdata = {5'd0, p_store[0]};
            3'd4:    reg_rdata = {1'b0, c_store[1]};
            3'd5:    reg_rdata = {5'd0, p_store[1]};
            3'd6:    reg_rdata = {1'b0, c_store[2]};
            default: reg_rdata = {5'd0, p_store[2]};
        endcase
endmodule
