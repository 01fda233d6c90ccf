* a 2:1 multiplexer of two transmission gates, which zone-knit does not build yet: the first
* gate's nfet joins the input A0 and the output Y, each of which touches an nfet and a pfet
.subckt transmission_gate A0 A1 S Y VPWR VGND VPB VNB
XMN0 S_N S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 S_N S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMN1 Y S_N A0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ refused
XMP1 Y S A0 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMN2 Y S A1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 Y S_N A1 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
