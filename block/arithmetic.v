//======================================================================
// arithmetic.v    Adder and multiplier of the test block on Scaddle cells
//======================================================================

//----------------------------------------------------------------------
// Eight-bit ripple adder
//----------------------------------------------------------------------

// The lower four bits are an alternating-polarity chain of inverting
// majority cells, which needs no inverter on the carry path because
// maj(!a, !b, !c) = !maj(a, b, c). An even bit takes true operands and
// the true carry and returns the inverted carry, and an odd bit takes
// inverted operands and the inverted carry and returns the true carry.
// The sum of an odd bit comes from inverted operands, so it is inverted
// once more. The upper four bits are full adders.

module adder8 (
    input  wire [7:0] a,
    input  wire [7:0] b,
    input  wire       ci,
    output wire [8:0] sum
);

    wire [8:0] carry;

    assign carry[0] = ci;
    assign sum[8]   = carry[8];

    genvar bit_index;
    generate
        for (bit_index = 0; bit_index < 4; bit_index = bit_index + 2) begin : chain

            wire carry_bar;
            wire a_bar = ~a[bit_index + 1];
            wire b_bar = ~b[bit_index + 1];
            wire sum_bar;

            // Even bit
            scaddle_maji3_1 carry_even (
                .A (a[bit_index]),
                .B (b[bit_index]),
                .C (carry[bit_index]),
                .Y (carry_bar)
            );
            scaddle_xor3_1 sum_even (
                .A (a[bit_index]),
                .B (b[bit_index]),
                .C (carry[bit_index]),
                .X (sum[bit_index])
            );

            // Odd bit
            scaddle_maji3_1 carry_odd (
                .A (a_bar),
                .B (b_bar),
                .C (carry_bar),
                .Y (carry[bit_index + 2])
            );
            scaddle_xor3_1 sum_odd (
                .A (a_bar),
                .B (b_bar),
                .C (carry_bar),
                .X (sum_bar)
            );
            assign sum[bit_index + 1] = ~sum_bar;
        end

        for (bit_index = 4; bit_index < 8; bit_index = bit_index + 1) begin : stage
            scaddle_fa_1 adder (
                .A  (a[bit_index]),
                .B  (b[bit_index]),
                .C  (carry[bit_index]),
                .S  (sum[bit_index]),
                .CO (carry[bit_index + 1])
            );
        end
    endgenerate

endmodule

//----------------------------------------------------------------------
// Unsigned 4 by 4 multiplier with a Dadda tree
//----------------------------------------------------------------------

// Columns of partial products x[j] & y[i] hold 1, 2, 3, 4, 3, 2 and 1
// bits. Half adders in columns 3 and 4 bring every column to three,
// full adders in columns 2 to 5 bring them to two, and a ripple adder
// adds the two rows. Its top bit is a maj3_1 carry with a two-xor2_2
// sum in place of a full adder.

module multiplier4x4 (
    input  wire [3:0] x,
    input  wire [3:0] y,
    output wire [7:0] product
);

    //------------------------------------------------------------------
    // Partial products
    //------------------------------------------------------------------

    wire [3:0] row0 = x & {4{y[0]}};
    wire [3:0] row1 = x & {4{y[1]}};
    wire [3:0] row2 = x & {4{y[2]}};
    wire [3:0] row3 = x & {4{y[3]}};

    //------------------------------------------------------------------
    // First stage, to three bits a column
    //------------------------------------------------------------------

    wire s1_c3, s1_k3;
    wire s1_c4, s1_k4;

    scaddle_ha_1 h1_3 (.A(row0[3]), .B(row1[2]), .S(s1_c3), .CO(s1_k3));
    scaddle_ha_1 h1_4 (.A(row1[3]), .B(row2[2]), .S(s1_c4), .CO(s1_k4));

    //------------------------------------------------------------------
    // Second stage, to two bits a column
    //------------------------------------------------------------------

    wire s2_c2, s2_k2;
    wire s2_c3, s2_k3;
    wire s2_c4, s2_k4;
    wire s2_c5, s2_k5;

    scaddle_fa_1 f2_2 (.A(row0[2]), .B(row1[1]), .C(row2[0]), .S(s2_c2), .CO(s2_k2));
    scaddle_fa_1 f2_3 (.A(row2[1]), .B(row3[0]), .C(s1_c3),   .S(s2_c3), .CO(s2_k3));
    scaddle_fa_1 f2_4 (.A(row3[1]), .B(s1_k3),   .C(s1_c4),   .S(s2_c4), .CO(s2_k4));
    scaddle_fa_1 f2_5 (.A(row2[3]), .B(row3[2]), .C(s1_k4),   .S(s2_c5), .CO(s2_k5));

    //------------------------------------------------------------------
    // Final ripple adder
    //------------------------------------------------------------------

    // Column 1 holds row0[1] and row1[0], column 2 s2_c2 alone, column 3
    // s2_k2 and s2_c3, column 4 s2_k3 and s2_c4, column 5 s2_k4 and
    // s2_c5, and column 6 s2_k5 and row3[3].

    wire carry2, carry3, carry4, carry5, carry6;
    wire sum6_half;

    assign product[0] = row0[0];

    scaddle_ha_1 h3_1 (.A(row0[1]), .B(row1[0]), .S(product[1]), .CO(carry2));
    scaddle_ha_1 h3_2 (.A(s2_c2),   .B(carry2),  .S(product[2]), .CO(carry3));
    scaddle_fa_1 f3_3 (.A(s2_k2), .B(s2_c3), .C(carry3), .S(product[3]), .CO(carry4));
    scaddle_fa_1 f3_4 (.A(s2_k3), .B(s2_c4), .C(carry4), .S(product[4]), .CO(carry5));
    scaddle_fa_1 f3_5 (.A(s2_k4), .B(s2_c5), .C(carry5), .S(product[5]), .CO(carry6));

    scaddle_xor2_2  x3_6a (.A(s2_k5),     .B(row3[3]), .X(sum6_half));
    scaddle_xor2_2  x3_6b (.A(sum6_half), .B(carry6),  .X(product[6]));
    scaddle_maj3_1  m3_6  (.A(s2_k5),     .B(row3[3]), .C(carry6), .X(product[7]));

endmodule
