* Mismatch test netlist: a device that already sets delvtrand
.subckt inv a y vdd vss
N1 y a vss vss nmos_lvt l=20n nfin=2 delvtrand=0.01
.ends inv
