* EINV: a three-state inverter that must be refused, since zone-knit builds no three-state
* cells yet. An inverter makes TE_N; A in series with TE pulls Z down and A in series with
* TE_N pulls it up, so with TE low neither network conducts and Z floats.
.subckt EINV A TE Z VPWR VGND VPB VNB
XMN0 TE_N TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1 Z A n0 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMN2 n0 TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMP0 TE_N TE VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
XMP1 Z A p0 VPB sky130_fd_pr__pfet_01v8 w=2.4 l=0.15
XMP2 p0 TE_N VPWR VPB sky130_fd_pr__pfet_01v8 w=2.4 l=0.15
.ends
