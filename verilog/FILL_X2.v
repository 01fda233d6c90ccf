// FILL_X2, written by zone-knit build from cells/FILL_X2.spice

`timescale 1ns / 1ps
`celldefine
module FILL_X2 (
`ifdef USE_POWER_PINS
    VPWR, VGND
`endif
);
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
`endif
endmodule
`endcelldefine
