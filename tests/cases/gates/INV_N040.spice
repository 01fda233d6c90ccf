* INV_N040: an inverter with a 0.40 um nfet, under the nfet_01v8 bin
.subckt INV_N040 A Y VPWR VGND VPB VNB
XMN0 Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.4 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.145 l=0.15
.ends
