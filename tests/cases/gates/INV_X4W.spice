* INV_X4W: a four-times inverter, both devices folded
.subckt INV_X4W A Y VPWR VGND VPB VNB
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=4.8 l=0.15
.ends
