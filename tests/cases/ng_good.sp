* A pulse into a resistor: the second rising crossing of 0.5 V lies at 205 ps (period 200 ps, 10 ps edges).
V1 a 0 pulse(0 1 0 10p 10p 100p 200p)
R1 a 0 1k
.tran 1p 1n
.meas tran t_rise2 when v(a)=0.5 rise=2
.end
