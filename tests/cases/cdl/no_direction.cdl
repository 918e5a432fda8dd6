* test input: port Y has no .PININFO direction
.SUBCKT inv_1 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:P VNB:P VPB:P VPWR:P
.ENDS inv_1
