// AOI21_X1, written by zone-knit build from cells/AOI21_X1.spice

`timescale 1ns / 1ps
`celldefine
module AOI21_X1 (A1, A2, B, Y
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
  input A1;
  input A2;
  input B;
  output Y;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
`endif
  assign Y = ~((A1 & A2) | B);
endmodule
`endcelldefine
