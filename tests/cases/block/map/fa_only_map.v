//======================================================================
// fa_only_map.v    Map case with one full adder cell
//======================================================================

/* Carry on X, as in https://yosyshq.net */
(* techmap_celltype = "$fa" *)
module _fa_case (A, B, C, X, Y);
    input  A, B, C;
    output X, Y;

    // Old form /* without the parameter list
    scaddle_fa_1 #() _TECHMAP_REPLACE_ (.A(A), .B(B), .C(C), .S(Y), .CO(X));
    /* Sum on Y */
endmodule
