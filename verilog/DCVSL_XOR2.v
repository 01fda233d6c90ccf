// DCVSL_XOR2, written by zone-knit build from cells/DCVSL_XOR2.spice

`timescale 1ns / 1ps
`celldefine
module DCVSL_XOR2 (A, A_N, B, B_N, Y, Y_N
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
  input A;
  input A_N;
  input B;
  input B_N;
  output Y;
  output Y_N;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
`endif
  assign Y = ((~A & A_N & ~B & B_N) | (~A & A_N & B & ~B_N) | (A & ~A_N & ~B & B_N) | (A & ~A_N & B & ~B_N)) ? ((~A & ~B_N) | (~A_N & ~B)) : 1'bx;
  assign Y_N = ((~A & A_N & ~B & B_N) | (~A & A_N & B & ~B_N) | (A & ~A_N & ~B & B_N) | (A & ~A_N & B & ~B_N)) ? ((~A & ~B) | (~A_N & ~B_N)) : 1'bx;
  // delays in ns from zk_tt_025C_1v80.lib at input transition 0.053133 ns and load 0.01224 pF (index_1[2], index_2[3])
  specify
    (A => Y) = (0.1717, 0.3607);
    (A => Y_N) = (0.1715, 0.3650);
    (A_N => Y) = (0.1717, 0.3607);
    (A_N => Y_N) = (0.1715, 0.3650);
    (B => Y) = (0.1842, 0.4027);
    (B => Y_N) = (0.1835, 0.4031);
    (B_N => Y) = (0.1842, 0.4027);
    (B_N => Y_N) = (0.1835, 0.4031);
  endspecify
endmodule
`endcelldefine
