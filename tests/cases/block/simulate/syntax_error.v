//======================================================================
// syntax_error.v    Test block that Icarus cannot compile
//======================================================================

// Deliberate test bug: the port list is not closed.

module scaddle_block (
    input  wire       clk,
    input  wire [7:0] adder_a

    always @(posedge clk)
endmodule
