* INV_P32: an inverter with 20 pfet fingers, the widest row the generator takes
.subckt INV_P32 A Y VPWR VGND VPB VNB
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=11.2 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=32 l=0.15
.ends
