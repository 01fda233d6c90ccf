* tie-high cell: the pfet's gate held a threshold above VGND by a diode-connected nfet
.subckt TIEHI_DIODE HI VPWR VGND VPB VNB
XN0 bias bias VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 HI bias VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
.ends
