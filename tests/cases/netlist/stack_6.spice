* NAND6 with 6 nfets in series from Y to VGND, the most a stack holds
.subckt NAND6 A B C D E F Y VGND VNB VPB VPWR
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 Y C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP3 Y D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP4 Y E VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP5 Y F VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN0 Y A net1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XN1 net1 B net2 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XN2 net2 C net3 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XN3 net3 D net4 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XN4 net4 E net5 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XN5 net5 F VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends
