* A capacitor line of an rc netlist that the study must refuse.
.subckt dr_and2_1 CLK aF aT bF bT VGND VNB VPB VPWR yF yT
XPT dT__label11xt0 CLK__label0xt0 VPWR__label8xt0 VPB__label7xt0 sky130_fd_pr__pfet_01v8_hvt ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
Rw18 dT dT__label11xn0 40.2
Cw0 dT__label11xn0 VNB 1.2e-1x6
.ends dr_and2_1
