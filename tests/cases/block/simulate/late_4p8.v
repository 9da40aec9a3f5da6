//======================================================================
// late_4p8.v    Test block whose product bit 7 settles 4.8 ns late
//======================================================================

// Deliberately late output, not a design: the register of the
// product's bit 7 takes 4.8 ns, and the bench samples 0.25 ns before
// the next rising edge, 4.75 ns after the one that loads it.

`timescale 1ns/1ps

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

    reg  [7:0] a;
    reg  [7:0] b;
    reg        ci;
    reg  [3:0] x;
    reg  [3:0] y;

    always @(posedge clk) begin
        a  <= adder_a;
        b  <= adder_b;
        ci <= adder_ci;
        x  <= multiplier_a;
        y  <= multiplier_b;
    end

    always @(posedge clk) begin
        adder_sum               <= a + b + ci;
        multiplier_product[6:0] <= x * y;
        multiplier_product[7]   <= #4.8 x * y >= 8'd128;
    end

endmodule
