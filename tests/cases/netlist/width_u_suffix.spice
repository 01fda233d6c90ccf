* Inverter with w=0.42u, which reads as 4.2e-07 um because W is given in um
.subckt INV A Y VGND VNB VPB VPWR
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42u l=0.15 $ refused
.ends
