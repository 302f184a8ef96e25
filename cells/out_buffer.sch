v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=out}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=vbn}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=1 m=3}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=a1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=ta}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {nfet.sym} 240 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=1 m=3}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l5 lab=x}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 260 30 0 1 {name=l7 lab=ta}
C {devices/lab_pin.sym} 260 0 0 1 {name=l8 lab=vss}
C {nfet.sym} 480 0 0 0 {name=N3 model=nmos_lvt l=40n nfin=5 m=2}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l9 lab=ta}
C {devices/lab_pin.sym} 460 0 0 0 {name=l10 lab=vbn}
C {devices/lab_pin.sym} 500 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 500 0 0 1 {name=l12 lab=vss}
C {pfet.sym} 720 0 0 0 {name=N4 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 740 30 0 1 {name=l13 lab=a1}
C {devices/lab_pin.sym} 700 0 0 0 {name=l14 lab=a1}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 740 0 0 1 {name=l16 lab=vdd}
C {pfet.sym} 960 0 0 0 {name=N5 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 980 30 0 1 {name=l17 lab=x}
C {devices/lab_pin.sym} 940 0 0 0 {name=l18 lab=a1}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 980 0 0 1 {name=l20 lab=vdd}
C {nfet.sym} 1200 0 0 0 {name=N6 model=nmos_lvt l=20n nfin=1 m=3}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l21 lab=b1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l22 lab=inn}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l23 lab=tb}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l24 lab=vss}
C {nfet.sym} 1440 0 0 0 {name=N7 model=nmos_lvt l=20n nfin=1 m=3}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l25 lab=y}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l26 lab=inp}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l27 lab=tb}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l28 lab=vss}
C {nfet.sym} 1680 0 0 0 {name=N8 model=nmos_lvt l=40n nfin=5 m=2}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l29 lab=tb}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l30 lab=vbn}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l32 lab=vss}
C {pfet.sym} 0 200 0 0 {name=N9 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 230 0 1 {name=l33 lab=b1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 lab=b1}
C {devices/lab_pin.sym} 20 170 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 20 200 0 1 {name=l36 lab=vdd}
C {pfet.sym} 240 200 0 0 {name=N10 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 260 230 0 1 {name=l37 lab=y}
C {devices/lab_pin.sym} 220 200 0 0 {name=l38 lab=b1}
C {devices/lab_pin.sym} 260 170 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 260 200 0 1 {name=l40 lab=vdd}
C {nfet.sym} 480 200 0 0 {name=N11 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 500 170 0 1 {name=l41 lab=x1}
C {devices/lab_pin.sym} 460 200 0 0 {name=l42 lab=x}
C {devices/lab_pin.sym} 500 230 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 500 200 0 1 {name=l44 lab=vss}
C {pfet.sym} 720 200 0 0 {name=N12 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 740 230 0 1 {name=l45 lab=x1}
C {devices/lab_pin.sym} 700 200 0 0 {name=l46 lab=x}
C {devices/lab_pin.sym} 740 170 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 740 200 0 1 {name=l48 lab=vdd}
C {nfet.sym} 960 200 0 0 {name=N13 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 980 170 0 1 {name=l49 lab=y1}
C {devices/lab_pin.sym} 940 200 0 0 {name=l50 lab=y}
C {devices/lab_pin.sym} 980 230 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 980 200 0 1 {name=l52 lab=vss}
C {pfet.sym} 1200 200 0 0 {name=N14 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l53 lab=y1}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l54 lab=y}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l56 lab=vdd}
C {nfet.sym} 1440 200 0 0 {name=N15 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1460 170 0 1 {name=l57 lab=y1}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l58 lab=x1}
C {devices/lab_pin.sym} 1460 230 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1460 200 0 1 {name=l60 lab=vss}
C {pfet.sym} 1680 200 0 0 {name=N16 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l61 lab=y1}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l62 lab=x1}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1700 200 0 1 {name=l64 lab=vdd}
C {nfet.sym} 0 400 0 0 {name=N17 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 370 0 1 {name=l65 lab=x1}
C {devices/lab_pin.sym} -20 400 0 0 {name=l66 lab=y1}
C {devices/lab_pin.sym} 20 430 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l68 lab=vss}
C {pfet.sym} 240 400 0 0 {name=N18 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 260 430 0 1 {name=l69 lab=x1}
C {devices/lab_pin.sym} 220 400 0 0 {name=l70 lab=y1}
C {devices/lab_pin.sym} 260 370 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 260 400 0 1 {name=l72 lab=vdd}
C {nfet.sym} 480 400 0 0 {name=N19 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 500 370 0 1 {name=l73 lab=y2}
C {devices/lab_pin.sym} 460 400 0 0 {name=l74 lab=y1}
C {devices/lab_pin.sym} 500 430 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 500 400 0 1 {name=l76 lab=vss}
C {pfet.sym} 720 400 0 0 {name=N20 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 740 430 0 1 {name=l77 lab=y2}
C {devices/lab_pin.sym} 700 400 0 0 {name=l78 lab=y1}
C {devices/lab_pin.sym} 740 370 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 740 400 0 1 {name=l80 lab=vdd}
C {nfet.sym} 960 400 0 0 {name=N21 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 980 370 0 1 {name=l81 lab=x2}
C {devices/lab_pin.sym} 940 400 0 0 {name=l82 lab=x1}
C {devices/lab_pin.sym} 980 430 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 980 400 0 1 {name=l84 lab=vss}
C {pfet.sym} 1200 400 0 0 {name=N22 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l85 lab=x2}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l86 lab=x1}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l88 lab=vdd}
C {nfet.sym} 1440 400 0 0 {name=N23 model=nmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 1460 370 0 1 {name=l89 lab=out}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l90 lab=y2}
C {devices/lab_pin.sym} 1460 430 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1460 400 0 1 {name=l92 lab=vss}
C {pfet.sym} 1680 400 0 0 {name=N24 model=pmos_lvt l=20n nfin=10}
C {devices/lab_pin.sym} 1700 430 0 1 {name=l93 lab=out}
C {devices/lab_pin.sym} 1660 400 0 0 {name=l94 lab=y2}
C {devices/lab_pin.sym} 1700 370 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 1700 400 0 1 {name=l96 lab=vdd}
C {devices/capa.sym} 0 700 0 0 {name=CW1 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 0 670 0 0 {name=l97 lab=a1}
C {devices/lab_pin.sym} 0 730 0 0 {name=l98 lab=vss}
C {devices/capa.sym} 240 700 0 0 {name=CW2 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 240 670 0 0 {name=l99 lab=ta}
C {devices/lab_pin.sym} 240 730 0 0 {name=l100 lab=vss}
C {devices/capa.sym} 480 700 0 0 {name=CW3 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 480 670 0 0 {name=l101 lab=x}
C {devices/lab_pin.sym} 480 730 0 0 {name=l102 lab=vss}
C {devices/capa.sym} 720 700 0 0 {name=CW4 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 720 670 0 0 {name=l103 lab=b1}
C {devices/lab_pin.sym} 720 730 0 0 {name=l104 lab=vss}
C {devices/capa.sym} 960 700 0 0 {name=CW5 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 960 670 0 0 {name=l105 lab=tb}
C {devices/lab_pin.sym} 960 730 0 0 {name=l106 lab=vss}
C {devices/capa.sym} 1200 700 0 0 {name=CW6 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1200 670 0 0 {name=l107 lab=y}
C {devices/lab_pin.sym} 1200 730 0 0 {name=l108 lab=vss}
C {devices/capa.sym} 1440 700 0 0 {name=CW7 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1440 670 0 0 {name=l109 lab=x1}
C {devices/lab_pin.sym} 1440 730 0 0 {name=l110 lab=vss}
C {devices/capa.sym} 1680 700 0 0 {name=CW8 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1680 670 0 0 {name=l111 lab=y1}
C {devices/lab_pin.sym} 1680 730 0 0 {name=l112 lab=vss}
C {devices/capa.sym} 0 850 0 0 {name=CW9 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 0 820 0 0 {name=l113 lab=y2}
C {devices/lab_pin.sym} 0 880 0 0 {name=l114 lab=vss}
C {devices/capa.sym} 240 850 0 0 {name=CW10 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 240 820 0 0 {name=l115 lab=x2}
C {devices/lab_pin.sym} 240 880 0 0 {name=l116 lab=vss}
T {amp A: x follows inp (x high when inp > inn)} -400 1100 0 0 0.3 0.3 {}
T {amp B: y follows inn} -400 1130 0 0 0.3 0.3 {}
T {first inverters (trip raised: p stronger)} -400 1160 0 0 0.3 0.3 {}
T {cross-coupled weak inverters x1<->y1} -400 1190 0 0 0.3 0.3 {}
T {second inverters} -400 1220 0 0 0.3 0.3 {}
T {final inverter: out follows inp} -400 1250 0 0 0.3 0.3 {}
T {pairs N1 N2 N6 N7: 3 units of 1 fin each (matching: the duty cycle); tails N3 N8: 2 units of 5 fins on vbn, 50 uA (vbn at about 5 uA a fin)} -400 1280 0 0 0.3 0.3 {}
