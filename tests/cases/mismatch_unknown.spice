* Mismatch test netlist: pair instantiates nand2, which is defined nowhere
.subckt pair in out vdd vss
N1 mid in vss vss nmos_rvt l=20n nfin=3
X1 mid out vdd vss nand2
.ends pair
