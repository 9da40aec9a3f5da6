//======================================================================
// kit_equivalents.v    Kit-only modules of the Scaddle cell functions
//======================================================================

// Each module carries a Scaddle cell's name and ports, so that the same
// structural netlist maps onto the kit's cells alone.

module scaddle_xor2_2 (
    input  wire A,
    input  wire B,
    output wire X
);
    assign X = A ^ B;
endmodule

module scaddle_ha_1 (
    input  wire A,
    input  wire B,
    output wire S,
    output wire CO
);
    assign S  = A ^ B;
    assign CO = A & B;
endmodule

module scaddle_maj3_1 (
    input  wire A,
    input  wire B,
    input  wire C,
    output wire X
);
    assign X = (A & B) | (A & C) | (B & C);
endmodule

module scaddle_fa_1 (
    input  wire A,
    input  wire B,
    input  wire C,
    output wire S,
    output wire CO
);
    assign S  = A ^ B ^ C;
    assign CO = (A & B) | (A & C) | (B & C);
endmodule

module scaddle_maji3_1 (
    input  wire A,
    input  wire B,
    input  wire C,
    output wire Y
);
    assign Y = !((A & B) | (A & C) | (B & C));
endmodule

module scaddle_xor3_1 (
    input  wire A,
    input  wire B,
    input  wire C,
    output wire X
);
    assign X = A ^ B ^ C;
endmodule
