* dr_and2_1: zedrail dual-rail domino AND2 with keepers, hand-written schematic.
* yT = aT.bT; yF = aF.bT + aF.bF + aT.bF. While CLK is low every internal node (nT, x, y) and the
* foot f, which both rails share, is precharged, so every valid pair discharges f, x, one of nT
* and y (their junctions match) and one dynamic node, each from VDD, whatever came before.
* Sizes, chosen at tt_025C_1v80 and ss_100C_1v60 by the circuit study (doc/dr_and2_1_study.md):
*   pull-down nfets 0.84: keeper_trip stays under 50% of VDD at ss with room (50.2 at 0.65)
*   keeper 0.42/1.5: weak enough for that trip level, still holding 2.2e5 x its node's leakage
*   foot 1.26: it discharges the precharged foot and one rail's stack every cycle
*   output inverter p 1.5, n 0.42: skewed for a fast rise in evaluate and a slow fall in precharge
*   precharge pfets 0.42, the least width: the precharge half leaves them ample time
*   XDA, gated by aF, from dT to VPWR: aF loads two gates like aT, bT and bF, and dT takes the
*   diffusion of dF's second pull-down device; it conducts only while aF is high and dT is held
* Every pfet is pfet_01v8_hvt, as the template's hvtp band covers the p band. AD, AS, PD and PS
* are those of the Mos region each terminal is planned on (zedrail.study.junctions).
.SUBCKT dr_and2_1 CLK aF aT bF bT VGND VNB VPB VPWR yF yT
*.PININFO CLK:I aF:I aT:I bF:I bT:I VGND:P VNB:P VPB:P VPWR:P yF:O yT:O
XPT dT CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XKT dT yT VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.5 ad=0.0588 as=0.1113 pd=0.7 ps=1.37
XOPT yT dT VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.3975 as=0.21 pd=3.53 ps=1.78
XONT yT dT VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1113 as=0.0588 pd=1.37 ps=0.7
XNT1 dT aT nT VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.1176 pd=1.12 ps=1.12
XNT2 nT bT f VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.1176 pd=1.12 ps=1.12
XDA dT aF VPWR VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2226 pd=1.12 ps=2.21
XPNT nT CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1113 as=0.0588 pd=1.37 ps=0.7
XPF dF CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XKF dF yF VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.5 ad=0.0588 as=0.1113 pd=0.7 ps=1.37
XOPF yF dF VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.3975 as=0.21 pd=3.53 ps=1.78
XONF yF dF VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1113 as=0.0588 pd=1.37 ps=0.7
XNF1 dF aF x VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.1176 pd=1.12 ps=1.12
XNF2 x bT f VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.1176 pd=1.12 ps=1.12
XNF3 x bF f VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2226 as=0.1176 pd=2.21 ps=1.12
XNF4 dF aT y VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.1176 pd=1.12 ps=1.12
XNF5 y bF f VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.1176 pd=1.12 ps=1.12
XPX x CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1113 as=0.0588 pd=1.37 ps=0.7
XPY y CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1113 as=0.0588 pd=1.37 ps=0.7
XFOOT f CLK VGND VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1764 as=0.3339 pd=1.54 ps=3.05
XPFOOT f CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1113 as=0.0588 pd=1.37 ps=0.7
.ENDS dr_and2_1
