* Test input for tests/test_measure.tcl: an RC low-pass (1 kOhm, 1 pF, tau = 1 ns) driven by a
* 0 to 0.7 V pulse, written by ngspice 45 with wrdata, wr_singlescale and wr_vecnames.
* Generates rc_wrdata.txt beside it: run `ngspice -b rc_wrdata.cir` in this folder, one thread
* (`set num_threads=1` in a .spiceinit beside it). The output file is generated; do not edit it.
V1 in 0 PULSE(0 0.7 0 10p 10p 1n 2n)
R1 in out 1k
C1 out 0 1p
.tran 250p 2n
.control
set wr_singlescale
set wr_vecnames
run
wrdata rc_wrdata.txt v(in) v(out) i(V1)
.endc
.end
