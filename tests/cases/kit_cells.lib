/* functions and pin capacitances as in the kit's Liberty (typed in for this test) */
library (kit_cells) {
  cell (sg13g2_inv_1) {
    pin (Y) { direction : "output"; function : "!A"; }
    pin (A) { direction : "input"; capacitance : 0.0030; }
  }
  cell (sg13g2_nand2_1) {
    pin (Y) { direction : "output"; function : "!(A&B)"; }
    pin (A) { direction : "input"; capacitance : 0.0030; }
    pin (B) { direction : "input"; capacitance : 0.0031; }
  }
  cell (sg13g2_and2_1) {
    pin (X) { direction : "output"; function : "(A*B)"; }
    pin (A) { direction : "input"; capacitance : 0.0016; }
    pin (B) { direction : "input"; capacitance : 0.0017; }
  }
  cell (sg13g2_nor2b_1) {
    pin (Y) { direction : "output"; function : "!(A+!B_N)"; }
    pin (A) { direction : "input"; capacitance : 0.0029; }
    pin (B_N) { direction : "input"; capacitance : 0.0023; }
  }
  cell (sg13g2_dfrbpq_1) {
    pin (Q) { direction : "output"; function : "IQ"; }
    pin (CLK) { direction : "input"; capacitance : 0.0028; }
    pin (D) { direction : "input"; capacitance : 0.0014; }
    pin (RESET_B) { direction : "input"; capacitance : 0.0051; }
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
  }
  cell (sg13g2_lgcp_1) {
    clock_gating_integrated_cell : "latch_posedge";
    statetable ("CLK GATE", "int_GATE") {
      table : "L L : - : L ,\
               L H : - : H ,\
               H - : - : N ";
    }
    pin (int_GATE) { direction : "internal"; internal_node : "int_GATE"; }
    pin (GCLK) { clock_gate_out_pin : true; direction : "output"; state_function : "CLK * int_GATE"; }
    pin (CLK) { clock_gate_clock_pin : true; direction : "input"; capacitance : 0.0049; }
    pin (GATE) { clock_gate_enable_pin : true; direction : "input"; capacitance : 0.0023; }
  }
}
