* Mismatch test deck: includes the good netlist (CASES is replaced by the test's folder)
.include CASES/mismatch_header.spice
.include CASES/mismatch_good.spice
.subckt top in out vdd vss
XA in m vdd vss pair
XB m n vdd vss pair
XR n out rc
N9 out in vss vss nmos_lvt l=20n nfin=2
.ends top
vdd vdd 0 0.7
XT in out vdd 0 top
XI out o2 vdd 0 inv
N0 o2 in 0 0 nmos_lvt l=20n nfin=1
.tran 1p 10p
.control
run
.endc
.end
