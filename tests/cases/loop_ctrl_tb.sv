// loop_ctrl_tb: the loop bench's wrapper (tb/loop_ctrl.sv) alone in Icarus with an ideal refclk, whose rising edges
// start at 10 ns as the loop bench's reference does (benches/run.py, REF_FIRST_S): prints each change of the wrapper's
// output vector as `out TIME_NS BITS` (tests/test_run.py reads them: the logic's PRESET on refclk's edges).
`timescale 1ns/1ps
module loop_ctrl_tb;
    logic refclk = 1'b0;
    logic [0:16] o;
    loop_ctrl #(.N_SEL(2), .BAND(5), .CODE(60)) w (.d_in({refclk, 1'b0, 1'b0}), .d_out(o));
    initial begin
        #10;
        forever begin
            refclk = 1'b1; #5;
            refclk = 1'b0; #5;
        end
    end
    always @(o) $display("out %.3f %b", $realtime, o);
    initial #100 $finish;
endmodule
