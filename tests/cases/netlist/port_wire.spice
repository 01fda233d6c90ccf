* Inverter with an input named after a Verilog keyword
.subckt INV wire Y VGND VNB VPB VPWR $ refused
XP0 Y wire VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN0 Y wire VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
