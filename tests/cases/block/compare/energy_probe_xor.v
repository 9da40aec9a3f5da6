//======================================================================
// energy_probe_xor.v    Scaddle XOR driving eight NAND2 inputs
//======================================================================

module energy_probe (clk, in);
  input clk;
  input in;
  wire load;
  wire low;
  wire [7:0] y;

  scaddle_xor2_2 driver (.A(in), .B(low), .X(load));
  sg13g2_tielo   tie    (.L_LO(low));
  sg13g2_nand2_1 sink0  (.A(load), .B(low), .Y(y[0]));
  sg13g2_nand2_1 sink1  (.A(load), .B(low), .Y(y[1]));
  sg13g2_nand2_1 sink2  (.A(load), .B(low), .Y(y[2]));
  sg13g2_nand2_1 sink3  (.A(load), .B(low), .Y(y[3]));
  sg13g2_nand2_1 sink4  (.A(load), .B(low), .Y(y[4]));
  sg13g2_nand2_1 sink5  (.A(load), .B(low), .Y(y[5]));
  sg13g2_nand2_1 sink6  (.A(load), .B(low), .Y(y[6]));
  sg13g2_nand2_1 sink7  (.A(load), .B(low), .Y(y[7]));
endmodule
