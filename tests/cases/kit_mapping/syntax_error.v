//======================================================================
// syntax_error.v    Majority module missing a port comma
//======================================================================

module maj3 (
    input  wire A,
    input  wire B
    input  wire C,
    output wire X
);
    assign X = (A & B) | (A & C) | (B & C);
endmodule
