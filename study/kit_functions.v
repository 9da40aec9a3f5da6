//======================================================================
// kit_functions.v    Arithmetic functions mapped onto the kit's cells
//======================================================================

module maj3 (
    input  wire A,
    input  wire B,
    input  wire C,
    output wire X
);
    assign X = (A & B) | (A & C) | (B & C);
endmodule

module maji3 (
    input  wire A,
    input  wire B,
    input  wire C,
    output wire Y
);
    assign Y = ~((A & B) | (A & C) | (B & C));
endmodule

module xor3 (
    input  wire A,
    input  wire B,
    input  wire C,
    output wire X
);
    assign X = A ^ B ^ C;
endmodule

module half_adder (
    input  wire A,
    input  wire B,
    output wire S,
    output wire CO
);
    assign S  = A ^ B;
    assign CO = A & B;
endmodule

module full_adder (
    input  wire A,
    input  wire B,
    input  wire CI,
    output wire S,
    output wire CO
);
    assign {CO, S} = A + B + CI;
endmodule
