* tie cell with each output gated by the other, at twice the unit width
.subckt TIE_X2 HI LO VPWR VGND VPB VNB
XMN0 LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMP0 HI LO VPWR VPB sky130_fd_pr__pfet_01v8 w=2.4 l=0.15
.ends
