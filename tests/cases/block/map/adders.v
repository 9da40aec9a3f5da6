//======================================================================
// adders.v    Adder and multiplier cases of the adder map proof
//======================================================================

module add_carry (
    input  wire [7:0] a,
    input  wire [7:0] b,
    input  wire       ci,
    output wire [8:0] y
);
    assign y = a + b + ci;
endmodule

module add_constant (
    input  wire [7:0] a,
    output wire [8:0] y
);
    assign y = a + 8'd5;
endmodule

module add_signed (
    input  wire signed [3:0] a,
    input  wire signed [5:0] b,
    output wire signed [7:0] y
);
    assign y = a + b;
endmodule

module add_truncated (
    input  wire [7:0] a,
    input  wire [7:0] b,
    output wire [3:0] y
);
    assign y = a + b;
endmodule

module multiply (
    input  wire [3:0] x,
    input  wire [3:0] y,
    output wire [7:0] p
);
    assign p = x * y;
endmodule

module multiply_signed (
    input  wire signed [3:0] x,
    input  wire signed [3:0] y,
    output wire signed [7:0] p
);
    assign p = x * y;
endmodule

module multiply_add (
    input  wire [3:0] x,
    input  wire [3:0] y,
    input  wire [7:0] z,
    output wire [8:0] p
);
    assign p = x * y + z;
endmodule

module subtract (
    input  wire [7:0] a,
    input  wire [7:0] b,
    output wire [7:0] y
);
    assign y = a - b;
endmodule

module compare (
    input  wire [7:0] a,
    input  wire [7:0] b,
    output wire       y
);
    assign y = a < b;
endmodule
