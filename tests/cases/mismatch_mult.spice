* Mismatch test netlist with multiplicities: mismatch_good.spice's hierarchy, with inv's N1 an array of
* 3 units drawn as one instance (m=3 on a continuation line, as xschem writes a long line; a quoted
* junction value with a space before it), inv's NP1 giving m=1 and pair's N1, N2 giving none. Units:
* inv 3 + 1 = 4; pair 2 + inv 4 = 6; top 2 x 6 + 1 = 13; the deck 13 + 1 + inv 4 = 18.
.subckt inv a y vdd vss
N1 y a vss vss nmos_lvt l=20n nfin=2 asej='2 *9.18e-16'
+ m=3
NP1 y a vdd vdd pmos_lvt l=20n nfin=2 m=1 $x=0.071 $y=0.027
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
