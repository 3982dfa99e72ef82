// mdll_sync: two-flop synchroniser of one level into the clock `clk` (an explicit crossing, nothing else in it).
// Reset (asynchronous, active low) puts RESET_VAL in both flops.
`timescale 1ns/1ps
module mdll_sync #(parameter bit RESET_VAL = 1'b0) (
    input  logic clk,
    input  logic rst_n,
    input  logic d,      // asynchronous to clk
    output logic q
);
    logic meta;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {q, meta} <= {RESET_VAL, RESET_VAL};
        else        {q, meta} <= {meta, d};
endmodule
