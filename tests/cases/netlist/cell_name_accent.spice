* Inverter with a letter outside ASCII in its name
.subckt INVé A Y VGND VNB VPB VPWR $ refused
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
