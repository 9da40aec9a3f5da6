//======================================================================
// small_top.v    Kit flip-flop and gates run from the ifnone-free copy
//======================================================================

`timescale 1ns/1ps

module small_top;

    reg  clk;
    reg  a;
    reg  b;
    wire high;
    wire nand_out;
    wire xor_out;
    wire a21oi_out;
    wire q;

    sg13g2_tiehi    tie       (.L_HI(high));
    sg13g2_nand2_1  nand_gate (.Y(nand_out), .A(a), .B(b));
    sg13g2_xor2_1   xor_gate  (.X(xor_out), .A(a), .B(b));
    sg13g2_a21oi_1  aoi_gate  (.Y(a21oi_out), .A1(a), .A2(b), .B1(xor_out));
    sg13g2_dfrbpq_1 flop      (.Q(q), .CLK(clk), .D(nand_out), .RESET_B(high));

    integer errors;
    integer vector;

    initial begin
        errors = 0;
        clk    = 1'b0;
        for (vector = 0; vector < 4; vector = vector + 1) begin
            {a, b} = vector;
            #1 clk = 1'b1;
            #1 clk = 1'b0;
            if (q !== ~(a & b) || xor_out !== (a ^ b) || a21oi_out !== ~((a & b) | (a ^ b))) begin
                errors = errors + 1;
                $display("small_top: mismatch at a %b b %b, q %b xor %b a21oi %b", a, b, q, xor_out, a21oi_out);
            end
        end
        $display("small_top: errors %0d", errors);
        $finish;
    end

endmodule
