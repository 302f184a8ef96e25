v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=en}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=vbn}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=vbp}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=vmid}
C {devices/opin.sym} -400 140 0 0 {name=p7 lab=vcm}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {nfet.sym} 0 400 0 0 {name=N1 model=nmos_lvt l=40n nfin=1 m=64}
C {devices/lab_pin.sym} -20 400 0 0 {name=l1 lab=na}
C {devices/lab_pin.sym} 20 370 0 1 {name=l2 lab=na}
C {devices/lab_pin.sym} 20 430 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l4 lab=vss}
C {nfet.sym} 300 400 0 0 {name=N2 model=nmos_lvt l=40n nfin=64 m=64}
C {devices/lab_pin.sym} 280 400 0 0 {name=l5 lab=na}
C {devices/lab_pin.sym} 320 370 0 1 {name=l6 lab=nb}
C {devices/lab_pin.sym} 320 430 0 1 {name=l7 lab=rs}
C {devices/lab_pin.sym} 320 400 0 1 {name=l8 lab=vss}
C {devices/res.sym} 600 400 0 0 {name=R1 value="\{1570*rscale\}" m=1}
C {devices/lab_pin.sym} 600 370 0 0 {name=l9 lab=rs}
C {devices/lab_pin.sym} 600 430 0 0 {name=l10 lab=vss}
C {pfet.sym} 900 400 0 0 {name=N3 model=pmos_lvt l=40n nfin=1 m=32}
C {devices/lab_pin.sym} 880 400 0 0 {name=l11 lab=pb}
C {devices/lab_pin.sym} 920 430 0 1 {name=l12 lab=na}
C {devices/lab_pin.sym} 920 370 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 920 400 0 1 {name=l14 lab=vdd}
C {pfet.sym} 1200 400 0 0 {name=N4 model=pmos_lvt l=40n nfin=1 m=32}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l15 lab=pb}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l16 lab=nb}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l18 lab=vdd}
C {pfet.sym} 1500 400 0 0 {name=N25 model=pmos_lvt l=40n nfin=2}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l19 lab=pb}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l20 lab=tl}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l22 lab=vdd}
C {pfet.sym} 1800 400 0 0 {name=N26 model=pmos_slvt l=40n nfin=12}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l23 lab=nb}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l24 lab=da}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l25 lab=tl}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l26 lab=vdd}
C {pfet.sym} 2100 400 0 0 {name=N27 model=pmos_slvt l=40n nfin=8}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l27 lab=na}
C {devices/lab_pin.sym} 2120 430 0 1 {name=l28 lab=pb}
C {devices/lab_pin.sym} 2120 370 0 1 {name=l29 lab=tl}
C {devices/lab_pin.sym} 2120 400 0 1 {name=l30 lab=vdd}
C {nfet.sym} 0 650 0 0 {name=N28 model=nmos_lvt l=40n nfin=2}
C {devices/lab_pin.sym} -20 650 0 0 {name=l31 lab=da}
C {devices/lab_pin.sym} 20 620 0 1 {name=l32 lab=da}
C {devices/lab_pin.sym} 20 680 0 1 {name=l33 lab=sl}
C {devices/lab_pin.sym} 20 650 0 1 {name=l34 lab=vss}
C {nfet.sym} 300 650 0 0 {name=N29 model=nmos_lvt l=40n nfin=2}
C {devices/lab_pin.sym} 280 650 0 0 {name=l35 lab=da}
C {devices/lab_pin.sym} 320 620 0 1 {name=l36 lab=pb}
C {devices/lab_pin.sym} 320 680 0 1 {name=l37 lab=sl}
C {devices/lab_pin.sym} 320 650 0 1 {name=l38 lab=vss}
C {nfet.sym} 600 650 0 0 {name=N30 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 580 650 0 0 {name=l39 lab=en}
C {devices/lab_pin.sym} 620 620 0 1 {name=l40 lab=sl}
C {devices/lab_pin.sym} 620 680 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 620 650 0 1 {name=l42 lab=vss}
C {devices/capa.sym} 900 650 0 0 {name=C2 value="\{2p*cscale\}" m=1}
C {devices/lab_pin.sym} 900 620 0 0 {name=l43 lab=pb}
C {devices/lab_pin.sym} 900 680 0 0 {name=l44 lab=vdd}
C {pfet.sym} 1200 650 0 0 {name=N5 model=pmos_lvt l=40n nfin=1 m=4}
C {devices/lab_pin.sym} 1180 650 0 0 {name=l45 lab=pb}
C {devices/lab_pin.sym} 1220 680 0 1 {name=l46 lab=y}
C {devices/lab_pin.sym} 1220 620 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1220 650 0 1 {name=l48 lab=vdd}
C {nfet.sym} 1500 650 0 0 {name=N6 model=nmos_lvt l=40n nfin=1 m=5}
C {devices/lab_pin.sym} 1480 650 0 0 {name=l49 lab=vc}
C {devices/lab_pin.sym} 1520 620 0 1 {name=l50 lab=y}
C {devices/lab_pin.sym} 1520 680 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1520 650 0 1 {name=l52 lab=vss}
C {pfet.sym} 1800 650 0 0 {name=N32 model=pmos_slvt l=40n nfin=3 m=4}
C {devices/lab_pin.sym} 1780 650 0 0 {name=l53 lab=y}
C {devices/lab_pin.sym} 1820 680 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1820 620 0 1 {name=l55 lab=vc}
C {devices/lab_pin.sym} 1820 650 0 1 {name=l56 lab=vdd}
C {pfet.sym} 2100 650 0 0 {name=N33 model=pmos_lvt l=40n nfin=1 m=12}
C {devices/lab_pin.sym} 2080 650 0 0 {name=l57 lab=pb}
C {devices/lab_pin.sym} 2120 680 0 1 {name=l58 lab=vc}
C {devices/lab_pin.sym} 2120 620 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 2120 650 0 1 {name=l60 lab=vdd}
C {devices/capa.sym} 0 900 0 0 {name=C3 value="\{100f*cscale\}" m=1}
C {devices/lab_pin.sym} 0 870 0 0 {name=l61 lab=y}
C {devices/lab_pin.sym} 0 930 0 0 {name=l62 lab=vss}
C {devices/res.sym} 300 900 0 0 {name=RB value="\{1k*rscale\}" m=1}
C {devices/lab_pin.sym} 300 870 0 0 {name=l63 lab=pb}
C {devices/lab_pin.sym} 300 930 0 0 {name=l64 lab=vbp}
C {devices/capa.sym} 600 900 0 0 {name=C1 value="\{100f*cscale\}" m=1}
C {devices/lab_pin.sym} 600 870 0 0 {name=l67 lab=vbp}
C {devices/lab_pin.sym} 600 930 0 0 {name=l68 lab=vdd}
C {pfet.sym} 1800 900 0 0 {name=N11 model=pmos_lvt l=40n nfin=8 m=6}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l81 lab=vmid}
C {devices/lab_pin.sym} 1820 930 0 1 {name=l82 lab=vmid}
C {devices/lab_pin.sym} 1820 870 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1820 900 0 1 {name=l84 lab=vdd}
C {nfet.sym} 2100 900 0 0 {name=N12 model=nmos_lvt l=40n nfin=12 m=8}
C {devices/lab_pin.sym} 2080 900 0 0 {name=l85 lab=na}
C {devices/lab_pin.sym} 2120 870 0 1 {name=l86 lab=vmid}
C {devices/lab_pin.sym} 2120 930 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 2120 900 0 1 {name=l88 lab=vss}
C {pfet.sym} 0 1150 0 0 {name=N13 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} -20 1150 0 0 {name=l89 lab=en}
C {devices/lab_pin.sym} 20 1180 0 1 {name=l90 lab=enb}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l92 lab=vdd}
C {nfet.sym} 300 1150 0 0 {name=N14 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 280 1150 0 0 {name=l93 lab=en}
C {devices/lab_pin.sym} 320 1120 0 1 {name=l94 lab=enb}
C {devices/lab_pin.sym} 320 1180 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 320 1150 0 1 {name=l96 lab=vss}
C {nfet.sym} 600 1150 0 0 {name=N15 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 580 1150 0 0 {name=l97 lab=enb}
C {devices/lab_pin.sym} 620 1120 0 1 {name=l98 lab=na}
C {devices/lab_pin.sym} 620 1180 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 620 1150 0 1 {name=l100 lab=vss}
C {pfet.sym} 900 1150 0 0 {name=N16 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 880 1150 0 0 {name=l101 lab=en}
C {devices/lab_pin.sym} 920 1180 0 1 {name=l102 lab=pb}
C {devices/lab_pin.sym} 920 1120 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 920 1150 0 1 {name=l104 lab=vdd}
C {nfet.sym} 1200 1150 0 0 {name=N17 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1180 1150 0 0 {name=l105 lab=enb}
C {devices/lab_pin.sym} 1220 1120 0 1 {name=l106 lab=vc}
C {devices/lab_pin.sym} 1220 1180 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1220 1150 0 1 {name=l108 lab=vss}
C {pfet.sym} 1500 1150 0 0 {name=N18 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1480 1150 0 0 {name=l109 lab=en}
C {devices/lab_pin.sym} 1520 1180 0 1 {name=l110 lab=vbp}
C {devices/lab_pin.sym} 1520 1120 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 1520 1150 0 1 {name=l112 lab=vdd}
C {nfet.sym} 2100 1150 0 0 {name=N31 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2080 1150 0 0 {name=l117 lab=enb}
C {devices/lab_pin.sym} 2120 1120 0 1 {name=l118 lab=nb}
C {devices/lab_pin.sym} 2120 1180 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 2120 1150 0 1 {name=l120 lab=vss}
C {nfet.sym} 0 1400 0 0 {name=N34 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l121 lab=enb}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l122 lab=y}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l124 lab=vss}
C {pfet.sym} 300 1400 0 0 {name=N20 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l125 lab=enb}
C {devices/lab_pin.sym} 320 1430 0 1 {name=l126 lab=st}
C {devices/lab_pin.sym} 320 1370 0 1 {name=l127 lab=sm}
C {devices/lab_pin.sym} 320 1400 0 1 {name=l128 lab=vdd}
C {pfet.sym} 600 1400 0 0 {name=N21 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l129 lab=na}
C {devices/lab_pin.sym} 620 1430 0 1 {name=l130 lab=sm}
C {devices/lab_pin.sym} 620 1370 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 620 1400 0 1 {name=l132 lab=vdd}
C {nfet.sym} 900 1400 0 0 {name=N22 model=nmos_slvt l=40n nfin=4}
C {devices/lab_pin.sym} 880 1400 0 0 {name=l133 lab=na}
C {devices/lab_pin.sym} 920 1370 0 1 {name=l134 lab=st}
C {devices/lab_pin.sym} 920 1430 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 920 1400 0 1 {name=l136 lab=vss}
C {nfet.sym} 1200 1400 0 0 {name=N23 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l137 lab=enb}
C {devices/lab_pin.sym} 1220 1370 0 1 {name=l138 lab=st}
C {devices/lab_pin.sym} 1220 1430 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 1220 1400 0 1 {name=l140 lab=vss}
C {nfet.sym} 1500 1400 0 0 {name=N24 model=nmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 1480 1400 0 0 {name=l141 lab=st}
C {devices/lab_pin.sym} 1520 1370 0 1 {name=l142 lab=pb}
C {devices/lab_pin.sym} 1520 1430 0 1 {name=l143 lab=na}
C {devices/lab_pin.sym} 1520 1400 0 1 {name=l144 lab=vss}
C {devices/capa.sym} 1800 1400 0 0 {name=CW1 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1800 1370 0 0 {name=l145 lab=na}
C {devices/lab_pin.sym} 1800 1430 0 0 {name=l146 lab=vss}
C {devices/capa.sym} 2100 1400 0 0 {name=CW2 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 2100 1370 0 0 {name=l147 lab=nb}
C {devices/lab_pin.sym} 2100 1430 0 0 {name=l148 lab=vss}
C {devices/capa.sym} 0 1650 0 0 {name=CW3 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 0 1620 0 0 {name=l149 lab=pb}
C {devices/lab_pin.sym} 0 1680 0 0 {name=l150 lab=vss}
C {devices/capa.sym} 300 1650 0 0 {name=CW4 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 300 1620 0 0 {name=l151 lab=rs}
C {devices/lab_pin.sym} 300 1680 0 0 {name=l152 lab=vss}
C {devices/capa.sym} 900 1650 0 0 {name=CW6 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 900 1620 0 0 {name=l155 lab=enb}
C {devices/lab_pin.sym} 900 1680 0 0 {name=l156 lab=vss}
C {devices/capa.sym} 1200 1650 0 0 {name=CW7 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1200 1620 0 0 {name=l157 lab=sm}
C {devices/lab_pin.sym} 1200 1680 0 0 {name=l158 lab=vss}
C {devices/capa.sym} 1500 1650 0 0 {name=CW8 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1500 1620 0 0 {name=l159 lab=st}
C {devices/lab_pin.sym} 1500 1680 0 0 {name=l160 lab=vss}
C {devices/capa.sym} 1800 1650 0 0 {name=CW9 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1800 1620 0 0 {name=l161 lab=tl}
C {devices/lab_pin.sym} 1800 1680 0 0 {name=l162 lab=vss}
C {devices/capa.sym} 2100 1650 0 0 {name=CW10 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 2100 1620 0 0 {name=l163 lab=da}
C {devices/lab_pin.sym} 2100 1680 0 0 {name=l164 lab=vss}
C {devices/capa.sym} 0 1900 0 0 {name=CW11 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 0 1870 0 0 {name=l165 lab=sl}
C {devices/lab_pin.sym} 0 1930 0 0 {name=l166 lab=vss}
C {devices/capa.sym} 300 1900 0 0 {name=CW12 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 300 1870 0 0 {name=l167 lab=y}
C {devices/lab_pin.sym} 300 1930 0 0 {name=l168 lab=vss}
C {pfet.sym} 900 1900 0 0 {name=N35 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 880 1900 0 0 {name=l169 lab=en}
C {devices/lab_pin.sym} 920 1930 0 1 {name=l170 lab=vmid}
C {devices/lab_pin.sym} 920 1870 0 1 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 920 1900 0 1 {name=l172 lab=vdd}
C {pfet.sym} 1200 1900 0 0 {name=N36 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1180 1900 0 0 {name=l173 lab=en}
C {devices/lab_pin.sym} 1220 1930 0 1 {name=l174 lab=sl}
C {devices/lab_pin.sym} 1220 1870 0 1 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 1220 1900 0 1 {name=l176 lab=vdd}
C {devices/res.sym} 300 2150 0 0 {name=RF value="\{50k*rscale\}" m=1}
C {devices/lab_pin.sym} 300 2120 0 0 {name=l177 lab=vc}
C {devices/lab_pin.sym} 300 2180 0 0 {name=l178 lab=vbn}
C {devices/capa.sym} 600 2150 0 0 {name=CF value="\{10p*cscale\}" m=1}
C {devices/lab_pin.sym} 600 2120 0 0 {name=l179 lab=vbn}
C {devices/lab_pin.sym} 600 2180 0 0 {name=l180 lab=vss}
C {nfet.sym} 900 2150 0 0 {name=N37 model=nmos_slvt l=20n nfin=8}
C {devices/lab_pin.sym} 880 2150 0 0 {name=l181 lab=sn}
C {devices/lab_pin.sym} 920 2120 0 1 {name=l182 lab=vc}
C {devices/lab_pin.sym} 920 2180 0 1 {name=l183 lab=vbn}
C {devices/lab_pin.sym} 920 2150 0 1 {name=l184 lab=vss}
C {pfet.sym} 1200 2150 0 0 {name=N38 model=pmos_slvt l=20n nfin=8}
C {devices/lab_pin.sym} 1180 2150 0 0 {name=l185 lab=sp}
C {devices/lab_pin.sym} 1220 2120 0 1 {name=l186 lab=vc}
C {devices/lab_pin.sym} 1220 2180 0 1 {name=l187 lab=vbn}
C {devices/lab_pin.sym} 1220 2150 0 1 {name=l188 lab=vdd}
C {devices/res.sym} 1500 2150 0 0 {name=RT value="\{1.5meg*rscale\}" m=1}
C {devices/lab_pin.sym} 1500 2120 0 0 {name=l189 lab=en}
C {devices/lab_pin.sym} 1500 2180 0 0 {name=l190 lab=tm}
C {devices/capa.sym} 1800 2150 0 0 {name=CT value="\{330f*cscale\}" m=1}
C {devices/lab_pin.sym} 1800 2120 0 0 {name=l191 lab=tm}
C {devices/lab_pin.sym} 1800 2180 0 0 {name=l192 lab=vss}
C {nfet.sym} 2100 2150 0 0 {name=N39 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2080 2150 0 0 {name=l193 lab=enb}
C {devices/lab_pin.sym} 2120 2120 0 1 {name=l194 lab=tm}
C {devices/lab_pin.sym} 2120 2180 0 1 {name=l195 lab=vss}
C {devices/lab_pin.sym} 2120 2150 0 1 {name=l196 lab=vss}
C {pfet.sym} 0 2400 0 0 {name=N40 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l197 lab=tm}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l198 lab=vdd}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l199 lab=sn}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l200 lab=vdd}
C {nfet.sym} 300 2400 0 0 {name=N41 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 280 2400 0 0 {name=l201 lab=tm}
C {devices/lab_pin.sym} 320 2370 0 1 {name=l202 lab=sn}
C {devices/lab_pin.sym} 320 2430 0 1 {name=l203 lab=vss}
C {devices/lab_pin.sym} 320 2400 0 1 {name=l204 lab=vss}
C {pfet.sym} 600 2400 0 0 {name=N42 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 580 2400 0 0 {name=l205 lab=sn}
C {devices/lab_pin.sym} 620 2370 0 1 {name=l206 lab=vdd}
C {devices/lab_pin.sym} 620 2430 0 1 {name=l207 lab=sp}
C {devices/lab_pin.sym} 620 2400 0 1 {name=l208 lab=vdd}
C {nfet.sym} 900 2400 0 0 {name=N43 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 880 2400 0 0 {name=l209 lab=sn}
C {devices/lab_pin.sym} 920 2370 0 1 {name=l210 lab=sp}
C {devices/lab_pin.sym} 920 2430 0 1 {name=l211 lab=vss}
C {devices/lab_pin.sym} 920 2400 0 1 {name=l212 lab=vss}
C {devices/capa.sym} 1200 2400 0 0 {name=CW13 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1200 2370 0 0 {name=l213 lab=vc}
C {devices/lab_pin.sym} 1200 2430 0 0 {name=l214 lab=vss}
C {devices/capa.sym} 1500 2400 0 0 {name=CW14 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1500 2370 0 0 {name=l215 lab=tm}
C {devices/lab_pin.sym} 1500 2430 0 0 {name=l216 lab=vss}
C {devices/capa.sym} 1800 2400 0 0 {name=CW15 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1800 2370 0 0 {name=l217 lab=sn}
C {devices/lab_pin.sym} 1800 2430 0 0 {name=l218 lab=vss}
C {devices/capa.sym} 2100 2400 0 0 {name=CW16 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 2100 2370 0 0 {name=l219 lab=sp}
C {devices/lab_pin.sym} 2100 2430 0 0 {name=l220 lab=vss}
T {bias_cgm: constant-gm (beta-multiplier) bias with start-up. See bias_cgm.md for figures (bench bias).
Core N1 (64 unit devices of 1 fin) / N2 (64 units of 64 fins, K = 64) with R1 1570 in N2's source, ~80 uA a
branch at tt (moderate inversion at N1's 1.25 uA a fin): the current tracks the mobility and temperature of the
mirrored devices. Matching: 15 mV of threshold error per unit device, so every matched device is an array of
units (n units average it by sqrt(n)), drawn as one instance of multiplicity m = n, which the mismatch netlist
writer expands into n units, each with its own offset; K = 64 (was 8) gives a drop across R1
of 127 / 171 / 99 mV at tt / ss_hot / ff_cold (71 / 96 / 55 with K = 8), so that R1 and not the devices' slope and
offsets sets the law; the core at 80 uA a branch (the pmos N3/N4 keep their 2.5 uA a fin, where the OTA keeps
its headroom) holds 8 times the units of the same cell at 10 uA, whose offsets average by sqrt(8) more. Arrays (m): N1, N2 64;
N3, N4 32; N5 4; N12 8 (12 fins); N11 6 (8 fins); N32 4 (3 fins); N33 12; N6 5 (the ring's tails at half the density); N44 8.
Seeded check benches/unit/bias_mc.sp (every unit, 15 mV, 30 samples): sigma of the vbn unit current
9.8 % at tt, 7.0 % at ss_hot, 13.8 % at ff_cold with K = 64 (12.0 / 8.4 / 16.7 with K = 8; bias_cgm.md has the runs;
both on the vbn feed of N5 7 units, before N5 4 units and RX).
OTA N25..N29 (pmos_slvt pair, low input common mode) drives the pmos gates pb so that nb follows na:
N3/N4 and N1/N2 keep drain voltages that move together whatever vdd does (supply sensitivity 0.5 -> 0.15 %/% at tt).
The pair is unequal, N26 (nb) 12 fins against N27 (na) 8: it balances with nb about n Vt ln 1.5 above na (16 mV
at tt), which gives N2 (Vds = its Vgs) the drain that K = 64 takes from it at ss_hot, and the law stays K = 8's
within 0.2 %. C2 2 pF (was 200 fF): N2's 4096 fins load na and nb, and at 200 fF the core oscillated.
vbn: replica N6 (nmos_lvt l=40n, 5 units of 1 fin: the ring's tails at about 4.4 uA a fin) fed 21 uA at tt by N5
(4 units of 1 fin on pb, the core's current, ~T/R: +18 % at ss_hot) and by RX 24k from vc to y (the follower's
|Vgs|, 0.26 V at every corner, over R: ~1/R, -13 % at ss_hot), mixed about half and half so that a stage draws
521 uA at tt and at ss_hot (benches/unit/ring_bias_op.sp); its gate vc driven by the pmos follower N32 (4 units of 3 fins, biased 28.8 uA by N33,
12 units of 1 fin on pb; 12 so that
it slews CF's 10 pF in about 160 ns), so N5 keeps its headroom at ss_hot. vc leaves through a filter:
RF 50k from vc to the port vbn, CF 10 pF from vbn to vss, a pole at 318 kHz (tt), 24 times below the
loop's 7.6 MHz; RF small so that the users' gate current (about 2 nA at most with the ring running)
drops only about 0.1 mV across it: vbn then holds its level whatever loads it and at every temperature.
Start-up bypass: transmission gate N37/N38 (slvt, 8 fins) across RF, closed while en is low
(vbn then follows the clamp N17 to vss) and until sn falls, 326 ns after en rises at tt (231 to 444 ns
over the corners), timed by RT 1.5M and CT 330 fF from en through the inverters N40..N43 (N39
resets CT while en is low); vbn is within 2 mV from 129 to 232 ns. Open, the gate has no voltage across it.
vbp: the core's pmos gate pb through RB (1k, a wire: no DC current), C1 100 fF to vdd; the charge pump's
source and replica mirror it (one mirror from the core). C3 compensates the vbn replica loop.
vcm (the varactor's cm-biased slices' gate level): a replica of the ring's outputs' common mode, vdd - I R/2: tail N44
(nmos_lvt l=40n, 8 units of 1 fin on vbn, 1/14 of a stage's tail) under the cascode N45 (nmos_slvt l=20n, 24 fins, gate vbn,
the stage's 320/112 a tail fin) and RV 5.19k (750/2 x 14, set so that vcm is the balanced stage's cm at tt) from vdd, CV 10 pF
across RV: vcm follows vdd at high frequency as vctrl does, and the replica's noise is filtered above 3 MHz. The cascode has
the headroom the ring's lacks at ss_hot (vcm 0.40 V), so vcm moves 0.36 mV against vdd for 1 % of vdd at ss_hot, against
the ring's outputs' 1.77 mV (ring_tail.sp). en low: N44 off, vcm at vdd.
vmid: pmos_lvt diode N11 (6 units of 8 fins) at ~2.6 uA a fin, where its |Vgs| is ~0.35 V at all three corners,
pulled down by N12 (8 units of 12 fins, ~122 uA): the sink sets the slew, and the diode's gm the tail, of the filter's
preset of C1 (79 pF, tied to vmid by hold) from vdd: both were half (4 and 6 fins a unit) until the preset had to end
inside the logic's BIAS_WAIT at ss_hot (cells/loop_filter.md); twice the fins a unit, the same units and density, so
vmid's level (within 7 uV), tempco and mismatch stay, and the mismatch netlist's instance count.
Start-up: N21/N20 (rvt, weak; N21 on vdd, N20 the enable switch below it) raise st while na is low;
N24 then pulls pb down and na up; N22 drops st.
en low: N15, N16, N17, N18, N31, N34 clamp the nodes, N30 opens the OTA's load, N35 ties vmid and
N36 the OTA's load source sl to vdd: with en low no node is left on leakage alone (at -40 C that left
ngspice's operating point undefined; see docs/failures/bias_ff_op.md).} -400 -540 0 0 0.25 0.25 {}
C {nfet.sym} 0 2650 0 0 {name=N44 model=nmos_lvt l=40n nfin=1 m=8}
C {devices/lab_pin.sym} -20 2650 0 0 {name=l221 lab=vbn}
C {devices/lab_pin.sym} 20 2620 0 1 {name=l222 lab=rc}
C {devices/lab_pin.sym} 20 2680 0 1 {name=l223 lab=vss}
C {devices/lab_pin.sym} 20 2650 0 1 {name=l224 lab=vss}
C {nfet.sym} 300 2650 0 0 {name=N45 model=nmos_slvt l=20n nfin=24}
C {devices/lab_pin.sym} 280 2650 0 0 {name=l225 lab=vbn}
C {devices/lab_pin.sym} 320 2620 0 1 {name=l226 lab=vcm}
C {devices/lab_pin.sym} 320 2680 0 1 {name=l227 lab=rc}
C {devices/lab_pin.sym} 320 2650 0 1 {name=l228 lab=vss}
C {devices/res.sym} 600 2650 0 0 {name=RV value="\{5.19k*rscale\}" m=1}
C {devices/lab_pin.sym} 600 2620 0 0 {name=l229 lab=vdd}
C {devices/lab_pin.sym} 600 2680 0 0 {name=l230 lab=vcm}
C {devices/capa.sym} 900 2650 0 0 {name=CV value="\{10p*cscale\}" m=1}
C {devices/lab_pin.sym} 900 2620 0 0 {name=l231 lab=vdd}
C {devices/lab_pin.sym} 900 2680 0 0 {name=l232 lab=vcm}
C {devices/capa.sym} 1200 2650 0 0 {name=CW17 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1200 2620 0 0 {name=l233 lab=rc}
C {devices/lab_pin.sym} 1200 2680 0 0 {name=l234 lab=vss}
C {devices/res.sym} 1800 2650 0 0 {name=RX value="\{24k*rscale\}" m=1}
C {devices/lab_pin.sym} 1800 2620 0 0 {name=l235 lab=vc}
C {devices/lab_pin.sym} 1800 2680 0 0 {name=l236 lab=y}
