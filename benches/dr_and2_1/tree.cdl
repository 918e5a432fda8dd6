* dr_and2_1 as a precharged tree: the circuit study's third candidate. A precharged foot f feeds
* nT (bT) and nF (bF); aT and aF steer nT to dT or dF, and nF to dF. nT and nF are precharged.
* XDBT and XDBF, gated by bT and bF with both ends on dT, give b's rails two gates each. Sizes as
* the chosen dr_and2_1.
.SUBCKT dr_and2_1 CLK aF aT bF bT VGND VNB VPB VPWR yF yT
*.PININFO CLK:I aF:I aT:I bF:I bT:I VGND:P VNB:P VPB:P VPWR:P yF:O yT:O
XPT dT CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XKT dT yT VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.5 ad=0.0588 as=0.1113 pd=0.7 ps=1.37
XOPT yT dT VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.3975 as=0.21 pd=3.53 ps=1.78
XONT yT dT VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1113 as=0.0588 pd=1.37 ps=0.7
XPF dF CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XKF dF yF VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.5 ad=0.0588 as=0.1113 pd=0.7 ps=1.37
XOPF yF dF VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.3975 as=0.21 pd=3.53 ps=1.78
XONF yF dF VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1113 as=0.0588 pd=1.37 ps=0.7
XA1 dT aT nT VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.1176 pd=1.12 ps=1.12
XA2 dF aF nT VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.1176 pd=1.12 ps=1.12
XA3 dF aT nF VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.1176 pd=1.12 ps=1.12
XA4 dF aF nF VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.1176 pd=1.12 ps=1.12
XBT nT bT f VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.1176 pd=1.12 ps=1.12
XBF nF bF f VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.1176 pd=1.12 ps=1.12
XDBT dT bT dT VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.1176 pd=1.12 ps=1.12
XDBF dT bF dT VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.1176 pd=1.12 ps=1.12
XPNT nT CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1113 as=0.0588 pd=1.37 ps=0.7
XPNF nF CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1113 as=0.0588 pd=1.37 ps=0.7
XFOOT f CLK VGND VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1764 as=0.3339 pd=1.54 ps=3.05
XPFOOT f CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1113 as=0.0588 pd=1.37 ps=0.7
.ENDS dr_and2_1
