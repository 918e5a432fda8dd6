* test input: inv_1 cut off before its .ENDS
.SUBCKT inv_1 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:P VNB:P VPB:P VPWR:P Y:O
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
