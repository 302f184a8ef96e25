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
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {devices/res.sym} 600 400 0 0 {name=R1 value="\{7k*rscale\}" m=1}
C {devices/lab_pin.sym} 600 370 0 0 {name=l9 lab=rs}
C {devices/lab_pin.sym} 600 430 0 0 {name=l10 lab=vss}
C {pfet.sym} 1500 400 0 0 {name=N25 model=pmos_lvt l=40n nfin=2}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l19 lab=pb}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l20 lab=tl}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l22 lab=vdd}
C {pfet.sym} 1800 400 0 0 {name=N26 model=pmos_slvt l=40n nfin=8}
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
C {devices/capa.sym} 900 650 0 0 {name=C2 value="\{200f*cscale\}" m=1}
C {devices/lab_pin.sym} 900 620 0 0 {name=l43 lab=pb}
C {devices/lab_pin.sym} 900 680 0 0 {name=l44 lab=vdd}
C {pfet.sym} 1800 650 0 0 {name=N32 model=pmos_slvt l=40n nfin=12}
C {devices/lab_pin.sym} 1780 650 0 0 {name=l53 lab=y}
C {devices/lab_pin.sym} 1820 680 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1820 620 0 1 {name=l55 lab=vc}
C {devices/lab_pin.sym} 1820 650 0 1 {name=l56 lab=vdd}
C {devices/capa.sym} 0 900 0 0 {name=C3 value="\{100f*cscale\}" m=1}
C {devices/lab_pin.sym} 0 870 0 0 {name=l61 lab=y}
C {devices/lab_pin.sym} 0 930 0 0 {name=l62 lab=vss}
C {nfet.sym} 900 900 0 0 {name=N9 model=nmos_slvt l=40n nfin=2}
C {devices/lab_pin.sym} 880 900 0 0 {name=l71 lab=x}
C {devices/lab_pin.sym} 920 870 0 1 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 920 930 0 1 {name=l73 lab=vbp}
C {devices/lab_pin.sym} 920 900 0 1 {name=l74 lab=vss}
C {devices/capa.sym} 1500 900 0 0 {name=C1 value="\{100f*cscale\}" m=1}
C {devices/lab_pin.sym} 1500 870 0 0 {name=l79 lab=x}
C {devices/lab_pin.sym} 1500 930 0 0 {name=l80 lab=vss}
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
C {nfet.sym} 1800 1150 0 0 {name=N19 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1780 1150 0 0 {name=l113 lab=enb}
C {devices/lab_pin.sym} 1820 1120 0 1 {name=l114 lab=x}
C {devices/lab_pin.sym} 1820 1180 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1820 1150 0 1 {name=l116 lab=vss}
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
C {devices/capa.sym} 600 1650 0 0 {name=CW5 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 600 1620 0 0 {name=l153 lab=x}
C {devices/lab_pin.sym} 600 1680 0 0 {name=l154 lab=vss}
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
Core N1 (8 unit instances of 1 fin) / N2 (8 units of 8 fins, K = 8) with R1 7k in N2's source, ~10 uA a
branch at tt (moderate inversion at N1's 1.2 uA a fin): the current tracks the mobility and temperature of the
mirrored devices. Matching: 15 mV of threshold error per instance, so every matched device is an array of
unit instances N<k>_1..N<k>_n (n units average it by sqrt(n)); K = 8 (was 4) and twice the core current
(the pmos N3/N4 keep their 2.5 uA a fin, where the OTA keeps its headroom) raise the drop across R1 from
50 to about 70 mV. Arrays: N1, N2 8; N3, N4 4; N5 7; N7 16; N12 8; N11 6; N33 4; N6, N8 2 (the replicas keep
the users' density). Seeded check benches/unit/bias_mc.sp (every instance, 15 mV, 30 samples): sigma of the
vbn unit current 55 -> 19 % at tt, 35 -> 11 % at ss_hot, 77 -> 27 % at ff_cold (bias_cgm.md).
OTA N25..N29 (pmos_slvt pair, low input common mode) drives the pmos gates pb so that nb = na:
N3/N4 and N1/N2 keep equal drain voltages whatever vdd does (supply sensitivity 0.5 -> 0.15 %/% at tt).
vbn: replica N6 (nmos_lvt l=40n, 2 units of 1 fin) fed 18 uA by N5 (7 units of 1 fin), its gate vc driven by
the pmos follower N32 (12 fins, biased 28.8 uA by N33, 4 units of 3 fins on pb; 12 so that
it slews CF's 10 pF in about 160 ns), so N5 keeps its headroom at ss_hot. vc leaves through a filter:
RF 50k from vc to the port vbn, CF 10 pF from vbn to vss, a pole at 318 kHz (tt), 24 times below the
loop's 7.6 MHz; RF small so that the users' gate current (about 2 nA at most with the ring running)
drops only about 0.1 mV across it: vbn then holds its level whatever loads it and at every temperature.
Start-up bypass: transmission gate N37/N38 (slvt, 8 fins) across RF, closed while en is low
(vbn then follows the clamp N17 to vss) and until sn falls, 326 ns after en rises at tt (231 to 444 ns
over the corners), timed by RT 1.5M and CT 330 fF from en through the inverters N40..N43 (N39
resets CT while en is low); vbn is within 2 mV from 129 to 232 ns. Open, the gate has no voltage across it.
vbp: replica N8 (pmos_lvt l=40n, 2 units of 1 fin) fed 20 uA by N7 (16 units of 1 fin),
its gate driven by the nmos follower N9. C1, C3 compensate the two replica loops.
vmid: pmos_lvt diode N11 (6 units of 4 fins) at ~2.6 uA a fin, where its |Vgs| is ~0.35 V at all three corners,
pulled down by N12 (8 units of 6 fins, ~60 uA): that sink sets the pull-down slew of the filter preset.
Start-up: N21/N20 (rvt, weak; N21 on vdd, N20 the enable switch below it) raise st while na is low;
N24 then pulls pb down and na up; N22 drops st.
en low: N15, N16, N17, N18, N19, N31, N34 clamp the nodes, N30 opens the OTA's load, N35 ties vmid and
N36 the OTA's load source sl to vdd: with en low no node is left on leakage alone (at -40 C that left
ngspice's operating point undefined; see docs/failures/bias_ff_op.md).} -400 -540 0 0 0.25 0.25 {}
C {nfet.sym} -400 2700 0 0 {name=N1_1 model=nmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} -420 2700 0 0 {name=l1_N1_1 lab=na}
C {devices/lab_pin.sym} -380 2670 0 1 {name=l2_N1_1 lab=na}
C {devices/lab_pin.sym} -380 2730 0 1 {name=l3_N1_1 lab=vss}
C {devices/lab_pin.sym} -380 2700 0 1 {name=l4_N1_1 lab=vss}
C {nfet.sym} -100 2700 0 0 {name=N1_2 model=nmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} -120 2700 0 0 {name=l1_N1_2 lab=na}
C {devices/lab_pin.sym} -80 2670 0 1 {name=l2_N1_2 lab=na}
C {devices/lab_pin.sym} -80 2730 0 1 {name=l3_N1_2 lab=vss}
C {devices/lab_pin.sym} -80 2700 0 1 {name=l4_N1_2 lab=vss}
C {nfet.sym} 200 2700 0 0 {name=N1_3 model=nmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 180 2700 0 0 {name=l1_N1_3 lab=na}
C {devices/lab_pin.sym} 220 2670 0 1 {name=l2_N1_3 lab=na}
C {devices/lab_pin.sym} 220 2730 0 1 {name=l3_N1_3 lab=vss}
C {devices/lab_pin.sym} 220 2700 0 1 {name=l4_N1_3 lab=vss}
C {nfet.sym} 500 2700 0 0 {name=N1_4 model=nmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 480 2700 0 0 {name=l1_N1_4 lab=na}
C {devices/lab_pin.sym} 520 2670 0 1 {name=l2_N1_4 lab=na}
C {devices/lab_pin.sym} 520 2730 0 1 {name=l3_N1_4 lab=vss}
C {devices/lab_pin.sym} 520 2700 0 1 {name=l4_N1_4 lab=vss}
C {nfet.sym} 800 2700 0 0 {name=N1_5 model=nmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 780 2700 0 0 {name=l1_N1_5 lab=na}
C {devices/lab_pin.sym} 820 2670 0 1 {name=l2_N1_5 lab=na}
C {devices/lab_pin.sym} 820 2730 0 1 {name=l3_N1_5 lab=vss}
C {devices/lab_pin.sym} 820 2700 0 1 {name=l4_N1_5 lab=vss}
C {nfet.sym} 1100 2700 0 0 {name=N1_6 model=nmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 1080 2700 0 0 {name=l1_N1_6 lab=na}
C {devices/lab_pin.sym} 1120 2670 0 1 {name=l2_N1_6 lab=na}
C {devices/lab_pin.sym} 1120 2730 0 1 {name=l3_N1_6 lab=vss}
C {devices/lab_pin.sym} 1120 2700 0 1 {name=l4_N1_6 lab=vss}
C {nfet.sym} 1400 2700 0 0 {name=N1_7 model=nmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 1380 2700 0 0 {name=l1_N1_7 lab=na}
C {devices/lab_pin.sym} 1420 2670 0 1 {name=l2_N1_7 lab=na}
C {devices/lab_pin.sym} 1420 2730 0 1 {name=l3_N1_7 lab=vss}
C {devices/lab_pin.sym} 1420 2700 0 1 {name=l4_N1_7 lab=vss}
C {nfet.sym} 1700 2700 0 0 {name=N1_8 model=nmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 1680 2700 0 0 {name=l1_N1_8 lab=na}
C {devices/lab_pin.sym} 1720 2670 0 1 {name=l2_N1_8 lab=na}
C {devices/lab_pin.sym} 1720 2730 0 1 {name=l3_N1_8 lab=vss}
C {devices/lab_pin.sym} 1720 2700 0 1 {name=l4_N1_8 lab=vss}
C {nfet.sym} -400 2950 0 0 {name=N2_1 model=nmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} -420 2950 0 0 {name=l5_N2_1 lab=na}
C {devices/lab_pin.sym} -380 2920 0 1 {name=l6_N2_1 lab=nb}
C {devices/lab_pin.sym} -380 2980 0 1 {name=l7_N2_1 lab=rs}
C {devices/lab_pin.sym} -380 2950 0 1 {name=l8_N2_1 lab=vss}
C {nfet.sym} -100 2950 0 0 {name=N2_2 model=nmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} -120 2950 0 0 {name=l5_N2_2 lab=na}
C {devices/lab_pin.sym} -80 2920 0 1 {name=l6_N2_2 lab=nb}
C {devices/lab_pin.sym} -80 2980 0 1 {name=l7_N2_2 lab=rs}
C {devices/lab_pin.sym} -80 2950 0 1 {name=l8_N2_2 lab=vss}
C {nfet.sym} 200 2950 0 0 {name=N2_3 model=nmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 180 2950 0 0 {name=l5_N2_3 lab=na}
C {devices/lab_pin.sym} 220 2920 0 1 {name=l6_N2_3 lab=nb}
C {devices/lab_pin.sym} 220 2980 0 1 {name=l7_N2_3 lab=rs}
C {devices/lab_pin.sym} 220 2950 0 1 {name=l8_N2_3 lab=vss}
C {nfet.sym} 500 2950 0 0 {name=N2_4 model=nmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 480 2950 0 0 {name=l5_N2_4 lab=na}
C {devices/lab_pin.sym} 520 2920 0 1 {name=l6_N2_4 lab=nb}
C {devices/lab_pin.sym} 520 2980 0 1 {name=l7_N2_4 lab=rs}
C {devices/lab_pin.sym} 520 2950 0 1 {name=l8_N2_4 lab=vss}
C {nfet.sym} 800 2950 0 0 {name=N2_5 model=nmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 780 2950 0 0 {name=l5_N2_5 lab=na}
C {devices/lab_pin.sym} 820 2920 0 1 {name=l6_N2_5 lab=nb}
C {devices/lab_pin.sym} 820 2980 0 1 {name=l7_N2_5 lab=rs}
C {devices/lab_pin.sym} 820 2950 0 1 {name=l8_N2_5 lab=vss}
C {nfet.sym} 1100 2950 0 0 {name=N2_6 model=nmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 1080 2950 0 0 {name=l5_N2_6 lab=na}
C {devices/lab_pin.sym} 1120 2920 0 1 {name=l6_N2_6 lab=nb}
C {devices/lab_pin.sym} 1120 2980 0 1 {name=l7_N2_6 lab=rs}
C {devices/lab_pin.sym} 1120 2950 0 1 {name=l8_N2_6 lab=vss}
C {nfet.sym} 1400 2950 0 0 {name=N2_7 model=nmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 1380 2950 0 0 {name=l5_N2_7 lab=na}
C {devices/lab_pin.sym} 1420 2920 0 1 {name=l6_N2_7 lab=nb}
C {devices/lab_pin.sym} 1420 2980 0 1 {name=l7_N2_7 lab=rs}
C {devices/lab_pin.sym} 1420 2950 0 1 {name=l8_N2_7 lab=vss}
C {nfet.sym} 1700 2950 0 0 {name=N2_8 model=nmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 1680 2950 0 0 {name=l5_N2_8 lab=na}
C {devices/lab_pin.sym} 1720 2920 0 1 {name=l6_N2_8 lab=nb}
C {devices/lab_pin.sym} 1720 2980 0 1 {name=l7_N2_8 lab=rs}
C {devices/lab_pin.sym} 1720 2950 0 1 {name=l8_N2_8 lab=vss}
C {pfet.sym} -400 3200 0 0 {name=N3_1 model=pmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} -420 3200 0 0 {name=l11_N3_1 lab=pb}
C {devices/lab_pin.sym} -380 3230 0 1 {name=l12_N3_1 lab=na}
C {devices/lab_pin.sym} -380 3170 0 1 {name=l13_N3_1 lab=vdd}
C {devices/lab_pin.sym} -380 3200 0 1 {name=l14_N3_1 lab=vdd}
C {pfet.sym} -100 3200 0 0 {name=N3_2 model=pmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} -120 3200 0 0 {name=l11_N3_2 lab=pb}
C {devices/lab_pin.sym} -80 3230 0 1 {name=l12_N3_2 lab=na}
C {devices/lab_pin.sym} -80 3170 0 1 {name=l13_N3_2 lab=vdd}
C {devices/lab_pin.sym} -80 3200 0 1 {name=l14_N3_2 lab=vdd}
C {pfet.sym} 200 3200 0 0 {name=N3_3 model=pmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 180 3200 0 0 {name=l11_N3_3 lab=pb}
C {devices/lab_pin.sym} 220 3230 0 1 {name=l12_N3_3 lab=na}
C {devices/lab_pin.sym} 220 3170 0 1 {name=l13_N3_3 lab=vdd}
C {devices/lab_pin.sym} 220 3200 0 1 {name=l14_N3_3 lab=vdd}
C {pfet.sym} 500 3200 0 0 {name=N3_4 model=pmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 480 3200 0 0 {name=l11_N3_4 lab=pb}
C {devices/lab_pin.sym} 520 3230 0 1 {name=l12_N3_4 lab=na}
C {devices/lab_pin.sym} 520 3170 0 1 {name=l13_N3_4 lab=vdd}
C {devices/lab_pin.sym} 520 3200 0 1 {name=l14_N3_4 lab=vdd}
C {pfet.sym} 800 3200 0 0 {name=N4_1 model=pmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 780 3200 0 0 {name=l15_N4_1 lab=pb}
C {devices/lab_pin.sym} 820 3230 0 1 {name=l16_N4_1 lab=nb}
C {devices/lab_pin.sym} 820 3170 0 1 {name=l17_N4_1 lab=vdd}
C {devices/lab_pin.sym} 820 3200 0 1 {name=l18_N4_1 lab=vdd}
C {pfet.sym} 1100 3200 0 0 {name=N4_2 model=pmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 1080 3200 0 0 {name=l15_N4_2 lab=pb}
C {devices/lab_pin.sym} 1120 3230 0 1 {name=l16_N4_2 lab=nb}
C {devices/lab_pin.sym} 1120 3170 0 1 {name=l17_N4_2 lab=vdd}
C {devices/lab_pin.sym} 1120 3200 0 1 {name=l18_N4_2 lab=vdd}
C {pfet.sym} 1400 3200 0 0 {name=N4_3 model=pmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 1380 3200 0 0 {name=l15_N4_3 lab=pb}
C {devices/lab_pin.sym} 1420 3230 0 1 {name=l16_N4_3 lab=nb}
C {devices/lab_pin.sym} 1420 3170 0 1 {name=l17_N4_3 lab=vdd}
C {devices/lab_pin.sym} 1420 3200 0 1 {name=l18_N4_3 lab=vdd}
C {pfet.sym} 1700 3200 0 0 {name=N4_4 model=pmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 1680 3200 0 0 {name=l15_N4_4 lab=pb}
C {devices/lab_pin.sym} 1720 3230 0 1 {name=l16_N4_4 lab=nb}
C {devices/lab_pin.sym} 1720 3170 0 1 {name=l17_N4_4 lab=vdd}
C {devices/lab_pin.sym} 1720 3200 0 1 {name=l18_N4_4 lab=vdd}
C {pfet.sym} -400 3450 0 0 {name=N5_1 model=pmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} -420 3450 0 0 {name=l45_N5_1 lab=pb}
C {devices/lab_pin.sym} -380 3480 0 1 {name=l46_N5_1 lab=y}
C {devices/lab_pin.sym} -380 3420 0 1 {name=l47_N5_1 lab=vdd}
C {devices/lab_pin.sym} -380 3450 0 1 {name=l48_N5_1 lab=vdd}
C {pfet.sym} -100 3450 0 0 {name=N5_2 model=pmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} -120 3450 0 0 {name=l45_N5_2 lab=pb}
C {devices/lab_pin.sym} -80 3480 0 1 {name=l46_N5_2 lab=y}
C {devices/lab_pin.sym} -80 3420 0 1 {name=l47_N5_2 lab=vdd}
C {devices/lab_pin.sym} -80 3450 0 1 {name=l48_N5_2 lab=vdd}
C {pfet.sym} 200 3450 0 0 {name=N5_3 model=pmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 180 3450 0 0 {name=l45_N5_3 lab=pb}
C {devices/lab_pin.sym} 220 3480 0 1 {name=l46_N5_3 lab=y}
C {devices/lab_pin.sym} 220 3420 0 1 {name=l47_N5_3 lab=vdd}
C {devices/lab_pin.sym} 220 3450 0 1 {name=l48_N5_3 lab=vdd}
C {pfet.sym} 500 3450 0 0 {name=N5_4 model=pmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 480 3450 0 0 {name=l45_N5_4 lab=pb}
C {devices/lab_pin.sym} 520 3480 0 1 {name=l46_N5_4 lab=y}
C {devices/lab_pin.sym} 520 3420 0 1 {name=l47_N5_4 lab=vdd}
C {devices/lab_pin.sym} 520 3450 0 1 {name=l48_N5_4 lab=vdd}
C {pfet.sym} 800 3450 0 0 {name=N5_5 model=pmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 780 3450 0 0 {name=l45_N5_5 lab=pb}
C {devices/lab_pin.sym} 820 3480 0 1 {name=l46_N5_5 lab=y}
C {devices/lab_pin.sym} 820 3420 0 1 {name=l47_N5_5 lab=vdd}
C {devices/lab_pin.sym} 820 3450 0 1 {name=l48_N5_5 lab=vdd}
C {pfet.sym} 1100 3450 0 0 {name=N5_6 model=pmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 1080 3450 0 0 {name=l45_N5_6 lab=pb}
C {devices/lab_pin.sym} 1120 3480 0 1 {name=l46_N5_6 lab=y}
C {devices/lab_pin.sym} 1120 3420 0 1 {name=l47_N5_6 lab=vdd}
C {devices/lab_pin.sym} 1120 3450 0 1 {name=l48_N5_6 lab=vdd}
C {pfet.sym} 1400 3450 0 0 {name=N5_7 model=pmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 1380 3450 0 0 {name=l45_N5_7 lab=pb}
C {devices/lab_pin.sym} 1420 3480 0 1 {name=l46_N5_7 lab=y}
C {devices/lab_pin.sym} 1420 3420 0 1 {name=l47_N5_7 lab=vdd}
C {devices/lab_pin.sym} 1420 3450 0 1 {name=l48_N5_7 lab=vdd}
C {nfet.sym} 1700 3450 0 0 {name=N6_1 model=nmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 1680 3450 0 0 {name=l49_N6_1 lab=vc}
C {devices/lab_pin.sym} 1720 3420 0 1 {name=l50_N6_1 lab=y}
C {devices/lab_pin.sym} 1720 3480 0 1 {name=l51_N6_1 lab=vss}
C {devices/lab_pin.sym} 1720 3450 0 1 {name=l52_N6_1 lab=vss}
C {nfet.sym} -400 3700 0 0 {name=N6_2 model=nmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} -420 3700 0 0 {name=l49_N6_2 lab=vc}
C {devices/lab_pin.sym} -380 3670 0 1 {name=l50_N6_2 lab=y}
C {devices/lab_pin.sym} -380 3730 0 1 {name=l51_N6_2 lab=vss}
C {devices/lab_pin.sym} -380 3700 0 1 {name=l52_N6_2 lab=vss}
C {pfet.sym} -100 3700 0 0 {name=N33_1 model=pmos_lvt l=40n nfin=3}
C {devices/lab_pin.sym} -120 3700 0 0 {name=l57_N33_1 lab=pb}
C {devices/lab_pin.sym} -80 3730 0 1 {name=l58_N33_1 lab=vc}
C {devices/lab_pin.sym} -80 3670 0 1 {name=l59_N33_1 lab=vdd}
C {devices/lab_pin.sym} -80 3700 0 1 {name=l60_N33_1 lab=vdd}
C {pfet.sym} 200 3700 0 0 {name=N33_2 model=pmos_lvt l=40n nfin=3}
C {devices/lab_pin.sym} 180 3700 0 0 {name=l57_N33_2 lab=pb}
C {devices/lab_pin.sym} 220 3730 0 1 {name=l58_N33_2 lab=vc}
C {devices/lab_pin.sym} 220 3670 0 1 {name=l59_N33_2 lab=vdd}
C {devices/lab_pin.sym} 220 3700 0 1 {name=l60_N33_2 lab=vdd}
C {pfet.sym} 500 3700 0 0 {name=N33_3 model=pmos_lvt l=40n nfin=3}
C {devices/lab_pin.sym} 480 3700 0 0 {name=l57_N33_3 lab=pb}
C {devices/lab_pin.sym} 520 3730 0 1 {name=l58_N33_3 lab=vc}
C {devices/lab_pin.sym} 520 3670 0 1 {name=l59_N33_3 lab=vdd}
C {devices/lab_pin.sym} 520 3700 0 1 {name=l60_N33_3 lab=vdd}
C {pfet.sym} 800 3700 0 0 {name=N33_4 model=pmos_lvt l=40n nfin=3}
C {devices/lab_pin.sym} 780 3700 0 0 {name=l57_N33_4 lab=pb}
C {devices/lab_pin.sym} 820 3730 0 1 {name=l58_N33_4 lab=vc}
C {devices/lab_pin.sym} 820 3670 0 1 {name=l59_N33_4 lab=vdd}
C {devices/lab_pin.sym} 820 3700 0 1 {name=l60_N33_4 lab=vdd}
C {nfet.sym} 1100 3700 0 0 {name=N7_1 model=nmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 1080 3700 0 0 {name=l63_N7_1 lab=na}
C {devices/lab_pin.sym} 1120 3670 0 1 {name=l64_N7_1 lab=x}
C {devices/lab_pin.sym} 1120 3730 0 1 {name=l65_N7_1 lab=vss}
C {devices/lab_pin.sym} 1120 3700 0 1 {name=l66_N7_1 lab=vss}
C {nfet.sym} 1400 3700 0 0 {name=N7_2 model=nmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 1380 3700 0 0 {name=l63_N7_2 lab=na}
C {devices/lab_pin.sym} 1420 3670 0 1 {name=l64_N7_2 lab=x}
C {devices/lab_pin.sym} 1420 3730 0 1 {name=l65_N7_2 lab=vss}
C {devices/lab_pin.sym} 1420 3700 0 1 {name=l66_N7_2 lab=vss}
C {nfet.sym} 1700 3700 0 0 {name=N7_3 model=nmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 1680 3700 0 0 {name=l63_N7_3 lab=na}
C {devices/lab_pin.sym} 1720 3670 0 1 {name=l64_N7_3 lab=x}
C {devices/lab_pin.sym} 1720 3730 0 1 {name=l65_N7_3 lab=vss}
C {devices/lab_pin.sym} 1720 3700 0 1 {name=l66_N7_3 lab=vss}
C {nfet.sym} -400 3950 0 0 {name=N7_4 model=nmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} -420 3950 0 0 {name=l63_N7_4 lab=na}
C {devices/lab_pin.sym} -380 3920 0 1 {name=l64_N7_4 lab=x}
C {devices/lab_pin.sym} -380 3980 0 1 {name=l65_N7_4 lab=vss}
C {devices/lab_pin.sym} -380 3950 0 1 {name=l66_N7_4 lab=vss}
C {nfet.sym} -100 3950 0 0 {name=N7_5 model=nmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} -120 3950 0 0 {name=l63_N7_5 lab=na}
C {devices/lab_pin.sym} -80 3920 0 1 {name=l64_N7_5 lab=x}
C {devices/lab_pin.sym} -80 3980 0 1 {name=l65_N7_5 lab=vss}
C {devices/lab_pin.sym} -80 3950 0 1 {name=l66_N7_5 lab=vss}
C {nfet.sym} 200 3950 0 0 {name=N7_6 model=nmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 180 3950 0 0 {name=l63_N7_6 lab=na}
C {devices/lab_pin.sym} 220 3920 0 1 {name=l64_N7_6 lab=x}
C {devices/lab_pin.sym} 220 3980 0 1 {name=l65_N7_6 lab=vss}
C {devices/lab_pin.sym} 220 3950 0 1 {name=l66_N7_6 lab=vss}
C {nfet.sym} 500 3950 0 0 {name=N7_7 model=nmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 480 3950 0 0 {name=l63_N7_7 lab=na}
C {devices/lab_pin.sym} 520 3920 0 1 {name=l64_N7_7 lab=x}
C {devices/lab_pin.sym} 520 3980 0 1 {name=l65_N7_7 lab=vss}
C {devices/lab_pin.sym} 520 3950 0 1 {name=l66_N7_7 lab=vss}
C {nfet.sym} 800 3950 0 0 {name=N7_8 model=nmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 780 3950 0 0 {name=l63_N7_8 lab=na}
C {devices/lab_pin.sym} 820 3920 0 1 {name=l64_N7_8 lab=x}
C {devices/lab_pin.sym} 820 3980 0 1 {name=l65_N7_8 lab=vss}
C {devices/lab_pin.sym} 820 3950 0 1 {name=l66_N7_8 lab=vss}
C {nfet.sym} 1100 3950 0 0 {name=N7_9 model=nmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 1080 3950 0 0 {name=l63_N7_9 lab=na}
C {devices/lab_pin.sym} 1120 3920 0 1 {name=l64_N7_9 lab=x}
C {devices/lab_pin.sym} 1120 3980 0 1 {name=l65_N7_9 lab=vss}
C {devices/lab_pin.sym} 1120 3950 0 1 {name=l66_N7_9 lab=vss}
C {nfet.sym} 1400 3950 0 0 {name=N7_10 model=nmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 1380 3950 0 0 {name=l63_N7_10 lab=na}
C {devices/lab_pin.sym} 1420 3920 0 1 {name=l64_N7_10 lab=x}
C {devices/lab_pin.sym} 1420 3980 0 1 {name=l65_N7_10 lab=vss}
C {devices/lab_pin.sym} 1420 3950 0 1 {name=l66_N7_10 lab=vss}
C {nfet.sym} 1700 3950 0 0 {name=N7_11 model=nmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 1680 3950 0 0 {name=l63_N7_11 lab=na}
C {devices/lab_pin.sym} 1720 3920 0 1 {name=l64_N7_11 lab=x}
C {devices/lab_pin.sym} 1720 3980 0 1 {name=l65_N7_11 lab=vss}
C {devices/lab_pin.sym} 1720 3950 0 1 {name=l66_N7_11 lab=vss}
C {nfet.sym} -400 4200 0 0 {name=N7_12 model=nmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} -420 4200 0 0 {name=l63_N7_12 lab=na}
C {devices/lab_pin.sym} -380 4170 0 1 {name=l64_N7_12 lab=x}
C {devices/lab_pin.sym} -380 4230 0 1 {name=l65_N7_12 lab=vss}
C {devices/lab_pin.sym} -380 4200 0 1 {name=l66_N7_12 lab=vss}
C {nfet.sym} -100 4200 0 0 {name=N7_13 model=nmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} -120 4200 0 0 {name=l63_N7_13 lab=na}
C {devices/lab_pin.sym} -80 4170 0 1 {name=l64_N7_13 lab=x}
C {devices/lab_pin.sym} -80 4230 0 1 {name=l65_N7_13 lab=vss}
C {devices/lab_pin.sym} -80 4200 0 1 {name=l66_N7_13 lab=vss}
C {nfet.sym} 200 4200 0 0 {name=N7_14 model=nmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 180 4200 0 0 {name=l63_N7_14 lab=na}
C {devices/lab_pin.sym} 220 4170 0 1 {name=l64_N7_14 lab=x}
C {devices/lab_pin.sym} 220 4230 0 1 {name=l65_N7_14 lab=vss}
C {devices/lab_pin.sym} 220 4200 0 1 {name=l66_N7_14 lab=vss}
C {nfet.sym} 500 4200 0 0 {name=N7_15 model=nmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 480 4200 0 0 {name=l63_N7_15 lab=na}
C {devices/lab_pin.sym} 520 4170 0 1 {name=l64_N7_15 lab=x}
C {devices/lab_pin.sym} 520 4230 0 1 {name=l65_N7_15 lab=vss}
C {devices/lab_pin.sym} 520 4200 0 1 {name=l66_N7_15 lab=vss}
C {nfet.sym} 800 4200 0 0 {name=N7_16 model=nmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 780 4200 0 0 {name=l63_N7_16 lab=na}
C {devices/lab_pin.sym} 820 4170 0 1 {name=l64_N7_16 lab=x}
C {devices/lab_pin.sym} 820 4230 0 1 {name=l65_N7_16 lab=vss}
C {devices/lab_pin.sym} 820 4200 0 1 {name=l66_N7_16 lab=vss}
C {pfet.sym} 1100 4200 0 0 {name=N8_1 model=pmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 1080 4200 0 0 {name=l67_N8_1 lab=vbp}
C {devices/lab_pin.sym} 1120 4230 0 1 {name=l68_N8_1 lab=x}
C {devices/lab_pin.sym} 1120 4170 0 1 {name=l69_N8_1 lab=vdd}
C {devices/lab_pin.sym} 1120 4200 0 1 {name=l70_N8_1 lab=vdd}
C {pfet.sym} 1400 4200 0 0 {name=N8_2 model=pmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 1380 4200 0 0 {name=l67_N8_2 lab=vbp}
C {devices/lab_pin.sym} 1420 4230 0 1 {name=l68_N8_2 lab=x}
C {devices/lab_pin.sym} 1420 4170 0 1 {name=l69_N8_2 lab=vdd}
C {devices/lab_pin.sym} 1420 4200 0 1 {name=l70_N8_2 lab=vdd}
C {nfet.sym} 1700 4200 0 0 {name=N10_1 model=nmos_lvt l=40n nfin=4}
C {devices/lab_pin.sym} 1680 4200 0 0 {name=l75_N10_1 lab=na}
C {devices/lab_pin.sym} 1720 4170 0 1 {name=l76_N10_1 lab=vbp}
C {devices/lab_pin.sym} 1720 4230 0 1 {name=l77_N10_1 lab=vss}
C {devices/lab_pin.sym} 1720 4200 0 1 {name=l78_N10_1 lab=vss}
C {pfet.sym} -400 4450 0 0 {name=N11_1 model=pmos_lvt l=40n nfin=4}
C {devices/lab_pin.sym} -420 4450 0 0 {name=l81_N11_1 lab=vmid}
C {devices/lab_pin.sym} -380 4480 0 1 {name=l82_N11_1 lab=vmid}
C {devices/lab_pin.sym} -380 4420 0 1 {name=l83_N11_1 lab=vdd}
C {devices/lab_pin.sym} -380 4450 0 1 {name=l84_N11_1 lab=vdd}
C {pfet.sym} -100 4450 0 0 {name=N11_2 model=pmos_lvt l=40n nfin=4}
C {devices/lab_pin.sym} -120 4450 0 0 {name=l81_N11_2 lab=vmid}
C {devices/lab_pin.sym} -80 4480 0 1 {name=l82_N11_2 lab=vmid}
C {devices/lab_pin.sym} -80 4420 0 1 {name=l83_N11_2 lab=vdd}
C {devices/lab_pin.sym} -80 4450 0 1 {name=l84_N11_2 lab=vdd}
C {pfet.sym} 200 4450 0 0 {name=N11_3 model=pmos_lvt l=40n nfin=4}
C {devices/lab_pin.sym} 180 4450 0 0 {name=l81_N11_3 lab=vmid}
C {devices/lab_pin.sym} 220 4480 0 1 {name=l82_N11_3 lab=vmid}
C {devices/lab_pin.sym} 220 4420 0 1 {name=l83_N11_3 lab=vdd}
C {devices/lab_pin.sym} 220 4450 0 1 {name=l84_N11_3 lab=vdd}
C {pfet.sym} 500 4450 0 0 {name=N11_4 model=pmos_lvt l=40n nfin=4}
C {devices/lab_pin.sym} 480 4450 0 0 {name=l81_N11_4 lab=vmid}
C {devices/lab_pin.sym} 520 4480 0 1 {name=l82_N11_4 lab=vmid}
C {devices/lab_pin.sym} 520 4420 0 1 {name=l83_N11_4 lab=vdd}
C {devices/lab_pin.sym} 520 4450 0 1 {name=l84_N11_4 lab=vdd}
C {pfet.sym} 800 4450 0 0 {name=N11_5 model=pmos_lvt l=40n nfin=4}
C {devices/lab_pin.sym} 780 4450 0 0 {name=l81_N11_5 lab=vmid}
C {devices/lab_pin.sym} 820 4480 0 1 {name=l82_N11_5 lab=vmid}
C {devices/lab_pin.sym} 820 4420 0 1 {name=l83_N11_5 lab=vdd}
C {devices/lab_pin.sym} 820 4450 0 1 {name=l84_N11_5 lab=vdd}
C {pfet.sym} 1100 4450 0 0 {name=N11_6 model=pmos_lvt l=40n nfin=4}
C {devices/lab_pin.sym} 1080 4450 0 0 {name=l81_N11_6 lab=vmid}
C {devices/lab_pin.sym} 1120 4480 0 1 {name=l82_N11_6 lab=vmid}
C {devices/lab_pin.sym} 1120 4420 0 1 {name=l83_N11_6 lab=vdd}
C {devices/lab_pin.sym} 1120 4450 0 1 {name=l84_N11_6 lab=vdd}
C {nfet.sym} 1400 4450 0 0 {name=N12_1 model=nmos_lvt l=40n nfin=6}
C {devices/lab_pin.sym} 1380 4450 0 0 {name=l85_N12_1 lab=na}
C {devices/lab_pin.sym} 1420 4420 0 1 {name=l86_N12_1 lab=vmid}
C {devices/lab_pin.sym} 1420 4480 0 1 {name=l87_N12_1 lab=vss}
C {devices/lab_pin.sym} 1420 4450 0 1 {name=l88_N12_1 lab=vss}
C {nfet.sym} 1700 4450 0 0 {name=N12_2 model=nmos_lvt l=40n nfin=6}
C {devices/lab_pin.sym} 1680 4450 0 0 {name=l85_N12_2 lab=na}
C {devices/lab_pin.sym} 1720 4420 0 1 {name=l86_N12_2 lab=vmid}
C {devices/lab_pin.sym} 1720 4480 0 1 {name=l87_N12_2 lab=vss}
C {devices/lab_pin.sym} 1720 4450 0 1 {name=l88_N12_2 lab=vss}
C {nfet.sym} -400 4700 0 0 {name=N12_3 model=nmos_lvt l=40n nfin=6}
C {devices/lab_pin.sym} -420 4700 0 0 {name=l85_N12_3 lab=na}
C {devices/lab_pin.sym} -380 4670 0 1 {name=l86_N12_3 lab=vmid}
C {devices/lab_pin.sym} -380 4730 0 1 {name=l87_N12_3 lab=vss}
C {devices/lab_pin.sym} -380 4700 0 1 {name=l88_N12_3 lab=vss}
C {nfet.sym} -100 4700 0 0 {name=N12_4 model=nmos_lvt l=40n nfin=6}
C {devices/lab_pin.sym} -120 4700 0 0 {name=l85_N12_4 lab=na}
C {devices/lab_pin.sym} -80 4670 0 1 {name=l86_N12_4 lab=vmid}
C {devices/lab_pin.sym} -80 4730 0 1 {name=l87_N12_4 lab=vss}
C {devices/lab_pin.sym} -80 4700 0 1 {name=l88_N12_4 lab=vss}
C {nfet.sym} 200 4700 0 0 {name=N12_5 model=nmos_lvt l=40n nfin=6}
C {devices/lab_pin.sym} 180 4700 0 0 {name=l85_N12_5 lab=na}
C {devices/lab_pin.sym} 220 4670 0 1 {name=l86_N12_5 lab=vmid}
C {devices/lab_pin.sym} 220 4730 0 1 {name=l87_N12_5 lab=vss}
C {devices/lab_pin.sym} 220 4700 0 1 {name=l88_N12_5 lab=vss}
C {nfet.sym} 500 4700 0 0 {name=N12_6 model=nmos_lvt l=40n nfin=6}
C {devices/lab_pin.sym} 480 4700 0 0 {name=l85_N12_6 lab=na}
C {devices/lab_pin.sym} 520 4670 0 1 {name=l86_N12_6 lab=vmid}
C {devices/lab_pin.sym} 520 4730 0 1 {name=l87_N12_6 lab=vss}
C {devices/lab_pin.sym} 520 4700 0 1 {name=l88_N12_6 lab=vss}
C {nfet.sym} 800 4700 0 0 {name=N12_7 model=nmos_lvt l=40n nfin=6}
C {devices/lab_pin.sym} 780 4700 0 0 {name=l85_N12_7 lab=na}
C {devices/lab_pin.sym} 820 4670 0 1 {name=l86_N12_7 lab=vmid}
C {devices/lab_pin.sym} 820 4730 0 1 {name=l87_N12_7 lab=vss}
C {devices/lab_pin.sym} 820 4700 0 1 {name=l88_N12_7 lab=vss}
C {nfet.sym} 1100 4700 0 0 {name=N12_8 model=nmos_lvt l=40n nfin=6}
C {devices/lab_pin.sym} 1080 4700 0 0 {name=l85_N12_8 lab=na}
C {devices/lab_pin.sym} 1120 4670 0 1 {name=l86_N12_8 lab=vmid}
C {devices/lab_pin.sym} 1120 4730 0 1 {name=l87_N12_8 lab=vss}
C {devices/lab_pin.sym} 1120 4700 0 1 {name=l88_N12_8 lab=vss}
