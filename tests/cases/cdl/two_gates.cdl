* test input: inv_1's devices plus an input B that drives no gate and a second nfet on A with m=2
.SUBCKT inv_1 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:P VNB:P VPB:P VPWR:P Y:O
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS inv_1
