* Mismatch test netlist: a deck's netlist of two levels. pair holds two transistors and one inv; inv
* holds two; rc holds none (it stays shared). top (written in the deck) holds two pairs, one rc and one
* transistor of its own: 2 x (2 + 2) + 1 = 9 below top; the deck adds one top-level transistor and one
* more inv: 9 + 1 + 2 = 12 in all.
.subckt inv a y vdd vss
N1 y a vss vss nmos_lvt l=20n nfin=2
NP1 y a vdd vdd pmos_lvt l=20n nfin=2 $x=0.071 $y=0.027
.ends inv
.subckt rc a b
R1 a b {1k*rscale}
C1 b 0 {1f*cscale}
.ends
.subckt pair in out vdd vss
N1 mid in vss vss nmos_rvt l=20n
+ nfin=3
N2 out mid vss vss nmos_slvt l=20n nfin=1
X1 mid out vdd vss inv
.ends pair
