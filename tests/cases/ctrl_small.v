// test input for flow/v2spice.py: a small structural netlist
module small(A, B, Y, Z);
  input A;
  input B;
  output Y;
  output Z;
  wire n1;
  sg13g2_nand2_1 u1 (.A(A), .B(B), .Y(n1));
  sg13g2_inv_1 u2 (.A(n1), .Y(Y));
  assign Z = n1;
endmodule
