* NOR2 whose second nfet has its source on VGDN
.subckt NOR2 A B Y VPWR VGND VPB VNB
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1 Y B VGDN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ refused
XMP0 Y A p0 VPB sky130_fd_pr__pfet_01v8 w=2.4 l=0.15
XMP1 p0 B VPWR VPB sky130_fd_pr__pfet_01v8 w=2.4 l=0.15
.ends
