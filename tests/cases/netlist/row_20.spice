* Inverter with 20 nfet fingers after folding, the most a row holds
.subckt INV A Y VGND VNB VPB VPWR
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=16.25 l=0.15
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=13.35 l=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=13.35 l=0.15
.ends
