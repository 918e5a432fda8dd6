.SUBCKT dr_and2_1 CLK aF aT bF bT VGND VNB VPB VPWR yF yT
XPT dT CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
