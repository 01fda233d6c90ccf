// NAND2_X1, written by zone-knit build from cells/NAND2_X1.spice

`timescale 1ns / 1ps
`celldefine
module NAND2_X1 (A, B, Y
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
  input A;
  input B;
  output Y;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
`endif
  assign Y = ~(A & B);
endmodule
`endcelldefine
