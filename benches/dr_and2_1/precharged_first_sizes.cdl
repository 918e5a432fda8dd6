* dr_and2_1, the chosen topology at the sizes the circuit study started from: pull-down and foot
* nfets 0.65, keeper 0.42/1.0, output pfets 1.26. The study keeps it to show why the sizes grew.
.SUBCKT dr_and2_1 CLK aF aT bF bT VGND VNB VPB VPWR yF yT
*.PININFO CLK:I aF:I aT:I bF:I bT:I VGND:P VNB:P VPB:P VPWR:P yF:O yT:O
XPT dT CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XKT dT yT VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0 ad=0.0588 as=0.1113 pd=0.7 ps=1.37
XOPT yT dT VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3339 as=0.1764 pd=3.05 ps=1.54
XONT yT dT VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1113 as=0.0588 pd=1.37 ps=0.7
XNT1 dT aT nT VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.091 as=0.091 pd=0.93 ps=0.93
XNT2 nT bT f VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.091 as=0.091 pd=0.93 ps=0.93
XDA dT aF VPWR VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.091 as=0.17225 pd=0.93 ps=1.83
XPNT nT CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1113 as=0.0588 pd=1.37 ps=0.7
XPF dF CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XKF dF yF VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0 ad=0.0588 as=0.1113 pd=0.7 ps=1.37
XOPF yF dF VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3339 as=0.1764 pd=3.05 ps=1.54
XONF yF dF VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1113 as=0.0588 pd=1.37 ps=0.7
XNF1 dF aF x VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.091 as=0.091 pd=0.93 ps=0.93
XNF2 x bT f VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.091 as=0.091 pd=0.93 ps=0.93
XNF3 x bF f VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.17225 as=0.091 pd=1.83 ps=0.93
XNF4 dF aT y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.091 as=0.091 pd=0.93 ps=0.93
XNF5 y bF f VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.091 as=0.091 pd=0.93 ps=0.93
XPX x CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1113 as=0.0588 pd=1.37 ps=0.7
XPY y CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1113 as=0.0588 pd=1.37 ps=0.7
XFOOT f CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.091 as=0.17225 pd=0.93 ps=1.83
XPFOOT f CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1113 as=0.0588 pd=1.37 ps=0.7
.ENDS dr_and2_1
