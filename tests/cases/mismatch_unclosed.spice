* Mismatch test netlist: .subckt inv is never closed
.subckt inv a y vdd vss
N1 y a vss vss nmos_lvt l=20n nfin=2
