* NAND2 with a dot in an internal net name
.subckt NAND2 A B Y VGND VNB VPB VPWR
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN0 Y A net.1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ refused
XN1 net.1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
