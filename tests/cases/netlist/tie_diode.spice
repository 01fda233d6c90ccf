* tie-high cell, the pfet gate held low by a diode-connected nfet
.subckt TIEHI HI VPWR VGND VPB VNB
XN0 net1 net1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 HI net1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
