* MUX2_PAIRED: a 2:1 multiplexer, the inverting stage of MUX2I_PAIRED (each data input in
* series with S or S_N in both networks) followed by an output inverter. X = S ? A1 : A0.
.subckt MUX2_PAIRED A0 A1 S X VPWR VGND VPB VNB
XMN0 S_N S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1 Y A1 n0 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMN2 n0 S VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMN3 Y A0 n1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMN4 n1 S_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMN5 X Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 S_N S VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
XMP1 Y A1 p0 VPB sky130_fd_pr__pfet_01v8 w=2.4 l=0.15
XMP2 p0 S_N VPWR VPB sky130_fd_pr__pfet_01v8 w=2.4 l=0.15
XMP3 Y A0 p1 VPB sky130_fd_pr__pfet_01v8 w=2.4 l=0.15
XMP4 p1 S VPWR VPB sky130_fd_pr__pfet_01v8 w=2.4 l=0.15
XMP5 X Y VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
.ends
