// INV_X1, written by zone-knit build from cells/INV_X1.spice

`timescale 1ns / 1ps
`celldefine
module INV_X1 (A, Y
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
  input A;
  output Y;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
`endif
  assign Y = ~(A);
endmodule
`endcelldefine
