* NAND6: six nfets in series, the deepest stack the generator takes
.subckt NAND6 A B C D E F Y VPWR VGND VPB VNB
XMN0 Y A n0 VNB sky130_fd_pr__nfet_01v8 w=2.52 l=0.15
XMN1 n0 B n1 VNB sky130_fd_pr__nfet_01v8 w=2.52 l=0.15
XMN2 n1 C n2 VNB sky130_fd_pr__nfet_01v8 w=2.52 l=0.15
XMN3 n2 D n3 VNB sky130_fd_pr__nfet_01v8 w=2.52 l=0.15
XMN4 n3 E n4 VNB sky130_fd_pr__nfet_01v8 w=2.52 l=0.15
XMN5 n4 F VGND VNB sky130_fd_pr__nfet_01v8 w=2.52 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
XMP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
XMP2 Y C VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
XMP3 Y D VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
XMP4 Y E VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
XMP5 Y F VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
.ends
