* test input: a device line with three terminals and a size that is not a number
.SUBCKT inv_1 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:P VNB:P VPB:P VPWR:P Y:O
XMN0 Y A VGND sky130_fd_pr__nfet_01v8 w=abc l=0.15
.ENDS inv_1
