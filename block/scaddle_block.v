//======================================================================
// scaddle_block.v    Registered top of the test block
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

    //------------------------------------------------------------------
    // Input registers
    //------------------------------------------------------------------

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

    //------------------------------------------------------------------
    // Arithmetic
    //------------------------------------------------------------------

    wire [8:0] sum;
    wire [7:0] product;

    adder8 adder (
        .a   (a),
        .b   (b),
        .ci  (ci),
        .sum (sum)
    );

    multiplier4x4 multiplier (
        .x       (x),
        .y       (y),
        .product (product)
    );

    //------------------------------------------------------------------
    // Output registers
    //------------------------------------------------------------------

    always @(posedge clk) begin
        adder_sum          <= sum;
        multiplier_product <= product;
    end

endmodule
