// Deliberate test case: dr_and2_1 whose falling paths start at aT, not CLK, so neither rail has
// a precharge path.
`timescale 1ns / 1ps
module dr_and2_1 (yF, yT, CLK, aF, aT, bF, bT);
  output yF;
  output yT;
  input CLK;
  input aF;
  input aT;
  input bF;
  input bT;
  assign yT = CLK & aT & bT;
  assign yF = CLK & ((aF & bF) | (aF & bT) | (aT & bF));
  specify
    (posedge CLK => (yF +: CLK)) = 0.533;
    (negedge aT => (yF +: aT)) = 0.633;
    (posedge aF => (yF +: aF)) = 0.733;
    (posedge aT => (yF +: aT)) = 0.833;
    (posedge bF => (yF +: bF)) = 0.933;
    (posedge bT => (yF +: bT)) = 1.033;
    (posedge CLK => (yT +: CLK)) = 0.133;
    (negedge aT => (yT +: aT)) = 0.233;
    (posedge aT => (yT +: aT)) = 0.333;
    (posedge bT => (yT +: bT)) = 0.433;
  endspecify
endmodule
