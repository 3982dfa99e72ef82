// mdll_sampler: the frequency sampler. Counts divout's rising edges over a window of 256 reference cycles.
// The window is a level from the refclk domain; it crosses into the divout domain through a two-flop synchroniser,
// so each of its edges lands up to one divout cycle early or late and the count is right within one (second review,
// case 3). The counter (10 bits, saturating at 1023, DR-6) lives in the divout domain. The count comes back by a
// handshake: the divout domain returns its synchronised window as `busy`; once the refclk domain sees busy low after
// the window closed, the counter has stopped and is read as a stable bus. A window during which busy never rose
// (no divout edges: a stopped ring) reads 0; a drain that does not end within 32 cycles (divout stopped mid-window)
// reads 0 too. `abort` ends a window early and drops its result (no `done`).
`timescale 1ns/1ps
module mdll_sampler (
    input  logic       clk_ref,
    input  logic       rst_n,       // refclk domain reset, released synchronously
    input  logic       div_clk,
    input  logic       div_arst_n,  // asynchronous reset of the divout domain (rst_n), released by its own synchroniser
    input  logic       start,       // pulse: open a window (ignored unless idle)
    input  logic       abort,       // pulse: close the window and drop its count
    output logic       idle,
    output logic       done,        // pulse: count is valid
    output logic [9:0] count
);
    localparam int WINDOW = 256;
    typedef enum logic [1:0] {S_IDLE, S_WIN, S_DRAIN} state_t;
    state_t      st;
    logic        win;        // the window, refclk domain
    logic [7:0]  wcnt;       // cycles of the window (0..255), then of the drain (0..31)
    logic        seen;       // busy rose during this window
    logic        dropped;    // aborted: no done
    logic        busy_r;     // divout domain's window, back in the refclk domain

    // ---- divout domain: reset synchroniser, window synchroniser, counter
    logic        drst_n;
    logic        w_s, w_q;   // synchronised window and its last value
    logic [9:0]  cnt;
    mdll_sync #(.RESET_VAL(1'b0)) u_drst (.clk(div_clk), .rst_n(div_arst_n), .d(1'b1), .q(drst_n));
    mdll_sync #(.RESET_VAL(1'b0)) u_wsync (.clk(div_clk), .rst_n(drst_n), .d(win), .q(w_s));
    always_ff @(posedge div_clk or negedge drst_n)
        if (!drst_n) begin
            w_q <= 1'b0;
            cnt <= '0;
        end else begin
            w_q <= w_s;
            if (w_s && !w_q)            cnt <= 10'd1;          // first divout edge inside the window
            else if (w_s && cnt != '1)  cnt <= cnt + 10'd1;    // saturates at 1023
        end

    // ---- refclk domain
    mdll_sync #(.RESET_VAL(1'b0)) u_bsync (.clk(clk_ref), .rst_n(rst_n), .d(w_q), .q(busy_r));

    assign idle = (st == S_IDLE);
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            st <= S_IDLE; win <= 1'b0; wcnt <= '0; seen <= 1'b0; dropped <= 1'b0; done <= 1'b0; count <= '0;
        end else begin
            done <= 1'b0;
            case (st)
                S_IDLE: if (start && !abort) begin
                    st <= S_WIN; win <= 1'b1; wcnt <= '0; seen <= 1'b0; dropped <= 1'b0;
                end
                S_WIN: begin
                    if (busy_r) seen <= 1'b1;
                    if (abort || wcnt == 8'(WINDOW - 1)) begin
                        st <= S_DRAIN; win <= 1'b0; wcnt <= '0; dropped <= abort;
                    end else wcnt <= wcnt + 8'd1;
                end
                S_DRAIN: begin
                    if (abort) dropped <= 1'b1;
                    if (!busy_r || wcnt == 8'd31) begin
                        st <= S_IDLE;
                        done <= !(dropped || abort);
                        count <= (busy_r || !seen) ? 10'd0 : cnt;   // timed out or never counted: 0
                    end else wcnt <= wcnt + 8'd1;
                end
                default: st <= S_IDLE;
            endcase
        end
endmodule
