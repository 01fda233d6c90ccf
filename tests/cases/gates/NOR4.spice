* NOR4: four pfets in series, each folded into three fingers
.subckt NOR4 A B C D Y VPWR VGND VPB VNB
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 Y C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 Y D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 Y A p0 VPB sky130_fd_pr__pfet_01v8 w=4.8 l=0.15
XMP1 p0 B p1 VPB sky130_fd_pr__pfet_01v8 w=4.8 l=0.15
XMP2 p1 C p2 VPB sky130_fd_pr__pfet_01v8 w=4.8 l=0.15
XMP3 p2 D VPWR VPB sky130_fd_pr__pfet_01v8 w=4.8 l=0.15
.ends
