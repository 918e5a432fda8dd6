// inv_1: zedrail 12-track inverter, Y = !A. Hand-written functional model.
// Power pins under USE_POWER_PINS, as the kit's cells. The specify delays are placeholders of
// zero until the characteriser writes the tt Liberty; that view is on the pending list.
`timescale 1ns / 1ps
`celldefine
module inv_1 (
    Y,
    A
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);
  output Y;
  input A;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
`endif
  not inv0 (Y, A);
  specify
    (A => Y) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine
