* fill_1: zedrail 12-track filler, hand-written schematic.
* Rails, nwell and implants only, no devices; ports as the kit's fill cells.
.SUBCKT fill_1 VGND VNB VPB VPWR
*.PININFO VGND:P VNB:P VPB:P VPWR:P
.ENDS fill_1
