// Deliberate test case: dr_and2_1 whose yT precharge path is cut mid-statement.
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
    (negedge CLK => (yF +: CLK)) = 0.633;
    (posedge CLK => (yT +: CLK)) = 0.133;
    (negedge CLK => (yT +: CLK)
  endspecify
endmodule
