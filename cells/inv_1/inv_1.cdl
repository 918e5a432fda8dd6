* inv_1: zedrail 12-track inverter, hand-written schematic.
* Sizes as the kit's inv_1 (nfet 0.65/0.15, pfet 1.0/0.15); models of the template's device roles
* static_n (nfet_01v8) and static_p (pfet_01v8_hvt).
.SUBCKT inv_1 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:P VNB:P VPB:P VPWR:P Y:O
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS inv_1
