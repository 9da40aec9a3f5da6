//======================================================================
// scaddle.v    Generated cell models, not to be edited
// Written by char/verilog.tcl from scaddle_typ_1p20V_27C.lib
//======================================================================

`timescale 1ns/1ps

// Delays of library scaddle_typ_1p20V_27C are its cell_rise and
// cell_fall at index_1 point 0, an input slew of 0.0186 ns, and
// index_2 point 1, a load of 0.0234 pF.

module scaddle_xor2_2 (X, A, B);
    output X;
    input  A;
    input  B;

    assign X = A ^ B;

    specify
        if ((B == 1'b0)) (A => X) = (0.119086, 0.138232);
        if ((B == 1'b1)) (A => X) = (0.151855, 0.14253);
        if ((A == 1'b0)) (B => X) = (0.127308, 0.1434);
        if ((A == 1'b1)) (B => X) = (0.15355, 0.146164);
    endspecify
endmodule

module scaddle_ha_1 (S, CO, A, B);
    output S;
    output CO;
    input  A;
    input  B;

    assign S = A ^ B;
    assign CO = A & B;

    specify
        if ((B == 1'b0)) (A => S) = (0.133578, 0.141261);
        if ((B == 1'b1)) (A => S) = (0.182795, 0.175948);
        if ((A == 1'b0)) (B => S) = (0.142037, 0.146637);
        if ((A == 1'b1)) (B => S) = (0.181766, 0.178868);
        (A => CO) = (0.151666, 0.117305);
        (B => CO) = (0.154445, 0.120726);
    endspecify
endmodule

module scaddle_maj3_1 (X, A, B, C);
    output X;
    input  A;
    input  B;
    input  C;

    assign X = (A & B) | (A & C) | (B & C);

    specify
        if (((B == 1'b0) && (C == 1'b1))) (A => X) = (0.158196, 0.17001);
        if (((B == 1'b1) && (C == 1'b0))) (A => X) = (0.158154, 0.167921);
        if (((A == 1'b0) && (C == 1'b1))) (B => X) = (0.155811, 0.170295);
        if (((A == 1'b1) && (C == 1'b0))) (B => X) = (0.157819, 0.163563);
        if (((A == 1'b0) && (B == 1'b1))) (C => X) = (0.149807, 0.161555);
        if (((A == 1'b1) && (B == 1'b0))) (C => X) = (0.151109, 0.161258);
    endspecify
endmodule

module scaddle_fa_1 (S, CO, A, B, C);
    output S;
    output CO;
    input  A;
    input  B;
    input  C;

    assign S = A ^ B ^ C;
    assign CO = (A & B) | (A & C) | (B & C);

    specify
        if (((B == 1'b0) && (C == 1'b0))) (A => S) = (0.156991, 0.22188);
        if (((B == 1'b0) && (C == 1'b1))) (A => S) = (0.27926, 0.277139);
        if (((B == 1'b1) && (C == 1'b0))) (A => S) = (0.272497, 0.283235);
        if (((B == 1'b1) && (C == 1'b1))) (A => S) = (0.19096, 0.1832);
        if (((A == 1'b0) && (C == 1'b0))) (B => S) = (0.162962, 0.230847);
        if (((A == 1'b0) && (C == 1'b1))) (B => S) = (0.282338, 0.271429);
        if (((A == 1'b1) && (C == 1'b0))) (B => S) = (0.261081, 0.279938);
        if (((A == 1'b1) && (C == 1'b1))) (B => S) = (0.195558, 0.190033);
        if (((A == 1'b0) && (B == 1'b0))) (C => S) = (0.166129, 0.228192);
        if (((A == 1'b0) && (B == 1'b1))) (C => S) = (0.272391, 0.273248);
        if (((A == 1'b1) && (B == 1'b0))) (C => S) = (0.267459, 0.272785);
        if (((A == 1'b1) && (B == 1'b1))) (C => S) = (0.197108, 0.196515);
        if (((B == 1'b0) && (C == 1'b1))) (A => CO) = (0.189723, 0.21376);
        if (((B == 1'b1) && (C == 1'b0))) (A => CO) = (0.186425, 0.208697);
        if (((A == 1'b0) && (C == 1'b1))) (B => CO) = (0.185778, 0.213178);
        if (((A == 1'b1) && (C == 1'b0))) (B => CO) = (0.183514, 0.200581);
        if (((A == 1'b0) && (B == 1'b1))) (C => CO) = (0.183561, 0.206611);
        if (((A == 1'b1) && (B == 1'b0))) (C => CO) = (0.185213, 0.205729);
    endspecify
endmodule

module scaddle_maji3_1 (Y, A, B, C);
    output Y;
    input  A;
    input  B;
    input  C;

    assign Y = ~((A & B) | (A & C) | (B & C));

    specify
        if (((B == 1'b0) && (C == 1'b1))) (A => Y) = (0.128218, 0.099702);
        if (((B == 1'b1) && (C == 1'b0))) (A => Y) = (0.126486, 0.099966);
        if (((A == 1'b0) && (C == 1'b1))) (B => Y) = (0.13326, 0.098139);
        if (((A == 1'b1) && (C == 1'b0))) (B => Y) = (0.12131, 0.101998);
        if (((A == 1'b0) && (B == 1'b1))) (C => Y) = (0.119993, 0.088583);
        if (((A == 1'b1) && (B == 1'b0))) (C => Y) = (0.114631, 0.092985);
    endspecify
endmodule

module scaddle_xor3_1 (X, A, B, C);
    output X;
    input  A;
    input  B;
    input  C;

    assign X = A ^ B ^ C;

    specify
        if (((B == 1'b0) && (C == 1'b0))) (A => X) = (0.262627, 0.248792);
        if (((B == 1'b0) && (C == 1'b1))) (A => X) = (0.236671, 0.244628);
        if (((B == 1'b1) && (C == 1'b0))) (A => X) = (0.293152, 0.250781);
        if (((B == 1'b1) && (C == 1'b1))) (A => X) = (0.244294, 0.274932);
        if (((A == 1'b0) && (C == 1'b0))) (B => X) = (0.271111, 0.254911);
        if (((A == 1'b0) && (C == 1'b1))) (B => X) = (0.242753, 0.253343);
        if (((A == 1'b1) && (C == 1'b0))) (B => X) = (0.29531, 0.254376);
        if (((A == 1'b1) && (C == 1'b1))) (B => X) = (0.247862, 0.276496);
        if (((A == 1'b0) && (B == 1'b0))) (C => X) = (0.142921, 0.171418);
        if (((A == 1'b0) && (B == 1'b1))) (C => X) = (0.188965, 0.142812);
        if (((A == 1'b1) && (B == 1'b0))) (C => X) = (0.189004, 0.142813);
        if (((A == 1'b1) && (B == 1'b1))) (C => X) = (0.143201, 0.170913);
    endspecify
endmodule
