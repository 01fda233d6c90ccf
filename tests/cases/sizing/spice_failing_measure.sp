* Measure that cannot trigger
*
* The ramp never reaches 5 V, so the measure late fails while early succeeds.

Vin a 0 pwl(0 0 1n 1)
R1 a 0 1k
.tran 10p 2n
.meas tran early when v(a)=0.5
.meas tran late when v(a)=5
.end
