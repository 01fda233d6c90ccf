* DFF_TG: a rising-edge flip-flop of transmission gates that must be refused, since zone-knit
* builds no sequential cells yet. While CLK is low the master gate passes D to M and the slave
* keeps S through its feedback gate; while CLK is high the master keeps M and the slave gate
* passes MB to S. Q = !S. The reader refuses it at its first transmission gate.
.subckt DFF_TG CLK D Q VPWR VGND VPB VNB
XMN0 CLK_N CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 CLK_N CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
* master: D to M while CLK is low, MF back to M while CLK is high
XMN1 M CLK_N D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 M CLK D VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN2 MB M VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 MB M VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
XMN3 MF MB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 MF MB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
XMN4 M CLK MF VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4 M CLK_N MF VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* slave: MB to S while CLK is high, SF back to S while CLK is low
XMN5 S CLK MB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP5 S CLK_N MB VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN6 Q S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP6 Q S VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
XMN7 SF Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP7 SF Q VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
XMN8 S CLK_N SF VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP8 S CLK SF VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
