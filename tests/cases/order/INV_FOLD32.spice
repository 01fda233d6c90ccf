* INV_FOLD32: an inverter whose nfet folds into three fingers and pfet into two
.subckt INV_FOLD32 A Y VPWR VGND VPB VNB
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=2.7 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=3.0 l=0.15
.ends
