v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=nmos
format="tcleval(@name @pinlist @model l=@l nfin=@nfin asej='@nfin *9.18e-16' adej='@nfin *9.18e-16' psej='@nfin *5.4e-08+6.8e-08' pdej='@nfin *5.4e-08+6.8e-08'[if \{ [string equal @m 1] \} \{\} else \{ string cat \{ m=\} @m \}])"
template="name=N1 model=nmos_lvt l=20n nfin=2 m=1"
}
V {}
S {}
E {}
L 4 5 -30 5 30 {}
L 4 5 -20 20 -20 {}
L 4 20 -30 20 -20 {}
L 4 5 20 20 20 {}
L 4 20 20 20 30 {}
L 4 -5 -15 -5 15 {}
L 4 -20 0 -5 0 {}
L 4 10 0 20 0 {}
L 4 5 -5 10 0 {}
L 4 5 5 10 0 {}
B 5 17.5 -32.5 22.5 -27.5 {name=d dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=g dir=in}
B 5 17.5 27.5 22.5 32.5 {name=s dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=b dir=in}
T {@name @model} 25 -25 0 0 0.15 0.15 {}
T {nf=@nfin l=@l m=@m} 25 10 0 0 0.15 0.15 {}
