* XOR2: a static exclusive OR whose second stage takes both inputs and both of their
* complements in each network. Inverters make A_N and B_N; the pull-down joins A with B and
* A_N with B_N, the pull-up A with B_N and A_N with B, so the two networks are complementary
* only where A_N and B_N are the complements of A and B. Y = A ^ B.
.subckt XOR2 A B Y VPWR VGND VPB VNB
XMN0 A_N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1 B_N B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 Y A n0 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMN3 n0 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMN4 Y A_N n1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMN5 n1 B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMP0 A_N A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
XMP1 B_N B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
XMP2 Y A p0 VPB sky130_fd_pr__pfet_01v8 w=2.4 l=0.15
XMP3 p0 B_N VPWR VPB sky130_fd_pr__pfet_01v8 w=2.4 l=0.15
XMP4 Y A_N p1 VPB sky130_fd_pr__pfet_01v8 w=2.4 l=0.15
XMP5 p1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=2.4 l=0.15
.ends
