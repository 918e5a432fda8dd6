* The twin of swapped_inputs.cdl whose pfets are in series, A at VPWR: the topology tells A from B.
.SUBCKT series_inputs A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:P VNB:P VPB:P VPWR:P Y:O
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP0 m A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP1 Y B m VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS series_inputs
