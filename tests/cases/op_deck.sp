* a transient deck as the benches write them (a test input): options, .ic, .nodeset, .meas, a .control
* section that loads a compiled model, runs and writes its record
.include header.spice
.options method=trap
v1 vdd 0 0.7
r1 vdd a 1k
c1 a 0 1p
.ic v(A)=0.35 v(xpll.outp)=0.7
.nodeset v(ref)=0
.tran 1p 2e-9 0 5e-12
.meas tran t_a when v(a)=0.5 rise=1
.measure tran t_b when v(a)=0.6 rise=1
.control
pre_osdi /x/bhv_vco.osdi
set wr_singlescale
run
wrdata /x/rec.dat v(a)
.endc
.end
