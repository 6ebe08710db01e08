// test input for flow/v2gl.py: a clock gate, two flops and two gates at the pins
module gl(CLK, EN, D, Q, QB, Y);
  input CLK;
  input EN;
  input D;
  output Q;
  output QB;
  output Y;
  wire gclk;
  wire ok;
  wire q1;
  sg13g2_lgcp_1 g (.CLK(CLK), .GATE(EN), .GCLK(gclk));
  sg13g2_and2_1 a (.A(EN), .B(D), .X(ok));
  sg13g2_dfrbpq_1 f1 (.CLK(gclk), .D(ok), .RESET_B(EN), .Q(q1));
  sg13g2_dfrbpq_1 f2 (.CLK(gclk), .D(q1), .RESET_B(EN), .Q(Q));
  sg13g2_inv_1 i (.A(Q), .Y(QB));
  sg13g2_nor2b_1 n (.A(D), .B_N(q1), .Y(Y));
endmodule
