* Two-input NAND in the forms the reader accepts
.option scale=1u
.include models.spice

.SUBCKT NAND2_X1 A B Y VGND VNB VPB VPWR
* pull-up, width in um and with a u suffix
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42u L=0.15u $ trailing comment

* pull-down in metres, continued over two lines
XN0 Y A net1 VNB sky130_fd_pr__nfet_01v8
+ w=8.4e-07 l=1.5e-07 nf=1 m=1 ; trailing comment
MN1 net1 B VGND VNB sky130_fd_pr__special_nfet_01v8 w = 0.84 l = 0.15
+ mult=1 ad=0.2226 as=0.2226 pd=2.21 ps=2.21
.ends NAND2_X1

.end
