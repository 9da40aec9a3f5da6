//======================================================================
// fatal_arithmetic.v    Adder that stops the simulator with $fatal
//======================================================================

// Deliberate test bug: vvp ends with a non-zero status at 1 ns, before
// the bench prints its summary.

`timescale 1ns/1ps

module adder8 (
    input  wire [7:0] a,
    input  wire [7:0] b,
    input  wire       ci,
    output wire [8:0] sum
);
    assign sum = a + b + ci;

    initial #1 $fatal(1, "fatal_arithmetic: deliberate stop");
endmodule

module multiplier4x4 (
    input  wire [3:0] x,
    input  wire [3:0] y,
    output wire [7:0] product
);
    assign product = x * y;
endmodule
