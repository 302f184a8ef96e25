** a cut of the charge pump's netlist as xschem writes it: the buffer's devices, their wire loads, and
** a few others that the ideal-dummy copy must keep (tests/test_cp_pulse_dmy.tcl)
.subckt charge_pump up upb dn dnb vbn vbp out vdd vss
N1 ps vbp vdd vdd pmos_lvt l=80n nfin=1 m=37
N4 dmy up ps vdd pmos_lvt l=20n nfin=32
N6 dmy dnb ns vss nmos_lvt l=20n nfin=16
N7 tn vbt vss vss nmos_lvt l=40n nfin=64
N8 a1 out tn vss nmos_slvt l=40n nfin=32
N9 dmy dmy tn vss nmos_slvt l=40n nfin=32
N10 a1 a1 vdd vdd pmos_slvt l=80n nfin=64
N11 dmy a1 vdd vdd pmos_slvt l=80n nfin=64
N12 tp vbp vdd vdd pmos_lvt l=40n nfin=10
N13 a2 out tp vdd pmos_slvt l=40n nfin=8
N14 dmy dmy tp vdd pmos_slvt l=40n nfin=8
N15 a2 a2 vss vss nmos_slvt l=80n nfin=64
N16 dmy a2 vss vss nmos_slvt l=80n nfin=64
C1 dmy vss {200f*cscale} m=1
CW5 dmy vss {cwire} m=1
CW6 tn vss {cwire} m=1
CW7 a1 vss {cwire} m=1
CW8 tp vss {cwire} m=1
CW9 a2 vss {cwire} m=1
NR1 pr vbp vdd vdd pmos_lvt l=80n nfin=1
+ m=74
CW10 pr vss {cwire} m=1
.ends
