* dr_xor2_1: zedrail dual-rail domino XOR2 with keepers, hand-written schematic.
* yT = aT.bF + aF.bT; yF = aT.bT + aF.bF. aT and aF connect the shared foot f to xT and xF, and
* the b rails steer xT and xF to the dynamic nodes, so each rail's two paths share the a devices
* with the other rail's. While CLK is low xT and xF are precharged, so every valid pair discharges
* one of them (their junctions match) and one dynamic node, each from VDD, whatever came before;
* f is held low by the foot in every evaluation and needs no precharge pfet of its own.
* Sizes as dr_and2_1's, whose stacks are the same height (circuit study of dr_xor2_1, Sizes):
*   pull-down nfets 0.84, keeper 0.42/1.5, foot 1.26, output inverter p 1.5 n 0.42,
*   precharge pfets 0.42
* aT and aF each drive one gate and bT and bF two, so each pair's rails load alike. Every pfet is
* pfet_01v8_hvt, as the template's hvtp band covers the p band. AD, AS, PD and PS are those of the
* Mos region each terminal is planned on (zedrail.study.junctions): each half of the n band is
* yF | VGND | f | xF | dF | xT from its edge (yT | VGND | f | xT | dT | xF for the T rail), the foot in
* two fingers beside the outputs.
.SUBCKT dr_xor2_1 CLK aF aT bF bT VGND VNB VPB VPWR yF yT
*.PININFO CLK:I aF:I aT:I bF:I bT:I VGND:P VNB:P VPB:P VPWR:P yF:O yT:O
XPT dT CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XKT dT yT VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.5 ad=0.0588 as=0.1113 pd=0.7 ps=1.37
XOPT yT dT VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.3975 as=0.21 pd=3.53 ps=1.78
XONT yT dT VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1113 as=0.0588 pd=1.37 ps=0.7
XNT1 dT bF xT VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.1176 pd=1.12 ps=1.12
XNT2 dT bT xF VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2226 pd=1.12 ps=2.21
XPF dF CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XKF dF yF VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.5 ad=0.0588 as=0.1113 pd=0.7 ps=1.37
XOPF yF dF VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.3975 as=0.21 pd=3.53 ps=1.78
XONF yF dF VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1113 as=0.0588 pd=1.37 ps=0.7
XNF1 dF bT xT VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2226 pd=1.12 ps=2.21
XNF2 dF bF xF VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.1176 pd=1.12 ps=1.12
XNA xT aT f VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.1176 pd=1.12 ps=1.12
XNB xF aF f VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.1176 pd=1.12 ps=1.12
XFOOT f CLK VGND VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1764 as=0.1764 pd=1.54 ps=1.54
XPXT xT CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1113 as=0.0588 pd=1.37 ps=0.7
XPXF xF CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1113 as=0.0588 pd=1.37 ps=0.7
.ENDS dr_xor2_1
