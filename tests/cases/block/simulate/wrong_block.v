//======================================================================
// wrong_block.v    Test block with two deliberate test bugs
//======================================================================

// Deliberate test bugs, not a design: the product's bit 7 is inverted
// for multiplier_a 13 and multiplier_b 11, and adder_sum bit 0 is X
// for adder_a 200, adder_b 100 and adder_ci 1.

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

    wire [8:0] sum     = a + b + ci;
    wire [7:0] product = x * y;

    always @(posedge clk) begin
        adder_sum          <= (a == 8'd200 && b == 8'd100 && ci) ? {sum[8:1], 1'bx} : sum;
        multiplier_product <= (x == 4'd13 && y == 4'd11) ? product ^ 8'h80 : product;
    end

endmodule
