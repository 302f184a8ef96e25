* Mismatch test netlist: a transistor of multiplicity m=2.5 (refused: m must be a positive integer)
.subckt inv a y vdd vss
N1 y a vss vss nmos_lvt l=20n nfin=2 m=2.5
NP1 y a vdd vdd pmos_lvt l=20n nfin=2
.ends inv
.subckt rc a b
R1 a b {1k*rscale}
.ends
.subckt pair in out vdd vss
N1 mid in vss vss nmos_rvt l=20n nfin=3
X1 mid out vdd vss inv
.ends pair
