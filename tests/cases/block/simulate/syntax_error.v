//======================================================================
// syntax_error.v    Adder that Icarus cannot compile
//======================================================================

// Deliberate test bug: the port list is not closed.

module adder8 (
    input  wire [7:0] a,
    input  wire [7:0] b

    assign sum = a + b;
endmodule
