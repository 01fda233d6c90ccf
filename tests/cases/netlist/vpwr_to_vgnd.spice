* Inverter with a pfet from VGND to VPWR
.subckt INV A Y VGND VNB VPB VPWR
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP1 VGND A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ refused
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
