//======================================================================
// wrong_arithmetic.v    Adder and multiplier with two deliberate test bugs
//======================================================================

// Deliberate test bugs, not a design: the product's bit 7 is inverted
// for multiplier_a 13 and multiplier_b 11, and adder_sum bit 0 is X
// for adder_a 200, adder_b 100 and adder_ci 1.

module adder8 (
    input  wire [7:0] a,
    input  wire [7:0] b,
    input  wire       ci,
    output wire [8:0] sum
);
    wire [8:0] right = a + b + ci;

    assign sum = (a == 8'd200 && b == 8'd100 && ci) ? {right[8:1], 1'bx} : right;
endmodule

module multiplier4x4 (
    input  wire [3:0] x,
    input  wire [3:0] y,
    output wire [7:0] product
);
    wire [7:0] right = x * y;

    assign product = (x == 4'd13 && y == 4'd11) ? right ^ 8'h80 : right;
endmodule
