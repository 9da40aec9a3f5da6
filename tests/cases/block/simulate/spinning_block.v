//======================================================================
// spinning_block.v    Test block whose simulation never advances
//======================================================================

// Deliberate test bug: from 1 ns a register inverts itself in zero
// time, so simulated time stops there and only the time limit ends
// the run.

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

    reg spin;

    initial #1 spin = 1'b0;

    always @(spin)
        spin <= ~spin;

endmodule
