// reset_test: every output bit of mdll_ctrl is known (0 or 1, neither x nor z) after reset, in Icarus.
// Inputs are driven to known levels from time 0; rst_n falls from x to 0 at 0.5 ns with no clock (power-up: the asynchronous
// resets alone must settle every output), then clk_ref (100 MHz) and div_clk (about 133 MHz) run, reset is released
// after 20 cycles and the part runs on for 2000 cycles (into calibration). reg_rdata is read at every address.
// Checked: 1 ns after rst_n falls with no clock, on every clk_ref edge while in reset, and on every clk_ref edge after
// release. Prints one line per output bit ever found unknown, then `reset_test: N output bits unknown after reset`
// and `reset_test: done`.
`timescale 1ns/1ps
module reset_test;
    logic       clk_ref = 1'b0, rst_n, sleep = 1'b0, div_clk = 1'b0, pd_wide = 1'b0, reg_we = 1'b0;
    logic [2:0] reg_addr = 3'd0;
    logic [7:0] reg_wdata = 8'd0;
    wire  [7:0] reg_rdata;
    wire  [1:0] nsel;
    wire  [2:0] band;
    wire  [6:0] code;
    wire        en, inj_en, start_n, loop_en, hold_mid, lock, lol, cal_done, cal_fail;

    mdll_ctrl dut (.*);

    // every output bit, in one vector, and their names
    localparam int NB = 8 + 2 + 3 + 7 + 9;
    wire [NB-1:0] outs = {reg_rdata, nsel, band, code, en, inj_en, start_n, loop_en, hold_mid, lock, lol, cal_done,
                          cal_fail};
    function automatic string bit_name(int i);
        if (i >= 21) return $sformatf("reg_rdata[%0d]", i - 21);
        if (i >= 19) return $sformatf("nsel[%0d]", i - 19);
        if (i >= 16) return $sformatf("band[%0d]", i - 16);
        if (i >= 9)  return $sformatf("code[%0d]", i - 9);
        case (i)
            8: return "en"; 7: return "inj_en"; 6: return "start_n"; 5: return "loop_en"; 4: return "hold_mid";
            3: return "lock"; 2: return "lol"; 1: return "cal_done"; default: return "cal_fail";
        endcase
    endfunction

    logic [NB-1:0] bad = '0;
    int checks = 0;
    task automatic check(string when);
        checks++;
        for (int i = 0; i < NB; i++)
            if ($isunknown(outs[i]) && !bad[i]) begin
                bad[i] = 1'b1;
                $display("reset_test: %s unknown (%b) %s, address %0d, t = %0t", bit_name(i), outs[i], when,
                         reg_addr, $time);
            end
    endtask

    task automatic check_all_addresses(string when);
        for (int a = 0; a < 8; a++) begin
            reg_addr = 3'(a);
            #0.1;
            check(when);
        end
        reg_addr = 3'd0;
    endtask

    logic started = 1'b0;
    always #5 if (started) clk_ref = !clk_ref;
    always #3.75 if (started) div_clk = !div_clk;

    initial begin
        #0.5 rst_n = 1'b0;                 // from x at power-up: the asynchronous resets see their edge
        #0.5;
        check_all_addresses("in reset, no clock yet");
        started = 1'b1;
        repeat (20) begin
            @(negedge clk_ref);
            check_all_addresses("in reset, clocked");
        end
        rst_n = 1'b1;
        repeat (2000) begin
            @(negedge clk_ref);
            check("after reset");
            if ($time % 97 < 10) check_all_addresses("after reset");
        end
        $display("reset_test: %0d checks", checks);
        $display("reset_test: %0d output bits unknown after reset", $countones(bad));
        $display("reset_test: done");
        $finish;
    end
endmodule
