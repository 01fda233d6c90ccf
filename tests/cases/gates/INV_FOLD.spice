* INV_FOLD: an inverter whose pfet folds in two, as the first review drew it
.subckt INV_FOLD A Y VPWR VGND VPB VNB
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.8 l=0.15
.ends
