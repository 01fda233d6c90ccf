// AOI22_X1, written by zone-knit build from cells/AOI22_X1.spice

`timescale 1ns / 1ps
`celldefine
module AOI22_X1 (A1, A2, B1, B2, Y
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
  input A1;
  input A2;
  input B1;
  input B2;
  output Y;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
`endif
  assign Y = ~((A1 & A2) | (B1 & B2));
  // delays in ns from zk_tt_025C_1v80.lib at input transition 0.053133 ns and load 0.01944 pF (index_1[2], index_2[3])
  specify
    (A1 => Y) = (0.1697, 0.1315);
    (A2 => Y) = (0.1789, 0.1364);
    (B1 => Y) = (0.1946, 0.1694);
    (B2 => Y) = (0.2061, 0.1737);
  endspecify
endmodule
`endcelldefine
