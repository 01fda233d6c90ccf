* NAND5: five series nfets, each folded into two fingers, so both rows fill ten columns
.subckt NAND5 A B C D E Y VPWR VGND VPB VNB
XMN0 Y A n0 VNB sky130_fd_pr__nfet_01v8 w=2.1 l=0.15
XMN1 n0 B n1 VNB sky130_fd_pr__nfet_01v8 w=2.1 l=0.15
XMN2 n1 C n2 VNB sky130_fd_pr__nfet_01v8 w=2.1 l=0.15
XMN3 n2 D n3 VNB sky130_fd_pr__nfet_01v8 w=2.1 l=0.15
XMN4 n3 E VGND VNB sky130_fd_pr__nfet_01v8 w=2.1 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
XMP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
XMP2 Y C VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
XMP3 Y D VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
XMP4 Y E VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
.ends
