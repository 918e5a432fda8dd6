* dr_xor2_1 as chosen, with a precharge pfet on the shared foot f as well: the circuit study's
* candidate of every node below the dynamic nodes precharged, as dr_and2_1 has it.
* yT = aT.bF + aF.bT; yF = aT.bT + aF.bF. Sizes as the chosen dr_xor2_1.
.SUBCKT dr_xor2_1 CLK aF aT bF bT VGND VNB VPB VPWR yF yT
*.PININFO CLK:I aF:I aT:I bF:I bT:I VGND:P VNB:P VPB:P VPWR:P yF:O yT:O
XPT dT CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XKT dT yT VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.5 ad=0.0588 as=0.1113 pd=0.7 ps=1.37
XOPT yT dT VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.3975 as=0.21 pd=3.53 ps=1.78
XONT yT dT VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1113 as=0.1113 pd=1.37 ps=1.37
XNT1 dT bF xT VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.1176 pd=1.12 ps=1.12
XNT2 dT bT xF VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2226 pd=1.12 ps=2.21
XPF dF CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XKF dF yF VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.5 ad=0.0588 as=0.1113 pd=0.7 ps=1.37
XOPF yF dF VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.3975 as=0.21 pd=3.53 ps=1.78
XONF yF dF VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1113 as=0.1113 pd=1.37 ps=1.37
XNF1 dF bT xT VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2226 pd=1.12 ps=2.21
XNF2 dF bF xF VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.1176 pd=1.12 ps=1.12
XNA xT aT f VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.1176 pd=1.12 ps=1.12
XNB xF aF f VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.1176 pd=1.12 ps=1.12
XFOOT f CLK VGND VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1764 as=0.1764 pd=1.54 ps=1.54
XPXT xT CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1113 as=0.0588 pd=1.37 ps=0.7
XPXF xF CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1113 as=0.0588 pd=1.37 ps=0.7
XPFOOT f CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1113 as=0.0588 pd=1.37 ps=0.7
.ENDS dr_xor2_1
