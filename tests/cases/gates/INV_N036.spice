* INV_N036: an inverter with the narrowest nfet the row allows
.subckt INV_N036 A Y VPWR VGND VPB VNB
XMN0 Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.03 l=0.15
.ends
