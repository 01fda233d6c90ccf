* Buffer with W and L as SPICE numbers in um
.subckt BUF A Y VGND VNB VPB VPWR
XP0 mid A VPWR VPB sky130_fd_pr__pfet_01v8 w=4.2e0 l=1.5e-1
XN0 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=4.2e-1 l=0.15
XP1 Y mid VPWR VPB sky130_fd_pr__pfet_01v8 w=1e+06u l=0.15
XN1 Y mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends
