* tie cell whose device gates sit on the rails
.subckt TIE_RAIL HI LO VPWR VGND VPB VNB
XP0 HI VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN0 LO VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
