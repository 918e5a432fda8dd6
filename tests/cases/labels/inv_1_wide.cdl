* inv_1 with a wider nfet (0.7 for 0.65) than the drawn cell: its labels are judged all the same.
.SUBCKT inv_1 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:P VNB:P VPB:P VPWR:P Y:O
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.7 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS inv_1
