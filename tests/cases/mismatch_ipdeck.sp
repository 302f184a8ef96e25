* Mismatch test deck with an IP level: mismatch_deck.sp's top and inv, and its N0, placed inside the
* subcircuit chip (instance XC, the deck's IP), so that each transistor's path below XC is its path in
* mismatch_deck.sp; XK is a bench cell outside the IP (an inv, keyed xk.*). CASES is replaced by the
* test's folder.
.include CASES/mismatch_header.spice
.include CASES/mismatch_good.spice
.subckt top in out vdd vss
XA in m vdd vss pair
XB m n vdd vss pair
XR n out rc
N9 out in vss vss nmos_lvt l=20n nfin=2
.ends top
.subckt chip in out o2 vdd vss
XT in out vdd vss top
XI out o2 vdd vss inv
N0 o2 in vss vss nmos_lvt l=20n nfin=1
.ends chip
vdd vdd 0 0.7
XC in out o2 vdd 0 chip
XK o2 o3 vdd 0 inv
.tran 1p 10p
.control
run
.endc
.end
