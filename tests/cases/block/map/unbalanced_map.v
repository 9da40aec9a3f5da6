//======================================================================
// unbalanced_map.v    Map case whose ripple section has no `endif
//======================================================================

(* techmap_celltype = "$fa" *)
module _fa_case (A, B, C, X, Y);
    input  A, B, C;
    output X, Y;

    scaddle_fa_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .C(C), .S(Y), .CO(X));
endmodule

`ifdef SCADDLE_RIPPLE

// One bit, with scaddle_ha_1 named only in this comment
(* techmap_celltype = "$alu" *)
module _alu_case (A, B, CI, BI, X, Y, CO);
    input  A, B, CI, BI;
    output X, Y, CO;

    wire carry_inverted;

    scaddle_maji3_1 carry (.A(A), .B(B), .C(CI), .Y(carry_inverted));
    scaddle_xor3_1  sum   (.A(A), .B(B), .C(CI), .X(Y));
    assign CO = ~carry_inverted;
    assign X  = A ^ B;
endmodule
