// tap_1: zedrail 12-track well tap (nwell to VPWR, substrate to VGND). No logic.
// Hand-written; ports as the kit's tap cell: the supplies only, under USE_POWER_PINS.
`timescale 1ns / 1ps
`celldefine
module tap_1 (
`ifdef USE_POWER_PINS
    VPWR,
    VGND
`endif
);
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
`endif
endmodule
`endcelldefine
