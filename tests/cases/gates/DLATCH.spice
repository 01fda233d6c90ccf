* DLATCH: a latch that must be refused, since zone-knit builds no sequential cells yet.
* An inverter makes GATE_N. The clocked stage X passes D while GATE is high and holds
* through a series pair gated by Q (D & GATE | Q & GATE_N in the pull-down, D & GATE_N | Q & GATE in the pull-up), and an inverter
* drives Q from X, so X reaches a gate of its own stage through Q. Q = GATE ? D : Q.
.subckt DLATCH D GATE Q VPWR VGND VPB VNB
XMN0 GATE_N GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1 X D n0 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMN2 n0 GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMN3 X Q n1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMN4 n1 GATE_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMN5 Q X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 GATE_N GATE VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
XMP1 X D p0 VPB sky130_fd_pr__pfet_01v8 w=2.4 l=0.15
XMP2 p0 GATE_N VPWR VPB sky130_fd_pr__pfet_01v8 w=2.4 l=0.15
XMP3 X Q p1 VPB sky130_fd_pr__pfet_01v8 w=2.4 l=0.15
XMP4 p1 GATE VPWR VPB sky130_fd_pr__pfet_01v8 w=2.4 l=0.15
XMP5 Q X VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
.ends
