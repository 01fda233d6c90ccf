* DIFFBUF: a differential buffer with a cross-coupled pfet load, so the two rows are not duals
.subckt DIFFBUF A A_N Y Y_N VPWR VGND VPB VNB
XMN0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMN1 X_N A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMN2 Y_N X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 Y X_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 X X_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP1 X_N X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP2 Y_N X VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
XMP3 Y X_N VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
.ends
