* HALF_INV: an inverter whose pull-up is a 100 Mohm resistor
* Its output falls through the nfet but rises with a time constant of 100 ns for each fF of
* load, so a characterisation run in which the output must rise fails its measures.

.subckt HALF_INV A Y VPWR VGND VPB VNB
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
RUP Y VPWR 100meg
.ends
