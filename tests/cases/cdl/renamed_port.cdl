* test input: inv_1 whose output port is named Z, not Y as the layout's label says
.SUBCKT inv_1 A VGND VNB VPB VPWR Z
*.PININFO A:I VGND:P VNB:P VPB:P VPWR:P Z:O
.ENDS inv_1
