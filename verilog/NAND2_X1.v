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
  // delays in ns from zk_tt_025C_1v80.lib at input transition 0.053133 ns and load 0.01224 pF (index_1[2], index_2[3])
  specify
    (A => Y) = (0.1004, 0.0858);
    (B => Y) = (0.1079, 0.0894);
  endspecify
endmodule
`endcelldefine
