* P/N ratio bench: FO4 inverter at tt, 1.80 V, 25 C
*
* zone_knit.spice inserts the model lines of the process after this title.
* Sizes are in um, under the .option scale=1u that comes with them.

.param ratio=2.7
.param vdd=1.8
.param unit=0.42
.param ramp=90p
.temp 25

* inverter at the ratio under test
.subckt inv a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={unit} l=0.15
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={ratio*unit} l=0.15
.ends

* supplies and input ramp
Vdd vdd 0 {vdd}
Vss vss 0 0
Vin a 0 pwl(0 0 100p 0 {100p+ramp} {vdd} 600p {vdd} {600p+ramp} 0)

* inverter under test
Xdut a y vdd vss inv

* fanout of four, each loaded by four more
Xload1 y z vdd vss inv
Xload2 y z vdd vss inv
Xload3 y z vdd vss inv
Xload4 y z vdd vss inv
Xnext1 z w1 vdd vss inv
Xnext2 z w2 vdd vss inv
Xnext3 z w3 vdd vss inv
Xnext4 z w4 vdd vss inv
Xnext5 z w5 vdd vss inv
Xnext6 z w6 vdd vss inv
Xnext7 z w7 vdd vss inv
Xnext8 z w8 vdd vss inv
Xnext9 z w9 vdd vss inv
Xnext10 z w10 vdd vss inv
Xnext11 z w11 vdd vss inv
Xnext12 z w12 vdd vss inv
Xnext13 z w13 vdd vss inv
Xnext14 z w14 vdd vss inv
Xnext15 z w15 vdd vss inv
Xnext16 z w16 vdd vss inv

* 50 % delays and 20 % to 80 % transitions
.tran 1p 1.1n
.meas tran fall trig v(a) val={vdd/2} rise=1 targ v(y) val={vdd/2} fall=1
.meas tran rise trig v(a) val={vdd/2} fall=1 targ v(y) val={vdd/2} rise=1
.meas tran fall_transition trig v(y) val={0.8*vdd} fall=1 targ v(y) val={0.2*vdd} fall=1
.meas tran rise_transition trig v(y) val={0.2*vdd} rise=1 targ v(y) val={0.8*vdd} rise=1
.meas tran input_transition trig v(a) val={0.2*vdd} rise=1 targ v(a) val={0.8*vdd} rise=1
.end
