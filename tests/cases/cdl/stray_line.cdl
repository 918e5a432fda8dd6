* test input: a line the reader does not know
.SUBCKT inv_1 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:P VNB:P VPB:P VPWR:P Y:O
R1 A Y 100
.ENDS inv_1
