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
  // delays in ns from zk_tt_025C_1v80.lib at input transition 0.053133 ns and load 0.01008 pF (index_1[2], index_2[3])
  specify
    (A => Y) = (0.1572, 0.3452);
    (A => Y_N) = (0.1570, 0.3487);
    (A_N => Y) = (0.1572, 0.3452);
    (A_N => Y_N) = (0.1570, 0.3487);
    (B => Y) = (0.1690, 0.3864);
    (B => Y_N) = (0.1686, 0.3862);
    (B_N => Y) = (0.1690, 0.3864);
    (B_N => Y_N) = (0.1686, 0.3862);
  endspecify
endmodule
`endcelldefine
