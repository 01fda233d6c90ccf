// TIE, written by zone-knit build from cells/TIE.spice

`timescale 1ns / 1ps
`celldefine
module TIE (HI, LO
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
  output HI;
  output LO;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
`endif
  assign HI = 1'b1;
  assign LO = 1'b0;
endmodule
`endcelldefine
