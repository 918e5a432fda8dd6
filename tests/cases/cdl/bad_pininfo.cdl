* test input: a .PININFO direction that is not I, O, B or P
.SUBCKT inv_1 A VGND VNB VPB VPWR Y
*.PININFO A:X VGND:P VNB:P VPB:P VPWR:P Y:O
.ENDS inv_1
