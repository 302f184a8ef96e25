* Mismatch test netlist: an M device (not the kit's OSDI N device)
.subckt inv a y vdd vss
M1 y a vss vss nmos_lvt l=20n nfin=2
.ends inv
