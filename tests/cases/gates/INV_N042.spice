* INV_N042: an inverter with a 0.42 um nfet, the unit device
.subckt INV_N042 A Y VPWR VGND VPB VNB
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
.ends
