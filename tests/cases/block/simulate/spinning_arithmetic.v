//======================================================================
// spinning_arithmetic.v    Adder whose simulation never advances
//======================================================================

// Deliberate test bug: from 1 ns a register inverts itself in zero
// time, so simulated time stops there and only the time limit ends
// the run.

`timescale 1ns/1ps

module adder8 (
    input  wire [7:0] a,
    input  wire [7:0] b,
    input  wire       ci,
    output wire [8:0] sum
);
    reg spin;

    assign sum = a + b + ci;

    initial #1 spin = 1'b0;

    always @(spin)
        spin <= ~spin;
endmodule

module multiplier4x4 (
    input  wire [3:0] x,
    input  wire [3:0] y,
    output wire [7:0] product
);
    assign product = x * y;
endmodule
