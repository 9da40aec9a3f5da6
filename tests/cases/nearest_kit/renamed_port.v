//======================================================================
// renamed_port.v    Majority module whose output is not named as the cell's
//======================================================================

module maj3 (
    input  wire A,
    input  wire B,
    input  wire C,
    output wire Y
);
    assign Y = (A & B) | (A & C) | (B & C);
endmodule
