// loop_ctrl: the loop bench's wrapper of mdll_ctrl (benches/loop_tran.sp runs it in ngspice's d_cosim on Icarus,
// simulation "ivlng"). A bench, not product: it holds the product's logic unchanged and plays the part's host.
//   One input vector and one output vector (d_cosim maps a port's leftmost bit to its first node, so both are
//   declared [0:n-1] and listed in the deck in the same order):
//     in  [0:2]  refclk, divout, pd_wide (the core's outputs, through adc_bridges)
//     out [0:16] en_n, n1_n, n0, p2, p1, p0, c6 .. c0, inj_en, start_n, loop_en, hold_mid_n (the core's controls, in
//                its port order, through dac_bridges)
//   Each output is in the sense whose 0 is its level at reset: d_cosim holds every output at 0 through the operating
//   point and until the Verilog has run (it does not step the Verilog before the first time step), so en, N's n1 and
//   hold_mid, which reset puts high, come out inverted (en_n, n1_n, hold_mid_n) and an XSPICE inverter in the deck
//   turns them back. The operating point then holds the core in the logic's reset state (N = 8, band 0, code 0, en
//   and hold_mid high, start_n, inj_en and loop_en low), and the loop bench checks that the RTL's outputs keep it so
//   until PRESET (benches/run.py, preset_order).
//   Sequence: rst_n falls at time 0 (from x, so that the asynchronous resets see their edge) with the analog core in
//   its reset state; the logic's reset release and its 32-edge wake wait (WAIT) run on a bench clock of the wrapper's
//   own (FAST_PS a half period). In WAIT it writes the start codes of N (band, code: the loop bench's pick, per run
//   through iverilog -P) and CTRL with N and bit 3 (preset at wake from the written codes, no calibration), so that
//   WAIT goes to PRESET. The logic's clock is handed to refclk at a fixed count of edges: after WAIT's 31st edge, on
//   a moment when both clocks are low (no edge made or lost), so that WAIT's 32nd edge, the one that enters PRESET,
//   is refclk's first rising edge, as in the part, and PRESET's 50 ns are the RTL's own count on refclk (handed over
//   once STATUS read PRESET, the bench clock's last edges would count in PRESET's hold and shorten it). From PRESET on
//   every control comes from mdll_ctrl clocked by the core's refclk, in the logic's own order: N and codes change on
//   refclk's first edge; start_n on its sixth (50 ns later), inj_en on the falling edge after it, loop_en and
//   hold_mid on its seventh, which is the edge that starts the ring. The loop bench starts the reference's edges after
//   the hand-over (10 ns, against about 7.2 ns here) and finds the real start edge in the run (benches/run.py,
//   preset_order).
//   Prints `loop_ctrl:` lines (reset release, PRESET, hand-over) into ngspice's log; an error (a refclk edge before
//   the hand-over, WAIT not reached, PRESET not entered on refclk's first edge) prints a line starting with "Error",
//   which fails the run.
`timescale 1ns/1ps
module loop_ctrl #(
    parameter int N_SEL   = 2,       // CTRL's N select (0, 1, 2: N = 6, 7, 8)
    parameter int BAND    = 0,       // the start codes, written into N's stored codes
    parameter int CODE    = 0,
    parameter int FAST_PS = 100,     // the bench clock's half period before the hand-over, ps: WAIT's 31 edges on it
                                     // take 6.2 ns of the run, where refclk's would take 310 ns
    parameter int WAKE_EDGES = 32,   // WAIT's edges in mdll_ctrl (WAKE_EDGES there): the last enters PRESET
    parameter int WAIT_LIMIT = 50    // bench-clock cycles allowed to reach WAIT after the reset release
) (
    input  logic [0:2]  d_in,
    output logic [0:16] d_out
);
    wire refclk  = d_in[0];
    wire divout  = d_in[1];
    wire pd_wide = d_in[2];

    logic fclk = 1'b0, hand = 1'b0;
    logic rst_n;                     // x until time 0's initial block (then a falling edge: the async resets act)
    logic reg_we = 1'b0;
    logic [2:0] reg_addr = 3'd1;     // STATUS, unless a write is under way
    logic [7:0] reg_wdata = 8'd0;
    wire  [7:0] reg_rdata;
    wire  clk_ref = hand ? refclk : fclk;

    wire [1:0] nsel;
    wire [2:0] band;
    wire [6:0] code;
    wire en, inj_en, start_n, loop_en, hold_mid, lock, lol, cal_done, cal_fail;

    mdll_ctrl u_ctrl (
        .clk_ref(clk_ref), .rst_n(rst_n), .sleep(1'b0), .div_clk(divout), .pd_wide(pd_wide),
        .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
        .nsel(nsel), .band(band), .code(code), .en(en), .inj_en(inj_en), .start_n(start_n), .loop_en(loop_en),
        .hold_mid(hold_mid), .lock(lock), .lol(lol), .cal_done(cal_done), .cal_fail(cal_fail));

    assign d_out = {!en, !nsel[1], nsel[0], band, code, inj_en, start_n, loop_en, !hold_mid};

    // the bench clock, until the hand-over
    initial begin
        while (!hand) begin
            #(FAST_PS / 1000.0) fclk = !fclk;
        end
        fclk = 1'b0;
    end

    task automatic write(input logic [2:0] addr, input logic [7:0] data);
        @(negedge fclk);
        reg_we = 1'b1; reg_addr = addr; reg_wdata = data;
        @(negedge fclk);
        reg_we = 1'b0; reg_addr = 3'd1; reg_wdata = 8'd0;
    endtask

    task automatic wait_state(input logic [3:0] st, input string name);
        int n = 0;
        while (reg_rdata[7:4] != st) begin
            @(negedge fclk);
            if (++n > WAIT_LIMIT) begin
                $display("Error: loop_ctrl: %s not reached in %0d bench-clock cycles (state %0d)", name, WAIT_LIMIT,
                         reg_rdata[7:4]);
                $finish;
            end
        end
    endtask

    initial begin
        rst_n = 1'b0;
        repeat (2) @(negedge fclk);
        rst_n = 1'b1;
        $display("loop_ctrl: reset released at %.3f ns", $realtime);
        wait_state(4'd1, "WAIT");    // seen on the negedge after the edge that entered WAIT (WAIT's tmr at 0)
        fork
            begin                    // WAIT's edges 1 to WAKE_EDGES - 1 on the bench clock
                repeat (WAKE_EDGES - 1) @(posedge fclk);
                @(negedge fclk);
                while (refclk) @(negedge fclk);
                if (reg_rdata[7:4] != 4'd1) begin
                    $display("Error: loop_ctrl: state %0d at the hand-over, not WAIT", reg_rdata[7:4]);
                    $finish;
                end
                hand = 1'b1;
                $display("loop_ctrl: logic clock handed to refclk at %.3f ns, in WAIT", $realtime);
            end
            begin                    // the start codes of N, then CTRL: N and the preset-at-wake bit
                write(3'(3 + 2 * N_SEL), 8'(BAND));
                write(3'(2 + 2 * N_SEL), 8'(CODE));
                write(3'd0, 8'h08 | 8'(N_SEL));
            end
        join
        @(posedge refclk);
        #0.001;
        if (reg_rdata[7:4] != 4'd4) begin
            $display("Error: loop_ctrl: refclk's first edge did not enter PRESET (state %0d)", reg_rdata[7:4]);
            $finish;
        end
        $display("loop_ctrl: PRESET at %.3f ns (band %0d, code %0d, N select %0d)", $realtime, band, code, nsel);
    end

    // no refclk edge may come before the hand-over: the PRESET count would then not be the RTL's own
    always @(posedge refclk)
        if (!hand) $display("Error: loop_ctrl: a refclk rising edge at %.3f ns, before the hand-over", $realtime);
endmodule
