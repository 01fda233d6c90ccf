* NAND2 with an internal net named 0, which SPICE takes as ground
.subckt NAND2 A B Y VGND VNB VPB VPWR
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
XP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
XN0 Y A 0 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 $ refused
XN1 0 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends
