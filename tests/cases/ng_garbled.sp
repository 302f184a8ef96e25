* A deck with an element that names a node count ngspice can't read.
V1 a 0 pulse(0 1 0 10p 10p 100p 200p)
R1 a
Q7 a b
.tran 1p 1n
.meas tran t_rise2 when v(a)=0.5 rise=2
.end
