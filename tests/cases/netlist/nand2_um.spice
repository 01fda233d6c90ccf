* Two-input NAND in the forms the reader accepts, every W and L in um
.option scale=1e-6
.include models.spice

.SUBCKT NAND2_X1 A B Y VGND VNB VPB VPWR
* pull-up, plain and with an exponent
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8 W=4.2e-1 L=1.5e-1 $ trailing comment

* pull-down with a suffix, continued over two lines
XN0 Y A net1 VNB sky130_fd_pr__nfet_01v8
+ w=840m l=150e-3 nf=1 m=1 ; trailing comment
MN1 net1 B VGND VNB sky130_fd_pr__special_nfet_01v8 w = 0.84 l = 0.15
+ mult=1 ad=0.2226 as=0.2226 pd=2.21 ps=2.21
.ends NAND2_X1

.end
