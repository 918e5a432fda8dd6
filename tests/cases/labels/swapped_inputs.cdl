* Two inputs that swap: A and B each drive one of two parallel nfets and one of two parallel
* pfets, so no topology tells them apart.
.SUBCKT swapped_inputs A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:P VNB:P VPB:P VPWR:P Y:O
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS swapped_inputs
