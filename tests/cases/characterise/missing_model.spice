* MISSING_MODEL: an inverter whose pull-down calls a subcircuit that no library defines

.subckt MISSING_MODEL A Y VPWR VGND VPB VNB
XMN0 Y A VGND VNB no_such_device w=0.42 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
.ends
