* dr_xor2_1 with independent rails (the plain form): the circuit study's candidate in which each
* rail has its own precharge pfet, foot and pull-down, and internal nodes float between cycles.
* yT = aT.bF + aF.bT; yF = aT.bT + aF.bF. Each input rail drives one gate in each rail. Sizes as
* the chosen dr_xor2_1, a foot of 1.26 for each rail.
.SUBCKT dr_xor2_1 CLK aF aT bF bT VGND VNB VPB VPWR yF yT
*.PININFO CLK:I aF:I aT:I bF:I bT:I VGND:P VNB:P VPB:P VPWR:P yF:O yT:O
XPT dT CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XKT dT yT VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.5 ad=0.0588 as=0.1113 pd=0.7 ps=1.37
XOPT yT dT VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.3975 as=0.21 pd=3.53 ps=1.78
XONT yT dT VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1113 as=0.0588 pd=1.37 ps=0.7
XNT1 dT aT n1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.0882 pd=1.12 ps=1.05
XNT2 n1 bF fT VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.0882 as=0.1176 pd=1.05 ps=1.12
XNT3 dT aF n2 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.0882 pd=1.12 ps=1.05
XNT4 n2 bT fT VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.0882 as=0.1176 pd=1.05 ps=1.12
XFT fT CLK VGND VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1764 as=0.1764 pd=1.54 ps=1.54
XPF dF CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XKF dF yF VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.5 ad=0.0588 as=0.1113 pd=0.7 ps=1.37
XOPF yF dF VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.3975 as=0.21 pd=3.53 ps=1.78
XONF yF dF VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1113 as=0.0588 pd=1.37 ps=0.7
XNF1 dF aT m1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.0882 pd=1.12 ps=1.05
XNF2 m1 bT fF VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.0882 as=0.1176 pd=1.05 ps=1.12
XNF3 dF aF m2 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.0882 pd=1.12 ps=1.05
XNF4 m2 bF fF VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.0882 as=0.1176 pd=1.05 ps=1.12
XFF fF CLK VGND VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1764 as=0.1764 pd=1.54 ps=1.54
.ENDS dr_xor2_1
