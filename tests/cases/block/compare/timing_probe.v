//======================================================================
// timing_probe.v    Register paths of one and four inverters
//======================================================================

// The input port and output port paths are longer than either
// register path, so that a figure taking them in shows.
module timing_probe (clk, in, out);
  input clk;
  input in;
  output out;
  wire high;
  wire launch_q;
  wire short_d;
  wire [3:0] long_d;
  wire [7:0] port_d;
  wire [7:0] out_d;
  wire short_q;
  wire long_q;
  wire port_q;

  sg13g2_tiehi    tie    (.L_HI(high));
  sg13g2_dfrbpq_1 launch (.CLK(clk), .D(in), .RESET_B(high), .Q(launch_q));

  sg13g2_inv_1    short_1       (.A(launch_q), .Y(short_d));
  sg13g2_dfrbpq_1 short_capture (.CLK(clk), .D(short_d), .RESET_B(high), .Q(short_q));

  sg13g2_inv_1    long_1       (.A(launch_q), .Y(long_d[0]));
  sg13g2_inv_1    long_2       (.A(long_d[0]), .Y(long_d[1]));
  sg13g2_inv_1    long_3       (.A(long_d[1]), .Y(long_d[2]));
  sg13g2_inv_1    long_4       (.A(long_d[2]), .Y(long_d[3]));
  sg13g2_dfrbpq_1 long_capture (.CLK(clk), .D(long_d[3]), .RESET_B(high), .Q(long_q));

  sg13g2_inv_1    port_1       (.A(in), .Y(port_d[0]));
  sg13g2_inv_1    port_2       (.A(port_d[0]), .Y(port_d[1]));
  sg13g2_inv_1    port_3       (.A(port_d[1]), .Y(port_d[2]));
  sg13g2_inv_1    port_4       (.A(port_d[2]), .Y(port_d[3]));
  sg13g2_inv_1    port_5       (.A(port_d[3]), .Y(port_d[4]));
  sg13g2_inv_1    port_6       (.A(port_d[4]), .Y(port_d[5]));
  sg13g2_inv_1    port_7       (.A(port_d[5]), .Y(port_d[6]));
  sg13g2_inv_1    port_8       (.A(port_d[6]), .Y(port_d[7]));
  sg13g2_dfrbpq_1 port_capture (.CLK(clk), .D(port_d[7]), .RESET_B(high), .Q(port_q));

  sg13g2_inv_1    out_1 (.A(launch_q), .Y(out_d[0]));
  sg13g2_inv_1    out_2 (.A(out_d[0]), .Y(out_d[1]));
  sg13g2_inv_1    out_3 (.A(out_d[1]), .Y(out_d[2]));
  sg13g2_inv_1    out_4 (.A(out_d[2]), .Y(out_d[3]));
  sg13g2_inv_1    out_5 (.A(out_d[3]), .Y(out_d[4]));
  sg13g2_inv_1    out_6 (.A(out_d[4]), .Y(out_d[5]));
  sg13g2_inv_1    out_7 (.A(out_d[5]), .Y(out_d[6]));
  sg13g2_inv_1    out_8 (.A(out_d[6]), .Y(out_d[7]));
  assign out = out_d[7];
endmodule
