//======================================================================
// behavioural.v    Test block with the arithmetic left to synthesis
//======================================================================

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
        adder_sum          <= a + b + ci;
        multiplier_product <= x * y;
    end

endmodule
