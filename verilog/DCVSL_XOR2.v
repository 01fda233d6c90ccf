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
endmodule
`endcelldefine
