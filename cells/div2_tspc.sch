v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=clk}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=q}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=qb}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=n1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=s3}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {pfet.sym} 240 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 260 30 0 1 {name=l5 lab=a}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l7 lab=n1}
C {devices/lab_pin.sym} 260 0 0 1 {name=l8 lab=vdd}
C {nfet.sym} 480 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l9 lab=a}
C {devices/lab_pin.sym} 460 0 0 0 {name=l10 lab=s3}
C {devices/lab_pin.sym} 500 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 500 0 0 1 {name=l12 lab=vss}
C {pfet.sym} 720 0 0 0 {name=N4 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 740 30 0 1 {name=l13 lab=b}
C {devices/lab_pin.sym} 700 0 0 0 {name=l14 lab=clk}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 740 0 0 1 {name=l16 lab=vdd}
C {nfet.sym} 960 0 0 0 {name=N5 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l17 lab=b}
C {devices/lab_pin.sym} 940 0 0 0 {name=l18 lab=a}
C {devices/lab_pin.sym} 980 30 0 1 {name=l19 lab=n2}
C {devices/lab_pin.sym} 980 0 0 1 {name=l20 lab=vss}
C {nfet.sym} 1200 0 0 0 {name=N6 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l21 lab=n2}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l22 lab=clk}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l24 lab=vss}
C {pfet.sym} 1440 0 0 0 {name=N7 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l25 lab=s3}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l26 lab=b}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l28 lab=vdd}
C {nfet.sym} 1680 0 0 0 {name=N8 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l29 lab=s3}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l30 lab=clk}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l31 lab=n3}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l32 lab=vss}
C {nfet.sym} 0 200 0 0 {name=N9 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 170 0 1 {name=l33 lab=n3}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 lab=b}
C {devices/lab_pin.sym} 20 230 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l36 lab=vss}
C {nfet.sym} 240 200 0 0 {name=N10 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 260 170 0 1 {name=l37 lab=q}
C {devices/lab_pin.sym} 220 200 0 0 {name=l38 lab=s3}
C {devices/lab_pin.sym} 260 230 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 260 200 0 1 {name=l40 lab=vss}
C {pfet.sym} 480 200 0 0 {name=N11 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 500 230 0 1 {name=l41 lab=q}
C {devices/lab_pin.sym} 460 200 0 0 {name=l42 lab=s3}
C {devices/lab_pin.sym} 500 170 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 500 200 0 1 {name=l44 lab=vdd}
C {nfet.sym} 720 200 0 0 {name=N12 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 740 170 0 1 {name=l45 lab=qb}
C {devices/lab_pin.sym} 700 200 0 0 {name=l46 lab=q}
C {devices/lab_pin.sym} 740 230 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 740 200 0 1 {name=l48 lab=vss}
C {pfet.sym} 960 200 0 0 {name=N13 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 980 230 0 1 {name=l49 lab=qb}
C {devices/lab_pin.sym} 940 200 0 0 {name=l50 lab=q}
C {devices/lab_pin.sym} 980 170 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 980 200 0 1 {name=l52 lab=vdd}
C {devices/capa.sym} 0 500 0 0 {name=CW1 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 0 470 0 0 {name=l53 lab=n1}
C {devices/lab_pin.sym} 0 530 0 0 {name=l54 lab=vss}
C {devices/capa.sym} 240 500 0 0 {name=CW2 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 240 470 0 0 {name=l55 lab=s3}
C {devices/lab_pin.sym} 240 530 0 0 {name=l56 lab=vss}
C {devices/capa.sym} 480 500 0 0 {name=CW3 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 480 470 0 0 {name=l57 lab=a}
C {devices/lab_pin.sym} 480 530 0 0 {name=l58 lab=vss}
C {devices/capa.sym} 720 500 0 0 {name=CW4 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 720 470 0 0 {name=l59 lab=b}
C {devices/lab_pin.sym} 720 530 0 0 {name=l60 lab=vss}
C {devices/capa.sym} 960 500 0 0 {name=CW5 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 960 470 0 0 {name=l61 lab=n2}
C {devices/lab_pin.sym} 960 530 0 0 {name=l62 lab=vss}
C {devices/capa.sym} 1200 500 0 0 {name=CW6 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1200 470 0 0 {name=l63 lab=n3}
C {devices/lab_pin.sym} 1200 530 0 0 {name=l64 lab=vss}
T {stage 1 (clk low: a = not s3)} -400 750 0 0 0.3 0.3 {}
T {stage 2 (clk low: b precharged high; clk high: b = not a)} -400 780 0 0 0.3 0.3 {}
T {stage 3 (clk high: s3 = not b)} -400 810 0 0 0.3 0.3 {}
T {outputs: q = not s3 (drives the counter's clock), qb = not q} -400 840 0 0 0.3 0.3 {}
