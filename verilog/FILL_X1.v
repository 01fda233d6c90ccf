// FILL_X1, written by zone-knit build from cells/FILL_X1.spice

`timescale 1ns / 1ps
`celldefine
module FILL_X1 (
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
