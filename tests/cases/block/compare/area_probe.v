//======================================================================
// area_probe.v    One of each Scaddle cell among kit cells
//======================================================================

module area_probe (clk, a, b, c, sum, carry, majority, parity, both);
  input clk;
  input a;
  input b;
  input c;
  output sum;
  output carry;
  output majority;
  output parity;
  output both;
  wire high;
  wire a_q;
  wire b_q;
  wire half_sum;
  wire half_carry;

  sg13g2_tiehi    tie        (.L_HI(high));
  sg13g2_dfrbpq_1 a_register (.CLK(clk), .D(a), .RESET_B(high), .Q(a_q));
  sg13g2_dfrbpq_1 b_register (.CLK(clk), .D(b), .RESET_B(high), .Q(b_q));
  scaddle_fa_1    full       (.A(a_q), .B(b_q), .C(c), .S(sum), .CO(carry));
  scaddle_ha_1    half       (.A(a_q), .B(b_q), .S(half_sum), .CO(half_carry));
  scaddle_maj3_1  vote       (.A(a_q), .B(b_q), .C(half_sum), .X(majority));
  scaddle_xor2_2  odd        (.A(half_sum), .B(c), .X(parity));
  sg13g2_and2_1   gate       (.A(half_carry), .B(c), .X(both));
endmodule
