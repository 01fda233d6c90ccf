// TAP, written by zone-knit build from cells/TAP.spice

`timescale 1ns / 1ps
`celldefine
module TAP (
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
