* an inverter written for a scale of nanometres
.option scale=1e-9 $ refused
.subckt INV A Y VPWR VGND VPB VNB
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1200 l=150
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420 l=150
.ends
