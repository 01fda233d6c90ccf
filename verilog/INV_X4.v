// INV_X4, written by zone-knit build from cells/INV_X4.spice

`timescale 1ns / 1ps
`celldefine
module INV_X4 (A, Y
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
  // delays in ns from zk_tt_025C_1v80.lib at input transition 0.053133 ns and load 0.03888 pF (index_1[2], index_2[3])
  specify
    (A => Y) = (0.0852, 0.0838);
  endspecify
endmodule
`endcelldefine
