* FO4 inverter chain at tt, 1.80 V, 25 C
*
* Five inverters in a chain, each also driving three dummies, so that the
* third stage sees FO4 edges at its input and an FO4 load at its output.

.param ratio=2.7
.param vdd=1.8
.param unit=0.42
.temp 25

* inverter at the ratio under test
.subckt inv a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={unit} l=0.15
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={ratio*unit} l=0.15
.ends

* three inverters loading one net
.subckt dummies a vdd vss
X1 a d1 vdd vss inv
X2 a d2 vdd vss inv
X3 a d3 vdd vss inv
.ends

* supplies and input ramp
Vdd vdd 0 {vdd}
Vss vss 0 0
Vin s0 0 pwl(0 0 100p 0 200p {vdd} 800p {vdd} 900p 0)

* chain
X1 s0 s1 vdd vss inv
X2 s1 s2 vdd vss inv
X3 s2 s3 vdd vss inv
X4 s3 s4 vdd vss inv
X5 s4 s5 vdd vss inv
X6 s5 s6 vdd vss inv
Xd1 s1 vdd vss dummies
Xd2 s2 vdd vss dummies
Xd3 s3 vdd vss dummies
Xd4 s4 vdd vss dummies
Xd5 s5 vdd vss dummies

* stage delays of the third inverter
.tran 1p 1.6n
.meas tran fall trig v(s2) val={vdd/2} rise=1 targ v(s3) val={vdd/2} fall=1
.meas tran rise trig v(s2) val={vdd/2} fall=1 targ v(s3) val={vdd/2} rise=1
.end
