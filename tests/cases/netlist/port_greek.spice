* Inverter with a Greek letter in an input name
.subckt INV Aα Y VGND VNB VPB VPWR $ refused
XP0 Y Aα VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN0 Y Aα VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
