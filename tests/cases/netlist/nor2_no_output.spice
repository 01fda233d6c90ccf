* NOR2 whose .subckt line lost its output Y
.subckt NOR2 A B VPWR VGND VPB VNB
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ refused
XMN1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 Y A p0 VPB sky130_fd_pr__pfet_01v8 w=2.4 l=0.15
XMP1 p0 B VPWR VPB sky130_fd_pr__pfet_01v8 w=2.4 l=0.15
.ends
