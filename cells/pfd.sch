v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=fb}
C {devices/ipin.sym} -400 60 0 0 {name=p10 lab=clr}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=up}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=upb}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=dn}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=dnb}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=wide}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=vss}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=xu}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=rst}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {nfet.sym} 240 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l5 lab=xu}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 lab=ref}
C {devices/lab_pin.sym} 260 30 0 1 {name=l7 lab=u_k1}
C {devices/lab_pin.sym} 260 0 0 1 {name=l8 lab=vss}
C {nfet.sym} 480 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l9 lab=u_k1}
C {devices/lab_pin.sym} 460 0 0 0 {name=l10 lab=xun}
C {devices/lab_pin.sym} 500 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 500 0 0 1 {name=l12 lab=vss}
C {pfet.sym} 720 0 0 0 {name=N4 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 740 30 0 1 {name=l13 lab=u_k2}
C {devices/lab_pin.sym} 700 0 0 0 {name=l14 lab=rst}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 740 0 0 1 {name=l16 lab=vdd}
C {pfet.sym} 960 0 0 0 {name=N5 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 980 30 0 1 {name=l17 lab=xu}
C {devices/lab_pin.sym} 940 0 0 0 {name=l18 lab=ref}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l19 lab=u_k2}
C {devices/lab_pin.sym} 980 0 0 1 {name=l20 lab=vdd}
C {pfet.sym} 1200 0 0 0 {name=N6 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l21 lab=xu}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l22 lab=xun}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l23 lab=u_k2}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l24 lab=vdd}
C {nfet.sym} 1440 0 0 0 {name=N7 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l25 lab=xun}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l26 lab=xu}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l28 lab=vss}
C {pfet.sym} 1680 0 0 0 {name=N8 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l29 lab=xun}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l30 lab=xu}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l32 lab=vdd}
C {nfet.sym} 0 200 0 0 {name=N9 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 170 0 1 {name=l33 lab=yu}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 lab=xu}
C {devices/lab_pin.sym} 20 230 0 1 {name=l35 lab=u_k3}
C {devices/lab_pin.sym} 20 200 0 1 {name=l36 lab=vss}
C {nfet.sym} 240 200 0 0 {name=N10 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 260 170 0 1 {name=l37 lab=u_k3}
C {devices/lab_pin.sym} 220 200 0 0 {name=l38 lab=ref}
C {devices/lab_pin.sym} 260 230 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 260 200 0 1 {name=l40 lab=vss}
C {nfet.sym} 480 200 0 0 {name=N11 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 500 170 0 1 {name=l41 lab=u_k3}
C {devices/lab_pin.sym} 460 200 0 0 {name=l42 lab=qu}
C {devices/lab_pin.sym} 500 230 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 500 200 0 1 {name=l44 lab=vss}
C {pfet.sym} 720 200 0 0 {name=N12 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 740 230 0 1 {name=l45 lab=yu}
C {devices/lab_pin.sym} 700 200 0 0 {name=l46 lab=xu}
C {devices/lab_pin.sym} 740 170 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 740 200 0 1 {name=l48 lab=vdd}
C {pfet.sym} 960 200 0 0 {name=N13 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 980 230 0 1 {name=l49 lab=u_k4}
C {devices/lab_pin.sym} 940 200 0 0 {name=l50 lab=ref}
C {devices/lab_pin.sym} 980 170 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 980 200 0 1 {name=l52 lab=vdd}
C {pfet.sym} 1200 200 0 0 {name=N14 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l53 lab=yu}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l54 lab=qu}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l55 lab=u_k4}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l56 lab=vdd}
C {nfet.sym} 1440 200 0 0 {name=N15 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1460 170 0 1 {name=l57 lab=qu}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l58 lab=yu}
C {devices/lab_pin.sym} 1460 230 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1460 200 0 1 {name=l60 lab=vss}
C {pfet.sym} 1680 200 0 0 {name=N16 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l61 lab=qu}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l62 lab=yu}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1700 200 0 1 {name=l64 lab=vdd}
C {nfet.sym} 0 400 0 0 {name=N17 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 370 0 1 {name=l65 lab=xd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l66 lab=rst}
C {devices/lab_pin.sym} 20 430 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l68 lab=vss}
C {nfet.sym} 240 400 0 0 {name=N18 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 260 370 0 1 {name=l69 lab=xd}
C {devices/lab_pin.sym} 220 400 0 0 {name=l70 lab=fb}
C {devices/lab_pin.sym} 260 430 0 1 {name=l71 lab=d_k1}
C {devices/lab_pin.sym} 260 400 0 1 {name=l72 lab=vss}
C {nfet.sym} 480 400 0 0 {name=N19 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 500 370 0 1 {name=l73 lab=d_k1}
C {devices/lab_pin.sym} 460 400 0 0 {name=l74 lab=xdn}
C {devices/lab_pin.sym} 500 430 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 500 400 0 1 {name=l76 lab=vss}
C {pfet.sym} 720 400 0 0 {name=N20 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 740 430 0 1 {name=l77 lab=d_k2}
C {devices/lab_pin.sym} 700 400 0 0 {name=l78 lab=rst}
C {devices/lab_pin.sym} 740 370 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 740 400 0 1 {name=l80 lab=vdd}
C {pfet.sym} 960 400 0 0 {name=N21 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 980 430 0 1 {name=l81 lab=xd}
C {devices/lab_pin.sym} 940 400 0 0 {name=l82 lab=fb}
C {devices/lab_pin.sym} 980 370 0 1 {name=l83 lab=d_k2}
C {devices/lab_pin.sym} 980 400 0 1 {name=l84 lab=vdd}
C {pfet.sym} 1200 400 0 0 {name=N22 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l85 lab=xd}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l86 lab=xdn}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l87 lab=d_k2}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l88 lab=vdd}
C {nfet.sym} 1440 400 0 0 {name=N23 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1460 370 0 1 {name=l89 lab=xdn}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l90 lab=xd}
C {devices/lab_pin.sym} 1460 430 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1460 400 0 1 {name=l92 lab=vss}
C {pfet.sym} 1680 400 0 0 {name=N24 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 430 0 1 {name=l93 lab=xdn}
C {devices/lab_pin.sym} 1660 400 0 0 {name=l94 lab=xd}
C {devices/lab_pin.sym} 1700 370 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 1700 400 0 1 {name=l96 lab=vdd}
C {nfet.sym} 0 600 0 0 {name=N25 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 570 0 1 {name=l97 lab=yd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l98 lab=xd}
C {devices/lab_pin.sym} 20 630 0 1 {name=l99 lab=d_k3}
C {devices/lab_pin.sym} 20 600 0 1 {name=l100 lab=vss}
C {nfet.sym} 240 600 0 0 {name=N26 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 260 570 0 1 {name=l101 lab=d_k3}
C {devices/lab_pin.sym} 220 600 0 0 {name=l102 lab=fb}
C {devices/lab_pin.sym} 260 630 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 260 600 0 1 {name=l104 lab=vss}
C {nfet.sym} 480 600 0 0 {name=N27 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 500 570 0 1 {name=l105 lab=d_k3}
C {devices/lab_pin.sym} 460 600 0 0 {name=l106 lab=qd}
C {devices/lab_pin.sym} 500 630 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 500 600 0 1 {name=l108 lab=vss}
C {pfet.sym} 720 600 0 0 {name=N28 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 740 630 0 1 {name=l109 lab=yd}
C {devices/lab_pin.sym} 700 600 0 0 {name=l110 lab=xd}
C {devices/lab_pin.sym} 740 570 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 740 600 0 1 {name=l112 lab=vdd}
C {pfet.sym} 960 600 0 0 {name=N29 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 980 630 0 1 {name=l113 lab=d_k4}
C {devices/lab_pin.sym} 940 600 0 0 {name=l114 lab=fb}
C {devices/lab_pin.sym} 980 570 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 980 600 0 1 {name=l116 lab=vdd}
C {pfet.sym} 1200 600 0 0 {name=N30 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l117 lab=yd}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l118 lab=qd}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l119 lab=d_k4}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l120 lab=vdd}
C {nfet.sym} 1440 600 0 0 {name=N31 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1460 570 0 1 {name=l121 lab=qd}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l122 lab=yd}
C {devices/lab_pin.sym} 1460 630 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1460 600 0 1 {name=l124 lab=vss}
C {pfet.sym} 1680 600 0 0 {name=N32 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1700 630 0 1 {name=l125 lab=qd}
C {devices/lab_pin.sym} 1660 600 0 0 {name=l126 lab=yd}
C {devices/lab_pin.sym} 1700 570 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 1700 600 0 1 {name=l128 lab=vdd}
C {pfet.sym} 0 800 0 0 {name=N33 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 830 0 1 {name=l129 lab=rstn}
C {devices/lab_pin.sym} -20 800 0 0 {name=l130 lab=qu}
C {devices/lab_pin.sym} 20 770 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 20 800 0 1 {name=l132 lab=vdd}
C {pfet.sym} 240 800 0 0 {name=N34 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 260 830 0 1 {name=l133 lab=rstn}
C {devices/lab_pin.sym} 220 800 0 0 {name=l134 lab=qd}
C {devices/lab_pin.sym} 260 770 0 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 260 800 0 1 {name=l136 lab=vdd}
C {nfet.sym} 480 800 0 0 {name=N35 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 500 770 0 1 {name=l137 lab=rstn}
C {devices/lab_pin.sym} 460 800 0 0 {name=l138 lab=qu}
C {devices/lab_pin.sym} 500 830 0 1 {name=l139 lab=g1_n}
C {devices/lab_pin.sym} 500 800 0 1 {name=l140 lab=vss}
C {nfet.sym} 720 800 0 0 {name=N36 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 740 770 0 1 {name=l141 lab=g1_n}
C {devices/lab_pin.sym} 700 800 0 0 {name=l142 lab=qd}
C {devices/lab_pin.sym} 740 830 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 740 800 0 1 {name=l144 lab=vss}
C {nfet.sym} 960 800 0 0 {name=N37 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 980 770 0 1 {name=l145 lab=rst}
C {devices/lab_pin.sym} 940 800 0 0 {name=l146 lab=rstn}
C {devices/lab_pin.sym} 980 830 0 1 {name=l147 lab=rs_n}
C {devices/lab_pin.sym} 980 800 0 1 {name=l148 lab=vss}
C {pfet.sym} 1200 800 0 0 {name=N38 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l149 lab=rst}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l150 lab=rstn}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l152 lab=vdd}
C {nfet.sym} 1440 800 0 0 {name=N39 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1460 770 0 1 {name=l153 lab=ou_a}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l154 lab=qu}
C {devices/lab_pin.sym} 1460 830 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 1460 800 0 1 {name=l156 lab=vss}
C {pfet.sym} 1680 800 0 0 {name=N40 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1700 830 0 1 {name=l157 lab=ou_a}
C {devices/lab_pin.sym} 1660 800 0 0 {name=l158 lab=qu}
C {devices/lab_pin.sym} 1700 770 0 1 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 1700 800 0 1 {name=l160 lab=vdd}
C {nfet.sym} 0 1000 0 0 {name=N41 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 20 970 0 1 {name=l161 lab=up}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l162 lab=ou_a}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l164 lab=vss}
C {pfet.sym} 240 1000 0 0 {name=N42 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 260 1030 0 1 {name=l165 lab=up}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l166 lab=ou_a}
C {devices/lab_pin.sym} 260 970 0 1 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 260 1000 0 1 {name=l168 lab=vdd}
C {nfet.sym} 480 1000 0 0 {name=N43 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 500 970 0 1 {name=l169 lab=qu}
C {devices/lab_pin.sym} 460 1000 0 0 {name=l170 lab=vdd}
C {devices/lab_pin.sym} 500 1030 0 1 {name=l171 lab=ou_t}
C {devices/lab_pin.sym} 500 1000 0 1 {name=l172 lab=vss}
C {pfet.sym} 720 1000 0 0 {name=N44 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 740 1030 0 1 {name=l173 lab=qu}
C {devices/lab_pin.sym} 700 1000 0 0 {name=l174 lab=vss}
C {devices/lab_pin.sym} 740 970 0 1 {name=l175 lab=ou_t}
C {devices/lab_pin.sym} 740 1000 0 1 {name=l176 lab=vdd}
C {nfet.sym} 960 1000 0 0 {name=N45 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 980 970 0 1 {name=l177 lab=upb}
C {devices/lab_pin.sym} 940 1000 0 0 {name=l178 lab=ou_t}
C {devices/lab_pin.sym} 980 1030 0 1 {name=l179 lab=vss}
C {devices/lab_pin.sym} 980 1000 0 1 {name=l180 lab=vss}
C {pfet.sym} 1200 1000 0 0 {name=N46 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l181 lab=upb}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l182 lab=ou_t}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l184 lab=vdd}
C {nfet.sym} 1440 1000 0 0 {name=N47 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1460 970 0 1 {name=l185 lab=od_a}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l186 lab=qd}
C {devices/lab_pin.sym} 1460 1030 0 1 {name=l187 lab=vss}
C {devices/lab_pin.sym} 1460 1000 0 1 {name=l188 lab=vss}
C {pfet.sym} 1680 1000 0 0 {name=N48 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1700 1030 0 1 {name=l189 lab=od_a}
C {devices/lab_pin.sym} 1660 1000 0 0 {name=l190 lab=qd}
C {devices/lab_pin.sym} 1700 970 0 1 {name=l191 lab=vdd}
C {devices/lab_pin.sym} 1700 1000 0 1 {name=l192 lab=vdd}
C {nfet.sym} 0 1200 0 0 {name=N49 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l193 lab=dn}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l194 lab=od_a}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l195 lab=vss}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l196 lab=vss}
C {pfet.sym} 240 1200 0 0 {name=N50 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 260 1230 0 1 {name=l197 lab=dn}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l198 lab=od_a}
C {devices/lab_pin.sym} 260 1170 0 1 {name=l199 lab=vdd}
C {devices/lab_pin.sym} 260 1200 0 1 {name=l200 lab=vdd}
C {nfet.sym} 480 1200 0 0 {name=N51 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 500 1170 0 1 {name=l201 lab=qd}
C {devices/lab_pin.sym} 460 1200 0 0 {name=l202 lab=vdd}
C {devices/lab_pin.sym} 500 1230 0 1 {name=l203 lab=od_t}
C {devices/lab_pin.sym} 500 1200 0 1 {name=l204 lab=vss}
C {pfet.sym} 720 1200 0 0 {name=N52 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 740 1230 0 1 {name=l205 lab=qd}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l206 lab=vss}
C {devices/lab_pin.sym} 740 1170 0 1 {name=l207 lab=od_t}
C {devices/lab_pin.sym} 740 1200 0 1 {name=l208 lab=vdd}
C {nfet.sym} 960 1200 0 0 {name=N53 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 980 1170 0 1 {name=l209 lab=dnb}
C {devices/lab_pin.sym} 940 1200 0 0 {name=l210 lab=od_t}
C {devices/lab_pin.sym} 980 1230 0 1 {name=l211 lab=vss}
C {devices/lab_pin.sym} 980 1200 0 1 {name=l212 lab=vss}
C {pfet.sym} 1200 1200 0 0 {name=N54 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l213 lab=dnb}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l214 lab=od_t}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l215 lab=vdd}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l216 lab=vdd}
C {pfet.sym} 1440 1200 0 0 {name=N55 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1460 1230 0 1 {name=l217 lab=orv}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l218 lab=yu}
C {devices/lab_pin.sym} 1460 1170 0 1 {name=l219 lab=vdd}
C {devices/lab_pin.sym} 1460 1200 0 1 {name=l220 lab=vdd}
C {pfet.sym} 1680 1200 0 0 {name=N56 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 1230 0 1 {name=l221 lab=orv}
C {devices/lab_pin.sym} 1660 1200 0 0 {name=l222 lab=yd}
C {devices/lab_pin.sym} 1700 1170 0 1 {name=l223 lab=vdd}
C {devices/lab_pin.sym} 1700 1200 0 1 {name=l224 lab=vdd}
C {nfet.sym} 0 1400 0 0 {name=N57 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l225 lab=orv}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l226 lab=yu}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l227 lab=g2_n}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l228 lab=vss}
C {nfet.sym} 240 1400 0 0 {name=N58 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 260 1370 0 1 {name=l229 lab=g2_n}
C {devices/lab_pin.sym} 220 1400 0 0 {name=l230 lab=yd}
C {devices/lab_pin.sym} 260 1430 0 1 {name=l231 lab=vss}
C {devices/lab_pin.sym} 260 1400 0 1 {name=l232 lab=vss}
C {nfet.sym} 480 1400 0 0 {name=N59 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 500 1370 0 1 {name=l233 lab=dl1}
C {devices/lab_pin.sym} 460 1400 0 0 {name=l234 lab=orv}
C {devices/lab_pin.sym} 500 1430 0 1 {name=l235 lab=vss}
C {devices/lab_pin.sym} 500 1400 0 1 {name=l236 lab=vss}
C {pfet.sym} 720 1400 0 0 {name=N60 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 740 1430 0 1 {name=l237 lab=dl1}
C {devices/lab_pin.sym} 700 1400 0 0 {name=l238 lab=orv}
C {devices/lab_pin.sym} 740 1370 0 1 {name=l239 lab=vdd}
C {devices/lab_pin.sym} 740 1400 0 1 {name=l240 lab=vdd}
C {devices/capa.sym} 960 1400 0 0 {name=C61 value="\{0.75f*cscale\}" m=1}
C {devices/lab_pin.sym} 960 1370 0 0 {name=l241 lab=dl1}
C {devices/lab_pin.sym} 960 1430 0 0 {name=l242 lab=vss}
C {nfet.sym} 1200 1400 0 0 {name=N62 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1220 1370 0 1 {name=l243 lab=dl2}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l244 lab=dl1}
C {devices/lab_pin.sym} 1220 1430 0 1 {name=l245 lab=vss}
C {devices/lab_pin.sym} 1220 1400 0 1 {name=l246 lab=vss}
C {pfet.sym} 1440 1400 0 0 {name=N63 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1460 1430 0 1 {name=l247 lab=dl2}
C {devices/lab_pin.sym} 1420 1400 0 0 {name=l248 lab=dl1}
C {devices/lab_pin.sym} 1460 1370 0 1 {name=l249 lab=vdd}
C {devices/lab_pin.sym} 1460 1400 0 1 {name=l250 lab=vdd}
C {devices/capa.sym} 1680 1400 0 0 {name=C64 value="\{0.75f*cscale\}" m=1}
C {devices/lab_pin.sym} 1680 1370 0 0 {name=l251 lab=dl2}
C {devices/lab_pin.sym} 1680 1430 0 0 {name=l252 lab=vss}
C {nfet.sym} 0 1600 0 0 {name=N65 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l253 lab=dl3}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l254 lab=dl2}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l255 lab=vss}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l256 lab=vss}
C {pfet.sym} 240 1600 0 0 {name=N66 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 260 1630 0 1 {name=l257 lab=dl3}
C {devices/lab_pin.sym} 220 1600 0 0 {name=l258 lab=dl2}
C {devices/lab_pin.sym} 260 1570 0 1 {name=l259 lab=vdd}
C {devices/lab_pin.sym} 260 1600 0 1 {name=l260 lab=vdd}
C {devices/capa.sym} 480 1600 0 0 {name=C67 value="\{0.75f*cscale\}" m=1}
C {devices/lab_pin.sym} 480 1570 0 0 {name=l261 lab=dl3}
C {devices/lab_pin.sym} 480 1630 0 0 {name=l262 lab=vss}
C {nfet.sym} 720 1600 0 0 {name=N68 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 740 1570 0 1 {name=l263 lab=dl4}
C {devices/lab_pin.sym} 700 1600 0 0 {name=l264 lab=dl3}
C {devices/lab_pin.sym} 740 1630 0 1 {name=l265 lab=vss}
C {devices/lab_pin.sym} 740 1600 0 1 {name=l266 lab=vss}
C {pfet.sym} 960 1600 0 0 {name=N69 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 980 1630 0 1 {name=l267 lab=dl4}
C {devices/lab_pin.sym} 940 1600 0 0 {name=l268 lab=dl3}
C {devices/lab_pin.sym} 980 1570 0 1 {name=l269 lab=vdd}
C {devices/lab_pin.sym} 980 1600 0 1 {name=l270 lab=vdd}
C {devices/capa.sym} 1200 1600 0 0 {name=C70 value="\{0.75f*cscale\}" m=1}
C {devices/lab_pin.sym} 1200 1570 0 0 {name=l271 lab=dl4}
C {devices/lab_pin.sym} 1200 1630 0 0 {name=l272 lab=vss}
C {nfet.sym} 1440 1600 0 0 {name=N71 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1460 1570 0 1 {name=l273 lab=dl5}
C {devices/lab_pin.sym} 1420 1600 0 0 {name=l274 lab=dl4}
C {devices/lab_pin.sym} 1460 1630 0 1 {name=l275 lab=vss}
C {devices/lab_pin.sym} 1460 1600 0 1 {name=l276 lab=vss}
C {pfet.sym} 1680 1600 0 0 {name=N72 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 1630 0 1 {name=l277 lab=dl5}
C {devices/lab_pin.sym} 1660 1600 0 0 {name=l278 lab=dl4}
C {devices/lab_pin.sym} 1700 1570 0 1 {name=l279 lab=vdd}
C {devices/lab_pin.sym} 1700 1600 0 1 {name=l280 lab=vdd}
C {devices/capa.sym} 0 1800 0 0 {name=C73 value="\{0.75f*cscale\}" m=1}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l281 lab=dl5}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l282 lab=vss}
C {nfet.sym} 240 1800 0 0 {name=N74 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 260 1770 0 1 {name=l283 lab=dl6}
C {devices/lab_pin.sym} 220 1800 0 0 {name=l284 lab=dl5}
C {devices/lab_pin.sym} 260 1830 0 1 {name=l285 lab=vss}
C {devices/lab_pin.sym} 260 1800 0 1 {name=l286 lab=vss}
C {pfet.sym} 480 1800 0 0 {name=N75 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 500 1830 0 1 {name=l287 lab=dl6}
C {devices/lab_pin.sym} 460 1800 0 0 {name=l288 lab=dl5}
C {devices/lab_pin.sym} 500 1770 0 1 {name=l289 lab=vdd}
C {devices/lab_pin.sym} 500 1800 0 1 {name=l290 lab=vdd}
C {devices/capa.sym} 720 1800 0 0 {name=C76 value="\{0.75f*cscale\}" m=1}
C {devices/lab_pin.sym} 720 1770 0 0 {name=l291 lab=dl6}
C {devices/lab_pin.sym} 720 1830 0 0 {name=l292 lab=vss}
C {pfet.sym} 960 1800 0 0 {name=N77 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 980 1830 0 1 {name=l293 lab=sn}
C {devices/lab_pin.sym} 940 1800 0 0 {name=l294 lab=orv}
C {devices/lab_pin.sym} 980 1770 0 1 {name=l295 lab=vdd}
C {devices/lab_pin.sym} 980 1800 0 1 {name=l296 lab=vdd}
C {pfet.sym} 1200 1800 0 0 {name=N78 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1220 1830 0 1 {name=l297 lab=sn}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l298 lab=dl6}
C {devices/lab_pin.sym} 1220 1770 0 1 {name=l299 lab=vdd}
C {devices/lab_pin.sym} 1220 1800 0 1 {name=l300 lab=vdd}
C {nfet.sym} 1440 1800 0 0 {name=N79 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1460 1770 0 1 {name=l301 lab=sn}
C {devices/lab_pin.sym} 1420 1800 0 0 {name=l302 lab=orv}
C {devices/lab_pin.sym} 1460 1830 0 1 {name=l303 lab=g3_n}
C {devices/lab_pin.sym} 1460 1800 0 1 {name=l304 lab=vss}
C {nfet.sym} 1680 1800 0 0 {name=N80 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1700 1770 0 1 {name=l305 lab=g3_n}
C {devices/lab_pin.sym} 1660 1800 0 0 {name=l306 lab=dl6}
C {devices/lab_pin.sym} 1700 1830 0 1 {name=l307 lab=vss}
C {devices/lab_pin.sym} 1700 1800 0 1 {name=l308 lab=vss}
C {nfet.sym} 0 2000 0 0 {name=N81 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l309 lab=s}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l310 lab=sn}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l311 lab=vss}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l312 lab=vss}
C {pfet.sym} 240 2000 0 0 {name=N82 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 260 2030 0 1 {name=l313 lab=s}
C {devices/lab_pin.sym} 220 2000 0 0 {name=l314 lab=sn}
C {devices/lab_pin.sym} 260 1970 0 1 {name=l315 lab=vdd}
C {devices/lab_pin.sym} 260 2000 0 1 {name=l316 lab=vdd}
C {nfet.sym} 480 2000 0 0 {name=N83 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 500 1970 0 1 {name=l317 lab=rc1}
C {devices/lab_pin.sym} 460 2000 0 0 {name=l318 lab=ref}
C {devices/lab_pin.sym} 500 2030 0 1 {name=l319 lab=vss}
C {devices/lab_pin.sym} 500 2000 0 1 {name=l320 lab=vss}
C {pfet.sym} 720 2000 0 0 {name=N84 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 740 2030 0 1 {name=l321 lab=rc1}
C {devices/lab_pin.sym} 700 2000 0 0 {name=l322 lab=ref}
C {devices/lab_pin.sym} 740 1970 0 1 {name=l323 lab=vdd}
C {devices/lab_pin.sym} 740 2000 0 1 {name=l324 lab=vdd}
C {devices/capa.sym} 960 2000 0 0 {name=C85 value="\{1f*cscale\}" m=1}
C {devices/lab_pin.sym} 960 1970 0 0 {name=l325 lab=rc1}
C {devices/lab_pin.sym} 960 2030 0 0 {name=l326 lab=vss}
C {nfet.sym} 1200 2000 0 0 {name=N86 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1220 1970 0 1 {name=l327 lab=rc2}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l328 lab=rc1}
C {devices/lab_pin.sym} 1220 2030 0 1 {name=l329 lab=vss}
C {devices/lab_pin.sym} 1220 2000 0 1 {name=l330 lab=vss}
C {pfet.sym} 1440 2000 0 0 {name=N87 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1460 2030 0 1 {name=l331 lab=rc2}
C {devices/lab_pin.sym} 1420 2000 0 0 {name=l332 lab=rc1}
C {devices/lab_pin.sym} 1460 1970 0 1 {name=l333 lab=vdd}
C {devices/lab_pin.sym} 1460 2000 0 1 {name=l334 lab=vdd}
C {devices/capa.sym} 1680 2000 0 0 {name=C88 value="\{1f*cscale\}" m=1}
C {devices/lab_pin.sym} 1680 1970 0 0 {name=l335 lab=rc2}
C {devices/lab_pin.sym} 1680 2030 0 0 {name=l336 lab=vss}
C {nfet.sym} 0 2200 0 0 {name=N89 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l337 lab=rc3}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l338 lab=rc2}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l339 lab=vss}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l340 lab=vss}
C {pfet.sym} 240 2200 0 0 {name=N90 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 260 2230 0 1 {name=l341 lab=rc3}
C {devices/lab_pin.sym} 220 2200 0 0 {name=l342 lab=rc2}
C {devices/lab_pin.sym} 260 2170 0 1 {name=l343 lab=vdd}
C {devices/lab_pin.sym} 260 2200 0 1 {name=l344 lab=vdd}
C {devices/capa.sym} 480 2200 0 0 {name=C91 value="\{1f*cscale\}" m=1}
C {devices/lab_pin.sym} 480 2170 0 0 {name=l345 lab=rc3}
C {devices/lab_pin.sym} 480 2230 0 0 {name=l346 lab=vss}
C {nfet.sym} 720 2200 0 0 {name=N92 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 740 2170 0 1 {name=l347 lab=rc4}
C {devices/lab_pin.sym} 700 2200 0 0 {name=l348 lab=rc3}
C {devices/lab_pin.sym} 740 2230 0 1 {name=l349 lab=vss}
C {devices/lab_pin.sym} 740 2200 0 1 {name=l350 lab=vss}
C {pfet.sym} 960 2200 0 0 {name=N93 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 980 2230 0 1 {name=l351 lab=rc4}
C {devices/lab_pin.sym} 940 2200 0 0 {name=l352 lab=rc3}
C {devices/lab_pin.sym} 980 2170 0 1 {name=l353 lab=vdd}
C {devices/lab_pin.sym} 980 2200 0 1 {name=l354 lab=vdd}
C {devices/capa.sym} 1200 2200 0 0 {name=C94 value="\{1f*cscale\}" m=1}
C {devices/lab_pin.sym} 1200 2170 0 0 {name=l355 lab=rc4}
C {devices/lab_pin.sym} 1200 2230 0 0 {name=l356 lab=vss}
C {nfet.sym} 1440 2200 0 0 {name=N95 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1460 2170 0 1 {name=l357 lab=rc5}
C {devices/lab_pin.sym} 1420 2200 0 0 {name=l358 lab=rc4}
C {devices/lab_pin.sym} 1460 2230 0 1 {name=l359 lab=vss}
C {devices/lab_pin.sym} 1460 2200 0 1 {name=l360 lab=vss}
C {pfet.sym} 1680 2200 0 0 {name=N96 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 2230 0 1 {name=l361 lab=rc5}
C {devices/lab_pin.sym} 1660 2200 0 0 {name=l362 lab=rc4}
C {devices/lab_pin.sym} 1700 2170 0 1 {name=l363 lab=vdd}
C {devices/lab_pin.sym} 1700 2200 0 1 {name=l364 lab=vdd}
C {devices/capa.sym} 0 2400 0 0 {name=C97 value="\{1f*cscale\}" m=1}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l365 lab=rc5}
C {devices/lab_pin.sym} 0 2430 0 0 {name=l366 lab=vss}
C {nfet.sym} 240 2400 0 0 {name=N98 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 260 2370 0 1 {name=l367 lab=rc6}
C {devices/lab_pin.sym} 220 2400 0 0 {name=l368 lab=rc5}
C {devices/lab_pin.sym} 260 2430 0 1 {name=l369 lab=vss}
C {devices/lab_pin.sym} 260 2400 0 1 {name=l370 lab=vss}
C {pfet.sym} 480 2400 0 0 {name=N99 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 500 2430 0 1 {name=l371 lab=rc6}
C {devices/lab_pin.sym} 460 2400 0 0 {name=l372 lab=rc5}
C {devices/lab_pin.sym} 500 2370 0 1 {name=l373 lab=vdd}
C {devices/lab_pin.sym} 500 2400 0 1 {name=l374 lab=vdd}
C {devices/capa.sym} 720 2400 0 0 {name=C100 value="\{1f*cscale\}" m=1}
C {devices/lab_pin.sym} 720 2370 0 0 {name=l375 lab=rc6}
C {devices/lab_pin.sym} 720 2430 0 0 {name=l376 lab=vss}
C {nfet.sym} 960 2400 0 0 {name=N101 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 980 2370 0 1 {name=l377 lab=rc7}
C {devices/lab_pin.sym} 940 2400 0 0 {name=l378 lab=rc6}
C {devices/lab_pin.sym} 980 2430 0 1 {name=l379 lab=vss}
C {devices/lab_pin.sym} 980 2400 0 1 {name=l380 lab=vss}
C {pfet.sym} 1200 2400 0 0 {name=N102 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1220 2430 0 1 {name=l381 lab=rc7}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l382 lab=rc6}
C {devices/lab_pin.sym} 1220 2370 0 1 {name=l383 lab=vdd}
C {devices/lab_pin.sym} 1220 2400 0 1 {name=l384 lab=vdd}
C {devices/capa.sym} 1440 2400 0 0 {name=C103 value="\{1f*cscale\}" m=1}
C {devices/lab_pin.sym} 1440 2370 0 0 {name=l385 lab=rc7}
C {devices/lab_pin.sym} 1440 2430 0 0 {name=l386 lab=vss}
C {pfet.sym} 1680 2400 0 0 {name=N104 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 2430 0 1 {name=l387 lab=cln}
C {devices/lab_pin.sym} 1660 2400 0 0 {name=l388 lab=rc4}
C {devices/lab_pin.sym} 1700 2370 0 1 {name=l389 lab=vdd}
C {devices/lab_pin.sym} 1700 2400 0 1 {name=l390 lab=vdd}
C {pfet.sym} 0 2600 0 0 {name=N105 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l391 lab=cln}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l392 lab=rc7}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l393 lab=vdd}
C {devices/lab_pin.sym} 20 2600 0 1 {name=l394 lab=vdd}
C {nfet.sym} 240 2600 0 0 {name=N106 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 260 2570 0 1 {name=l395 lab=cln}
C {devices/lab_pin.sym} 220 2600 0 0 {name=l396 lab=rc4}
C {devices/lab_pin.sym} 260 2630 0 1 {name=l397 lab=g4_n}
C {devices/lab_pin.sym} 260 2600 0 1 {name=l398 lab=vss}
C {nfet.sym} 480 2600 0 0 {name=N107 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 500 2570 0 1 {name=l399 lab=g4_n}
C {devices/lab_pin.sym} 460 2600 0 0 {name=l400 lab=rc7}
C {devices/lab_pin.sym} 500 2630 0 1 {name=l401 lab=vss}
C {devices/lab_pin.sym} 500 2600 0 1 {name=l402 lab=vss}
C {nfet.sym} 720 2600 0 0 {name=N108 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 740 2570 0 1 {name=l403 lab=fbd}
C {devices/lab_pin.sym} 700 2600 0 0 {name=l404 lab=fb}
C {devices/lab_pin.sym} 740 2630 0 1 {name=l405 lab=vss}
C {devices/lab_pin.sym} 740 2600 0 1 {name=l406 lab=vss}
C {pfet.sym} 960 2600 0 0 {name=N109 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 980 2630 0 1 {name=l407 lab=fbd}
C {devices/lab_pin.sym} 940 2600 0 0 {name=l408 lab=fb}
C {devices/lab_pin.sym} 980 2570 0 1 {name=l409 lab=vdd}
C {devices/lab_pin.sym} 980 2600 0 1 {name=l410 lab=vdd}
C {nfet.sym} 1200 2600 0 0 {name=N110 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1220 2570 0 1 {name=l411 lab=wb}
C {devices/lab_pin.sym} 1180 2600 0 0 {name=l412 lab=s}
C {devices/lab_pin.sym} 1220 2630 0 1 {name=l413 lab=vss}
C {devices/lab_pin.sym} 1220 2600 0 1 {name=l414 lab=vss}
C {nfet.sym} 1440 2600 0 0 {name=N111 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1460 2570 0 1 {name=l415 lab=wb}
C {devices/lab_pin.sym} 1420 2600 0 0 {name=l416 lab=w}
C {devices/lab_pin.sym} 1460 2630 0 1 {name=l417 lab=g5_n}
C {devices/lab_pin.sym} 1460 2600 0 1 {name=l418 lab=vss}
C {nfet.sym} 1680 2600 0 0 {name=N112 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1700 2570 0 1 {name=l419 lab=g5_n}
C {devices/lab_pin.sym} 1660 2600 0 0 {name=l420 lab=cln}
C {devices/lab_pin.sym} 1700 2630 0 1 {name=l421 lab=vss}
C {devices/lab_pin.sym} 1700 2600 0 1 {name=l422 lab=vss}
C {pfet.sym} 0 2800 0 0 {name=N113 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 2830 0 1 {name=l423 lab=g5_p}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l424 lab=s}
C {devices/lab_pin.sym} 20 2770 0 1 {name=l425 lab=vdd}
C {devices/lab_pin.sym} 20 2800 0 1 {name=l426 lab=vdd}
C {pfet.sym} 240 2800 0 0 {name=N114 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 260 2830 0 1 {name=l427 lab=wb}
C {devices/lab_pin.sym} 220 2800 0 0 {name=l428 lab=w}
C {devices/lab_pin.sym} 260 2770 0 1 {name=l429 lab=g5_p}
C {devices/lab_pin.sym} 260 2800 0 1 {name=l430 lab=vdd}
C {pfet.sym} 480 2800 0 0 {name=N115 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 500 2830 0 1 {name=l431 lab=wb}
C {devices/lab_pin.sym} 460 2800 0 0 {name=l432 lab=cln}
C {devices/lab_pin.sym} 500 2770 0 1 {name=l433 lab=g5_p}
C {devices/lab_pin.sym} 500 2800 0 1 {name=l434 lab=vdd}
C {nfet.sym} 720 2800 0 0 {name=N116 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 740 2770 0 1 {name=l435 lab=w}
C {devices/lab_pin.sym} 700 2800 0 0 {name=l436 lab=wb}
C {devices/lab_pin.sym} 740 2830 0 1 {name=l437 lab=vss}
C {devices/lab_pin.sym} 740 2800 0 1 {name=l438 lab=vss}
C {pfet.sym} 960 2800 0 0 {name=N117 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 980 2830 0 1 {name=l439 lab=w}
C {devices/lab_pin.sym} 940 2800 0 0 {name=l440 lab=wb}
C {devices/lab_pin.sym} 980 2770 0 1 {name=l441 lab=vdd}
C {devices/lab_pin.sym} 980 2800 0 1 {name=l442 lab=vdd}
C {nfet.sym} 1200 2800 0 0 {name=N118 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 2770 0 1 {name=l443 lab=wide}
C {devices/lab_pin.sym} 1180 2800 0 0 {name=l444 lab=wb}
C {devices/lab_pin.sym} 1220 2830 0 1 {name=l445 lab=vss}
C {devices/lab_pin.sym} 1220 2800 0 1 {name=l446 lab=vss}
C {pfet.sym} 1440 2800 0 0 {name=N119 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1460 2830 0 1 {name=l447 lab=wide}
C {devices/lab_pin.sym} 1420 2800 0 0 {name=l448 lab=wb}
C {devices/lab_pin.sym} 1460 2770 0 1 {name=l449 lab=vdd}
C {devices/lab_pin.sym} 1460 2800 0 1 {name=l450 lab=vdd}
C {devices/capa.sym} 0 3100 0 0 {name=CW1 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 0 3070 0 0 {name=l451 lab=xu}
C {devices/lab_pin.sym} 0 3130 0 0 {name=l452 lab=vss}
C {devices/capa.sym} 240 3100 0 0 {name=CW2 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 240 3070 0 0 {name=l453 lab=rst}
C {devices/lab_pin.sym} 240 3130 0 0 {name=l454 lab=vss}
C {devices/capa.sym} 480 3100 0 0 {name=CW3 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 480 3070 0 0 {name=l455 lab=u_k1}
C {devices/lab_pin.sym} 480 3130 0 0 {name=l456 lab=vss}
C {devices/capa.sym} 720 3100 0 0 {name=CW4 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 720 3070 0 0 {name=l457 lab=xun}
C {devices/lab_pin.sym} 720 3130 0 0 {name=l458 lab=vss}
C {devices/capa.sym} 960 3100 0 0 {name=CW5 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 960 3070 0 0 {name=l459 lab=u_k2}
C {devices/lab_pin.sym} 960 3130 0 0 {name=l460 lab=vss}
C {devices/capa.sym} 1200 3100 0 0 {name=CW6 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1200 3070 0 0 {name=l461 lab=yu}
C {devices/lab_pin.sym} 1200 3130 0 0 {name=l462 lab=vss}
C {devices/capa.sym} 1440 3100 0 0 {name=CW7 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1440 3070 0 0 {name=l463 lab=u_k3}
C {devices/lab_pin.sym} 1440 3130 0 0 {name=l464 lab=vss}
C {devices/capa.sym} 1680 3100 0 0 {name=CW8 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1680 3070 0 0 {name=l465 lab=qu}
C {devices/lab_pin.sym} 1680 3130 0 0 {name=l466 lab=vss}
C {devices/capa.sym} 0 3250 0 0 {name=CW9 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 0 3220 0 0 {name=l467 lab=u_k4}
C {devices/lab_pin.sym} 0 3280 0 0 {name=l468 lab=vss}
C {devices/capa.sym} 240 3250 0 0 {name=CW10 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 240 3220 0 0 {name=l469 lab=xd}
C {devices/lab_pin.sym} 240 3280 0 0 {name=l470 lab=vss}
C {devices/capa.sym} 480 3250 0 0 {name=CW11 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 480 3220 0 0 {name=l471 lab=d_k1}
C {devices/lab_pin.sym} 480 3280 0 0 {name=l472 lab=vss}
C {devices/capa.sym} 720 3250 0 0 {name=CW12 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 720 3220 0 0 {name=l473 lab=xdn}
C {devices/lab_pin.sym} 720 3280 0 0 {name=l474 lab=vss}
C {devices/capa.sym} 960 3250 0 0 {name=CW13 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 960 3220 0 0 {name=l475 lab=d_k2}
C {devices/lab_pin.sym} 960 3280 0 0 {name=l476 lab=vss}
C {devices/capa.sym} 1200 3250 0 0 {name=CW14 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1200 3220 0 0 {name=l477 lab=yd}
C {devices/lab_pin.sym} 1200 3280 0 0 {name=l478 lab=vss}
C {devices/capa.sym} 1440 3250 0 0 {name=CW15 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1440 3220 0 0 {name=l479 lab=d_k3}
C {devices/lab_pin.sym} 1440 3280 0 0 {name=l480 lab=vss}
C {devices/capa.sym} 1680 3250 0 0 {name=CW16 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1680 3220 0 0 {name=l481 lab=qd}
C {devices/lab_pin.sym} 1680 3280 0 0 {name=l482 lab=vss}
C {devices/capa.sym} 0 3400 0 0 {name=CW17 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 0 3370 0 0 {name=l483 lab=d_k4}
C {devices/lab_pin.sym} 0 3430 0 0 {name=l484 lab=vss}
C {devices/capa.sym} 240 3400 0 0 {name=CW18 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 240 3370 0 0 {name=l485 lab=rstn}
C {devices/lab_pin.sym} 240 3430 0 0 {name=l486 lab=vss}
C {devices/capa.sym} 480 3400 0 0 {name=CW19 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 480 3370 0 0 {name=l487 lab=g1_n}
C {devices/lab_pin.sym} 480 3430 0 0 {name=l488 lab=vss}
C {devices/capa.sym} 720 3400 0 0 {name=CW20 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 720 3370 0 0 {name=l489 lab=ou_a}
C {devices/lab_pin.sym} 720 3430 0 0 {name=l490 lab=vss}
C {devices/capa.sym} 960 3400 0 0 {name=CW21 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 960 3370 0 0 {name=l491 lab=ou_t}
C {devices/lab_pin.sym} 960 3430 0 0 {name=l492 lab=vss}
C {devices/capa.sym} 1200 3400 0 0 {name=CW22 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1200 3370 0 0 {name=l493 lab=od_a}
C {devices/lab_pin.sym} 1200 3430 0 0 {name=l494 lab=vss}
C {devices/capa.sym} 1440 3400 0 0 {name=CW23 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1440 3370 0 0 {name=l495 lab=od_t}
C {devices/lab_pin.sym} 1440 3430 0 0 {name=l496 lab=vss}
C {devices/capa.sym} 1680 3400 0 0 {name=CW24 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1680 3370 0 0 {name=l497 lab=orv}
C {devices/lab_pin.sym} 1680 3430 0 0 {name=l498 lab=vss}
C {devices/capa.sym} 0 3550 0 0 {name=CW25 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 0 3520 0 0 {name=l499 lab=g2_n}
C {devices/lab_pin.sym} 0 3580 0 0 {name=l500 lab=vss}
C {devices/capa.sym} 240 3550 0 0 {name=CW26 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 240 3520 0 0 {name=l501 lab=dl1}
C {devices/lab_pin.sym} 240 3580 0 0 {name=l502 lab=vss}
C {devices/capa.sym} 480 3550 0 0 {name=CW27 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 480 3520 0 0 {name=l503 lab=dl2}
C {devices/lab_pin.sym} 480 3580 0 0 {name=l504 lab=vss}
C {devices/capa.sym} 720 3550 0 0 {name=CW28 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 720 3520 0 0 {name=l505 lab=dl3}
C {devices/lab_pin.sym} 720 3580 0 0 {name=l506 lab=vss}
C {devices/capa.sym} 960 3550 0 0 {name=CW29 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 960 3520 0 0 {name=l507 lab=dl4}
C {devices/lab_pin.sym} 960 3580 0 0 {name=l508 lab=vss}
C {devices/capa.sym} 1200 3550 0 0 {name=CW30 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1200 3520 0 0 {name=l509 lab=dl5}
C {devices/lab_pin.sym} 1200 3580 0 0 {name=l510 lab=vss}
C {devices/capa.sym} 1440 3550 0 0 {name=CW31 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1440 3520 0 0 {name=l511 lab=dl6}
C {devices/lab_pin.sym} 1440 3580 0 0 {name=l512 lab=vss}
C {devices/capa.sym} 1680 3550 0 0 {name=CW32 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1680 3520 0 0 {name=l513 lab=sn}
C {devices/lab_pin.sym} 1680 3580 0 0 {name=l514 lab=vss}
C {devices/capa.sym} 0 3700 0 0 {name=CW33 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 0 3670 0 0 {name=l515 lab=g3_n}
C {devices/lab_pin.sym} 0 3730 0 0 {name=l516 lab=vss}
C {devices/capa.sym} 240 3700 0 0 {name=CW34 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 240 3670 0 0 {name=l517 lab=s}
C {devices/lab_pin.sym} 240 3730 0 0 {name=l518 lab=vss}
C {devices/capa.sym} 480 3700 0 0 {name=CW35 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 480 3670 0 0 {name=l519 lab=rc1}
C {devices/lab_pin.sym} 480 3730 0 0 {name=l520 lab=vss}
C {devices/capa.sym} 720 3700 0 0 {name=CW36 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 720 3670 0 0 {name=l521 lab=rc2}
C {devices/lab_pin.sym} 720 3730 0 0 {name=l522 lab=vss}
C {devices/capa.sym} 960 3700 0 0 {name=CW37 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 960 3670 0 0 {name=l523 lab=rc3}
C {devices/lab_pin.sym} 960 3730 0 0 {name=l524 lab=vss}
C {devices/capa.sym} 1200 3700 0 0 {name=CW38 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1200 3670 0 0 {name=l525 lab=rc4}
C {devices/lab_pin.sym} 1200 3730 0 0 {name=l526 lab=vss}
C {devices/capa.sym} 1440 3700 0 0 {name=CW39 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1440 3670 0 0 {name=l527 lab=rc5}
C {devices/lab_pin.sym} 1440 3730 0 0 {name=l528 lab=vss}
C {devices/capa.sym} 1680 3700 0 0 {name=CW40 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1680 3670 0 0 {name=l529 lab=rc6}
C {devices/lab_pin.sym} 1680 3730 0 0 {name=l530 lab=vss}
C {devices/capa.sym} 0 3850 0 0 {name=CW41 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 0 3820 0 0 {name=l531 lab=rc7}
C {devices/lab_pin.sym} 0 3880 0 0 {name=l532 lab=vss}
C {devices/capa.sym} 240 3850 0 0 {name=CW42 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 240 3820 0 0 {name=l533 lab=cln}
C {devices/lab_pin.sym} 240 3880 0 0 {name=l534 lab=vss}
C {devices/capa.sym} 480 3850 0 0 {name=CW43 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 480 3820 0 0 {name=l535 lab=g4_n}
C {devices/lab_pin.sym} 480 3880 0 0 {name=l536 lab=vss}
C {devices/capa.sym} 720 3850 0 0 {name=CW44 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 720 3820 0 0 {name=l537 lab=fbd}
C {devices/lab_pin.sym} 720 3880 0 0 {name=l538 lab=vss}
C {devices/capa.sym} 960 3850 0 0 {name=CW45 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 960 3820 0 0 {name=l539 lab=wb}
C {devices/lab_pin.sym} 960 3880 0 0 {name=l540 lab=vss}
C {devices/capa.sym} 1200 3850 0 0 {name=CW46 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1200 3820 0 0 {name=l541 lab=w}
C {devices/lab_pin.sym} 1200 3880 0 0 {name=l542 lab=vss}
C {devices/capa.sym} 1440 3850 0 0 {name=CW47 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1440 3820 0 0 {name=l543 lab=g5_n}
C {devices/lab_pin.sym} 1440 3880 0 0 {name=l544 lab=vss}
C {devices/capa.sym} 1680 3850 0 0 {name=CW48 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1680 3820 0 0 {name=l545 lab=g5_p}
C {devices/lab_pin.sym} 1680 3880 0 0 {name=l546 lab=vss}
C {nfet.sym} 0 3990 0 0 {name=N120 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 3960 0 1 {name=l547 lab=rs_n}
C {devices/lab_pin.sym} -20 3990 0 0 {name=l548 lab=clrb}
C {devices/lab_pin.sym} 20 4020 0 1 {name=l549 lab=vss}
C {devices/lab_pin.sym} 20 3990 0 1 {name=l550 lab=vss}
C {pfet.sym} 240 3990 0 0 {name=N121 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 260 4020 0 1 {name=l551 lab=rst}
C {devices/lab_pin.sym} 220 3990 0 0 {name=l552 lab=clrb}
C {devices/lab_pin.sym} 260 3960 0 1 {name=l553 lab=vdd}
C {devices/lab_pin.sym} 260 3990 0 1 {name=l554 lab=vdd}
C {nfet.sym} 480 3990 0 0 {name=N122 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 500 3960 0 1 {name=l555 lab=clrb}
C {devices/lab_pin.sym} 460 3990 0 0 {name=l556 lab=clr}
C {devices/lab_pin.sym} 500 4020 0 1 {name=l557 lab=vss}
C {devices/lab_pin.sym} 500 3990 0 1 {name=l558 lab=vss}
C {pfet.sym} 720 3990 0 0 {name=N123 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 740 4020 0 1 {name=l559 lab=clrb}
C {devices/lab_pin.sym} 700 3990 0 0 {name=l560 lab=clr}
C {devices/lab_pin.sym} 740 3960 0 1 {name=l561 lab=vdd}
C {devices/lab_pin.sym} 740 3990 0 1 {name=l562 lab=vdd}
C {devices/capa.sym} 960 3990 0 0 {name=CW49 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 960 3960 0 0 {name=l563 lab=rs_n}
C {devices/lab_pin.sym} 960 4020 0 0 {name=l564 lab=vss}
C {devices/capa.sym} 1200 3990 0 0 {name=CW50 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1200 3960 0 0 {name=l565 lab=clrb}
C {devices/lab_pin.sym} 1200 4020 0 0 {name=l566 lab=vss}
T {u flip-flop (D = 1), static: xu = !(rst | ref&xun) arms it while ref is low;} -400 4100 0 0 0.3 0.3 {}
T {yu = !(xu & (ref | qu)) sets qu at ref rising, holds it, clears it when rst lowers xu} -400 4130 0 0 0.3 0.3 {}
T {d flip-flop (D = 1), static: xd = !(rst | fb&xdn) arms it while fb is low;} -400 4160 0 0 0.3 0.3 {}
T {yd = !(xd & (fb | qd)) sets qd at fb rising, holds it, clears it when rst lowers xd} -400 4190 0 0 0.3 0.3 {}
T {reset: rst = qu & qd | clr = NAND2(rstn = NAND2(qu, qd), clrb); its loop delay sets the lock pulse width} -400 4220 0 0 0.3 0.3 {}
T {up = qu through two inverters; upb = not qu through an always-on pass gate and one inverter (matched delay)} -400 4250 0 0 0.3 0.3 {}
T {dn = qd through two inverters; dnb = not qd through an always-on pass gate and one inverter (matched delay)} -400 4280 0 0 0.3 0.3 {}
T {wide: orv = up | dn; ord = orv delayed by six capacitor-loaded inverters (about 150 ps);} -400 4310 0 0 0.3 0.3 {}
T {s = orv & ord is high only when a pulse outlasts the delay; it sets a latch (set dominant)} -400 4340 0 0 0.3 0.3 {}
T {clear pulse cl = refd & !refdd, about 45 ps wide (tt), about 60 ps after the ref rising edge} -400 4370 0 0 0.3 0.3 {}
T {dummy load on fb: one inverter, as ref carries the clear chain first inverter} -400 4400 0 0 0.3 0.3 {}
T {latch: wb = !(s | w & cln): set by s, held while cln is high, cleared by the pulse (set wins)} -400 4430 0 0 0.3 0.3 {}
T {clear: clr high holds rst high, so both flip-flops stay clear (up, dn low) whatever ref and fb do;} -400 4460 0 0 0.3 0.3 {}
T {released on a low clock, a flip-flop arms at once; on a high one it arms at that clock's fall (no false edge)} -400 4490 0 0 0.3 0.3 {}
T {N38 (pmos, 2 fins, gate rstn): the lock pulses' edge (rst rising), as the inverter it replaces} -400 4520 0 0 0.3 0.3 {}
T {N121 (pmos, 1 fin, gate clrb): holds rst high under clr, a static job: the least fin, the least drain load on rst} -400 4550 0 0 0.3 0.3 {}
T {N37 (nmos, 2 fins, gate rstn): as before, so rstn's load and the NAND's fall (the lock pulses' path) are unchanged} -400 4580 0 0 0.3 0.3 {}
T {N120 (nmos, 4 fins, gate clrb, on at vss below N37): static, so its size costs no speed; twice N37's fins keep the} -400 4610 0 0 0.3 0.3 {}
T {release (rst falling, after both q fall) at about 1.5 x the inverter's fall time, off the pulses' path} -400 4640 0 0 0.3 0.3 {}
T {N122/N123 (1 fin each): clrb = !clr; clr moves once, at hold's fall: the least load on the pll's hold net} -400 4670 0 0 0.3 0.3 {}
