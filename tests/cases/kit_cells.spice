* pin orders as in the kit's cell netlist (typed in for this test)
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends
.subckt sg13g2_and2_1 X A B VDD VSS
.ends
.subckt sg13g2_nor2b_1 Y A B_N VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
.subckt sg13g2_lgcp_1 GCLK CLK GATE VDD VSS
.ends
