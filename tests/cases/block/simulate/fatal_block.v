//======================================================================
// fatal_block.v    Test block that stops the simulator with $fatal
//======================================================================

// Deliberate test bug: vvp ends with a non-zero status at 1 ns, before
// the bench prints its summary.

module scaddle_block (
    input  wire       clk,
    input  wire [7:0] adder_a,
    input  wire [7:0] adder_b,
    input  wire       adder_ci,
    output reg  [8:0] adder_sum,
    input  wire [3:0] multiplier_a,
    input  wire [3:0] multiplier_b,
    output reg  [7:0] multiplier_product
);

    initial #1 $fatal(1, "fatal_block: deliberate stop");

endmodule
