//======================================================================
// behavioural.v    Adder and multiplier of the test block left to synthesis
//======================================================================

module adder8 (
    input  wire [7:0] a,
    input  wire [7:0] b,
    input  wire       ci,
    output wire [8:0] sum
);
    assign sum = a + b + ci;
endmodule

module multiplier4x4 (
    input  wire [3:0] x,
    input  wire [3:0] y,
    output wire [7:0] product
);
    assign product = x * y;
endmodule
