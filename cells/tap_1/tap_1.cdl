* tap_1: zedrail 12-track well tap, hand-written schematic.
* The n+ tap ties the nwell to VPWR and the p+ tap the substrate to VGND inside the cell, so, as
* the kit's tap cell, it has no body ports and no devices.
.SUBCKT tap_1 VGND VPWR
*.PININFO VGND:P VPWR:P
.ENDS tap_1
