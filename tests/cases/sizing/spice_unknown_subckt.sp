* Call of a subcircuit that does not exist

Vin a 0 pwl(0 0 1n 1)
X1 a 0 no_such_cell
R1 a 0 1k
.tran 10p 2n
.meas tran half when v(a)=0.5
.end
