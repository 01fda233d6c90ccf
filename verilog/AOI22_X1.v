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
    (A1 => Y) = (0.1699, 0.1319);
    (A2 => Y) = (0.1788, 0.1380);
    (B1 => Y) = (0.1939, 0.1690);
    (B2 => Y) = (0.2057, 0.1736);
  endspecify
endmodule
`endcelldefine
