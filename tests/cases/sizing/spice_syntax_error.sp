* Resistor with one node
*
* ngspice warns that the line is not a valid resistor and ignores it.

Vin a 0 pwl(0 0 1n 1)
R1 a
R2 a 0 1k
.tran 10p 2n
.meas tran half when v(a)=0.5
.end
