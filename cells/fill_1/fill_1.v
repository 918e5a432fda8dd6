// fill_1: zedrail 12-track filler (rails, nwell and implants; no devices). No logic.
// Hand-written; ports as the kit's fill cells: the supplies and wells, under USE_POWER_PINS.
`timescale 1ns / 1ps
`celldefine
module fill_1 (
`ifdef USE_POWER_PINS
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
`endif
endmodule
`endcelldefine
