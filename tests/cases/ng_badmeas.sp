* A measure that finds nothing: v(a) never reaches 2 V.
V1 a 0 pulse(0 1 0 10p 10p 100p 200p)
R1 a 0 1k
.tran 1p 1n
.meas tran t_rise2 when v(a)=0.5 rise=2
.meas tran t_never when v(a)=2 rise=1
.end
