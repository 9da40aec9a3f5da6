//======================================================================
// no_cell_map.v    Map case that names scaddle_fa_1 in comments only
//======================================================================

/*
scaddle_fa_1 adder (.A(A), .B(B), .C(C), .S(Y), .CO(X));
 */
(* techmap_celltype = "$fa" *)
module _fa_case (A, B, C, X, Y);
    input  A, B, C;
    output X, Y;

    // scaddle_fa_1 adder (.A(A), .B(B), .C(C), .S(Y), .CO(X));
    assign Y = A ^ B ^ C;
    assign X = (A & B) | (C & (A ^ B));
endmodule
