//======================================================================
// scaddle_map.v    Yosys adder map onto the Scaddle cells
//======================================================================

// Each adder bit becomes the smallest Scaddle cell its inputs need.
// A bit with one constant 0 input is a half adder, and a bit with two
// is a wire and a 0 carry. A constant 1 stays a cell input.

// Only the carry-save $fa cells are mapped unless SCADDLE_RIPPLE is
// defined (techmap -D SCADDLE_RIPPLE). Each adding $alu then becomes an
// alternating chain of scaddle_maji3_1 and scaddle_xor3_1, faster than
// a ripple of scaddle_fa_1.

//----------------------------------------------------------------------
// One bit
//----------------------------------------------------------------------

// Techmap reads the constant inputs of a cell once per pass over the
// module, so a 0 carry that one bit hands to the next is seen a pass
// later. A bit with fewer than two constant 0 inputs therefore waits
// up to PASSES passes before it picks its cell. A longer run of 0
// carries leaves constant inputs on cells, which costs area only.
module \$__scaddle_add_bit (A, B, C, S, CO);
    input  A;
    input  B;
    input  C;
    output S;
    output CO;

    parameter PASSES = 32;

    parameter _TECHMAP_CONSTMSK_A_ = 1'b0;
    parameter _TECHMAP_CONSTVAL_A_ = 1'bx;
    parameter _TECHMAP_CONSTMSK_B_ = 1'b0;
    parameter _TECHMAP_CONSTVAL_B_ = 1'bx;
    parameter _TECHMAP_CONSTMSK_C_ = 1'b0;
    parameter _TECHMAP_CONSTVAL_C_ = 1'bx;

    localparam         A_ZERO = _TECHMAP_CONSTMSK_A_ && _TECHMAP_CONSTVAL_A_ === 1'b0;
    localparam         B_ZERO = _TECHMAP_CONSTMSK_B_ && _TECHMAP_CONSTVAL_B_ === 1'b0;
    localparam         C_ZERO = _TECHMAP_CONSTMSK_C_ && _TECHMAP_CONSTVAL_C_ === 1'b0;
    localparam integer ZEROS  = A_ZERO + B_ZERO + C_ZERO;

    generate
        if (ZEROS < 2 && PASSES > 0) begin : wait_pass
            \$__scaddle_add_bit #(.PASSES(PASSES - 1)) _TECHMAP_REPLACE_ (
                .A(A), .B(B), .C(C), .S(S), .CO(CO)
            );
        end else if (ZEROS == 0) begin : full
            scaddle_fa_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .C(C), .S(S), .CO(CO));
        end else if (ZEROS == 1) begin : half
            wire first  = A_ZERO ? B : A;
            wire second = C_ZERO ? B : C;
            scaddle_ha_1 _TECHMAP_REPLACE_ (.A(first), .B(second), .S(S), .CO(CO));
        end else if (ZEROS == 2) begin : pass
            assign S  = !A_ZERO ? A : !B_ZERO ? B : C;
            assign CO = 1'b0;
        end else begin : zero
            assign S  = 1'b0;
            assign CO = 1'b0;
        end
    endgenerate
endmodule

//----------------------------------------------------------------------
// Vector full adder
//----------------------------------------------------------------------

// Yosys's $fa gives the carry on X and the sum on Y
(* techmap_celltype = "$fa" *)
module _scaddle_fa (A, B, C, X, Y);
    parameter WIDTH = 1;

    (* force_downto *)
    input  [WIDTH-1:0] A, B, C;
    (* force_downto *)
    output [WIDTH-1:0] X, Y;

    genvar i;
    generate
        for (i = 0; i < WIDTH; i = i + 1) begin : slice
            \$__scaddle_add_bit adder (.A(A[i]), .B(B[i]), .C(C[i]), .S(Y[i]), .CO(X[i]));
        end
    endgenerate
endmodule

//----------------------------------------------------------------------
// One bit of the chain, ripple form only
//----------------------------------------------------------------------

`ifdef SCADDLE_RIPPLE

// The majority is self-dual, maj(!a, !b, !c) = !maj(a, b, c). An even
// bit takes the true carry and gives it inverted, and an odd bit takes
// the inverted carry and gives it true, so the carry path holds no
// inverter. An odd bit inverts its operands and its sum, and ABC maps
// those inverters.
//
// A bit with constant 0 inputs waits and picks its cell as
// \$__scaddle_add_bit does, and its half adder takes and gives the true
// carry through inverters where the bit's polarity needs them. A
// constant carry is written in the polarity that the next bit takes, so
// that the next bit sees it as a constant.
module \$__scaddle_chain_bit (A, B, C, S, CO);
    input  A;
    input  B;
    input  C;
    output S;
    output CO;

    parameter ODD    = 0;
    parameter PASSES = 32;

    parameter _TECHMAP_CONSTMSK_A_ = 1'b0;
    parameter _TECHMAP_CONSTVAL_A_ = 1'bx;
    parameter _TECHMAP_CONSTMSK_B_ = 1'b0;
    parameter _TECHMAP_CONSTVAL_B_ = 1'bx;
    parameter _TECHMAP_CONSTMSK_C_ = 1'b0;
    parameter _TECHMAP_CONSTVAL_C_ = 1'bx;

    // Carry in and carry out of a bit whose true carries are 0
    localparam         NO_CARRY_IN  = ODD ? 1'b1 : 1'b0;
    localparam         NO_CARRY_OUT = ODD ? 1'b0 : 1'b1;

    localparam         A_ZERO = _TECHMAP_CONSTMSK_A_ && _TECHMAP_CONSTVAL_A_ === 1'b0;
    localparam         B_ZERO = _TECHMAP_CONSTMSK_B_ && _TECHMAP_CONSTVAL_B_ === 1'b0;
    localparam         C_ZERO = _TECHMAP_CONSTMSK_C_ && _TECHMAP_CONSTVAL_C_ === NO_CARRY_IN;
    localparam integer ZEROS  = A_ZERO + B_ZERO + C_ZERO;

    generate
        if (ZEROS < 2 && PASSES > 0) begin : wait_pass
            \$__scaddle_chain_bit #(.ODD(ODD), .PASSES(PASSES - 1)) _TECHMAP_REPLACE_ (
                .A(A), .B(B), .C(C), .S(S), .CO(CO)
            );
        end else if (ZEROS == 0 && !ODD) begin : even
            scaddle_maji3_1 carry (.A(A), .B(B), .C(C), .Y(CO));
            scaddle_xor3_1  sum   (.A(A), .B(B), .C(C), .X(S));
        end else if (ZEROS == 0) begin : odd
            wire sum_inverted;
            scaddle_maji3_1 carry (.A(~A), .B(~B), .C(C), .Y(CO));
            scaddle_xor3_1  sum   (.A(~A), .B(~B), .C(C), .X(sum_inverted));
            assign S = ~sum_inverted;
        end else if (ZEROS == 1 && !ODD) begin : even_half
            wire first  = A_ZERO ? B : A;
            wire second = C_ZERO ? B : C;
            wire carry;
            scaddle_ha_1 _TECHMAP_REPLACE_ (.A(first), .B(second), .S(S), .CO(carry));
            assign CO = ~carry;
        end else if (ZEROS == 1) begin : odd_half
            wire first  = A_ZERO ? B : A;
            wire second = C_ZERO ? B : ~C;
            scaddle_ha_1 _TECHMAP_REPLACE_ (.A(first), .B(second), .S(S), .CO(CO));
        end else if (ZEROS == 2 && !ODD) begin : even_pass
            assign S  = !A_ZERO ? A : !B_ZERO ? B : C;
            assign CO = NO_CARRY_OUT;
        end else if (ZEROS == 2) begin : odd_pass
            assign S  = !A_ZERO ? A : !B_ZERO ? B : ~C;
            assign CO = NO_CARRY_OUT;
        end else begin : zero
            assign S  = 1'b0;
            assign CO = NO_CARRY_OUT;
        end
    endgenerate
endmodule

//----------------------------------------------------------------------
// Adding ALU, ripple form only
//----------------------------------------------------------------------

// An ALU whose BI is not a constant 0 subtracts or compares, and is
// left to Yosys's own map. The carry into an odd bit is inverted.
(* techmap_celltype = "$alu" *)
module _scaddle_alu (A, B, CI, BI, X, Y, CO);
    parameter A_SIGNED = 0;
    parameter B_SIGNED = 0;
    parameter A_WIDTH  = 1;
    parameter B_WIDTH  = 1;
    parameter Y_WIDTH  = 1;

    parameter _TECHMAP_CONSTMSK_BI_ = 1'b0;
    parameter _TECHMAP_CONSTVAL_BI_ = 1'bx;

    (* force_downto *)
    input  [A_WIDTH-1:0] A;
    (* force_downto *)
    input  [B_WIDTH-1:0] B;
    input                CI;
    input                BI;
    (* force_downto *)
    output [Y_WIDTH-1:0] X, Y, CO;

    wire _TECHMAP_FAIL_ = !(_TECHMAP_CONSTMSK_BI_ && _TECHMAP_CONSTVAL_BI_ === 1'b0);

    (* force_downto *)
    wire [Y_WIDTH-1:0] AA, BB;
    (* force_downto *)
    wire [Y_WIDTH:0]   carry;

    assign carry[0] = CI;
    assign X        = AA ^ BB;

    genvar i;
    generate
        for (i = 0; i < Y_WIDTH; i = i + 1) begin : slice

            // Operands extended by their signedness
            if (i < A_WIDTH) begin : a_bit
                assign AA[i] = A[i];
            end else if (A_SIGNED) begin : a_sign
                assign AA[i] = A[A_WIDTH-1];
            end else begin : a_zero
                assign AA[i] = 1'b0;
            end

            if (i < B_WIDTH) begin : b_bit
                assign BB[i] = B[i];
            end else if (B_SIGNED) begin : b_sign
                assign BB[i] = B[B_WIDTH-1];
            end else begin : b_zero
                assign BB[i] = 1'b0;
            end

            \$__scaddle_chain_bit #(.ODD(i % 2)) adder (
                .A(AA[i]), .B(BB[i]), .C(carry[i]), .S(Y[i]), .CO(carry[i+1])
            );

            if (i % 2) begin : true_carry
                assign CO[i] = carry[i+1];
            end else begin : inverted_carry
                assign CO[i] = ~carry[i+1];
            end
        end
    endgenerate
endmodule
`endif
