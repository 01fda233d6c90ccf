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
  // delays in ns from zk_tt_025C_1v80.lib at input transition 0.053133 ns and load 0.01944 pF (index_1[2], index_2[3])
  specify
    (A1 => Y) = (0.1516, 0.1290);
    (A2 => Y) = (0.1635, 0.1346);
    (B => Y) = (0.1839, 0.2081);
  endspecify
endmodule
`endcelldefine
