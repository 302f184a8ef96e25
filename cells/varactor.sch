v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -200 0 0 {name=p1 lab=outp}
C {devices/iopin.sym} -600 -160 0 0 {name=p2 lab=outn}
C {devices/ipin.sym} -600 -120 0 0 {name=p3 lab=vctrl}
C {devices/iopin.sym} -600 -80 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -600 -40 0 0 {name=p5 lab=vss}
T {varactor: the fixed part of the fine tuning, AC-coupled MOS varactor slices staggered over the control range (see varactor.md).} -600 -900 0 0 0.35 0.35 {}
T {Six slices a side (outp: N1..N6, outn: N7..N12), each an nmos l=60n whose drain and source sit on vctrl through 10 ohm straps of its own} -600 -870 0 0 0.25 0.25 {}
T {(R d/s, one pair a device: with shared drain and source nets the operating point met singular matrices) and whose gate is coupled to the} -600 -840 0 0 0.25 0.25 {}
T {output by Cc = 0.15 fF a fin (x cscale, the device's largest gate capacitance at tt) and biased through R = 1.1 Mohm / nfin (x rscale).} -600 -810 0 0 0.25 0.25 {}
T {Bias from vdd (N1..N4, N7..N10): Vgs = vdd - vctrl, so each step sits at its threshold: slvt 56 fins, lvt 32, rvt 64, sram 24 fins} -600 -780 0 0 0.25 0.25 {}
T {put steps at vdd - vctrl = 0.21, 0.25, 0.31, 0.39 V (tt), the upper part of the control range. Bias from the outputs' common mode cm} -600 -750 0 0 0.25 0.25 {}
T {(Rcm 200 kohm from outp and from outn; N5, N6, N11, N12): Vgs = vdd - I R/2 - vctrl, steps 0.2 V later: rvt 68 fins and sram 58 fins} -600 -720 0 0 0.25 0.25 {}
T {at 0.51 and 0.59 V, the lower part. Both biases follow vdd as vctrl does (the loop filter holds it to vdd), so Vgs does not move with vdd.} -600 -690 0 0 0.25 0.25 {}
T {Cc about equal to the device's capacitance compresses its process spread (the series pair saturates at Cc, an ideal capacitor).} -600 -660 0 0 0.25 0.25 {}
T {R: the gate's time constant R (Cc + Cgate) is 0.33 ns at most: the gates follow vctrl within the oscillator bench's 0.5 ns holds} -600 -630 0 0 0.25 0.25 {}
T {(docs/failures/vco-varactor-lag.md); R Cgate keeps the slice's Q about 3 at 1.7 GHz and 8 at 5 GHz.} -600 -600 0 0 0.25 0.25 {}
T {Wire load: cwire on every gate, strap and the cm net.} -600 -570 0 0 0.25 0.25 {}
C {devices/res.sym} 150 -400 0 0 {name=R1 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 150 -430 0 0 {name=l1 lab=d1}
C {devices/lab_pin.sym} 150 -370 0 0 {name=l2 lab=vctrl}
C {devices/res.sym} 150 400 0 0 {name=R2 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 150 370 0 0 {name=l3 lab=s1}
C {devices/lab_pin.sym} 150 430 0 0 {name=l4 lab=vctrl}
C {devices/capa.sym} 250 -400 0 0 {name=C1 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 250 -430 0 0 {name=l5 lab=d1}
C {devices/lab_pin.sym} 250 -370 0 0 {name=l6 lab=vss}
C {devices/capa.sym} 250 400 0 0 {name=C2 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 250 370 0 0 {name=l7 lab=s1}
C {devices/lab_pin.sym} 250 430 0 0 {name=l8 lab=vss}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_slvt l=60n nfin=56}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 lab=d1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l10 lab=s1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l11 lab=gp1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 lab=vss}
C {devices/capa.sym} 0 -200 0 0 {name=C3 value="\{8.4f*cscale\}" m=1}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l13 lab=outp}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l14 lab=gp1}
C {devices/res.sym} 0 200 0 0 {name=R3 value="\{19.6k*rscale\}" m=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l15 lab=gp1}
C {devices/lab_pin.sym} 0 230 0 0 {name=l16 lab=vdd}
C {devices/capa.sym} 100 200 0 0 {name=C4 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 100 170 0 0 {name=l17 lab=gp1}
C {devices/lab_pin.sym} 100 230 0 0 {name=l18 lab=vss}
C {devices/res.sym} 450 -400 0 0 {name=R4 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 450 -430 0 0 {name=l19 lab=d2}
C {devices/lab_pin.sym} 450 -370 0 0 {name=l20 lab=vctrl}
C {devices/res.sym} 450 400 0 0 {name=R5 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 450 370 0 0 {name=l21 lab=s2}
C {devices/lab_pin.sym} 450 430 0 0 {name=l22 lab=vctrl}
C {devices/capa.sym} 550 -400 0 0 {name=C5 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 550 -430 0 0 {name=l23 lab=d2}
C {devices/lab_pin.sym} 550 -370 0 0 {name=l24 lab=vss}
C {devices/capa.sym} 550 400 0 0 {name=C6 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 550 370 0 0 {name=l25 lab=s2}
C {devices/lab_pin.sym} 550 430 0 0 {name=l26 lab=vss}
C {nfet.sym} 300 0 0 0 {name=N2 model=nmos_lvt l=60n nfin=32}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l27 lab=d2}
C {devices/lab_pin.sym} 320 30 0 1 {name=l28 lab=s2}
C {devices/lab_pin.sym} 280 0 0 0 {name=l29 lab=gp2}
C {devices/lab_pin.sym} 320 0 0 1 {name=l30 lab=vss}
C {devices/capa.sym} 300 -200 0 0 {name=C7 value="\{4.8f*cscale\}" m=1}
C {devices/lab_pin.sym} 300 -230 0 0 {name=l31 lab=outp}
C {devices/lab_pin.sym} 300 -170 0 0 {name=l32 lab=gp2}
C {devices/res.sym} 300 200 0 0 {name=R6 value="\{34.4k*rscale\}" m=1}
C {devices/lab_pin.sym} 300 170 0 0 {name=l33 lab=gp2}
C {devices/lab_pin.sym} 300 230 0 0 {name=l34 lab=vdd}
C {devices/capa.sym} 400 200 0 0 {name=C8 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 400 170 0 0 {name=l35 lab=gp2}
C {devices/lab_pin.sym} 400 230 0 0 {name=l36 lab=vss}
C {devices/res.sym} 750 -400 0 0 {name=R7 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 750 -430 0 0 {name=l37 lab=d3}
C {devices/lab_pin.sym} 750 -370 0 0 {name=l38 lab=vctrl}
C {devices/res.sym} 750 400 0 0 {name=R8 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 750 370 0 0 {name=l39 lab=s3}
C {devices/lab_pin.sym} 750 430 0 0 {name=l40 lab=vctrl}
C {devices/capa.sym} 850 -400 0 0 {name=C9 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 850 -430 0 0 {name=l41 lab=d3}
C {devices/lab_pin.sym} 850 -370 0 0 {name=l42 lab=vss}
C {devices/capa.sym} 850 400 0 0 {name=C10 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 850 370 0 0 {name=l43 lab=s3}
C {devices/lab_pin.sym} 850 430 0 0 {name=l44 lab=vss}
C {nfet.sym} 600 0 0 0 {name=N3 model=nmos_rvt l=60n nfin=64}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l45 lab=d3}
C {devices/lab_pin.sym} 620 30 0 1 {name=l46 lab=s3}
C {devices/lab_pin.sym} 580 0 0 0 {name=l47 lab=gp3}
C {devices/lab_pin.sym} 620 0 0 1 {name=l48 lab=vss}
C {devices/capa.sym} 600 -200 0 0 {name=C11 value="\{9.6f*cscale\}" m=1}
C {devices/lab_pin.sym} 600 -230 0 0 {name=l49 lab=outp}
C {devices/lab_pin.sym} 600 -170 0 0 {name=l50 lab=gp3}
C {devices/res.sym} 600 200 0 0 {name=R9 value="\{17.2k*rscale\}" m=1}
C {devices/lab_pin.sym} 600 170 0 0 {name=l51 lab=gp3}
C {devices/lab_pin.sym} 600 230 0 0 {name=l52 lab=vdd}
C {devices/capa.sym} 700 200 0 0 {name=C12 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 700 170 0 0 {name=l53 lab=gp3}
C {devices/lab_pin.sym} 700 230 0 0 {name=l54 lab=vss}
C {devices/res.sym} 1050 -400 0 0 {name=R10 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 1050 -430 0 0 {name=l55 lab=d4}
C {devices/lab_pin.sym} 1050 -370 0 0 {name=l56 lab=vctrl}
C {devices/res.sym} 1050 400 0 0 {name=R11 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 1050 370 0 0 {name=l57 lab=s4}
C {devices/lab_pin.sym} 1050 430 0 0 {name=l58 lab=vctrl}
C {devices/capa.sym} 1150 -400 0 0 {name=C13 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1150 -430 0 0 {name=l59 lab=d4}
C {devices/lab_pin.sym} 1150 -370 0 0 {name=l60 lab=vss}
C {devices/capa.sym} 1150 400 0 0 {name=C14 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1150 370 0 0 {name=l61 lab=s4}
C {devices/lab_pin.sym} 1150 430 0 0 {name=l62 lab=vss}
C {nfet.sym} 900 0 0 0 {name=N4 model=nmos_sram l=60n nfin=24}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l63 lab=d4}
C {devices/lab_pin.sym} 920 30 0 1 {name=l64 lab=s4}
C {devices/lab_pin.sym} 880 0 0 0 {name=l65 lab=gp4}
C {devices/lab_pin.sym} 920 0 0 1 {name=l66 lab=vss}
C {devices/capa.sym} 900 -200 0 0 {name=C15 value="\{3.6f*cscale\}" m=1}
C {devices/lab_pin.sym} 900 -230 0 0 {name=l67 lab=outp}
C {devices/lab_pin.sym} 900 -170 0 0 {name=l68 lab=gp4}
C {devices/res.sym} 900 200 0 0 {name=R12 value="\{45.8k*rscale\}" m=1}
C {devices/lab_pin.sym} 900 170 0 0 {name=l69 lab=gp4}
C {devices/lab_pin.sym} 900 230 0 0 {name=l70 lab=vdd}
C {devices/capa.sym} 1000 200 0 0 {name=C16 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l71 lab=gp4}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l72 lab=vss}
C {devices/res.sym} 1350 -400 0 0 {name=R13 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 1350 -430 0 0 {name=l73 lab=d5}
C {devices/lab_pin.sym} 1350 -370 0 0 {name=l74 lab=vctrl}
C {devices/res.sym} 1350 400 0 0 {name=R14 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 1350 370 0 0 {name=l75 lab=s5}
C {devices/lab_pin.sym} 1350 430 0 0 {name=l76 lab=vctrl}
C {devices/capa.sym} 1450 -400 0 0 {name=C17 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1450 -430 0 0 {name=l77 lab=d5}
C {devices/lab_pin.sym} 1450 -370 0 0 {name=l78 lab=vss}
C {devices/capa.sym} 1450 400 0 0 {name=C18 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1450 370 0 0 {name=l79 lab=s5}
C {devices/lab_pin.sym} 1450 430 0 0 {name=l80 lab=vss}
C {nfet.sym} 1200 0 0 0 {name=N5 model=nmos_rvt l=60n nfin=68}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l81 lab=d5}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l82 lab=s5}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l83 lab=gp5}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l84 lab=vss}
C {devices/capa.sym} 1200 -200 0 0 {name=C19 value="\{10.2f*cscale\}" m=1}
C {devices/lab_pin.sym} 1200 -230 0 0 {name=l85 lab=outp}
C {devices/lab_pin.sym} 1200 -170 0 0 {name=l86 lab=gp5}
C {devices/res.sym} 1200 200 0 0 {name=R15 value="\{16.2k*rscale\}" m=1}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l87 lab=gp5}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l88 lab=cm}
C {devices/capa.sym} 1300 200 0 0 {name=C20 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1300 170 0 0 {name=l89 lab=gp5}
C {devices/lab_pin.sym} 1300 230 0 0 {name=l90 lab=vss}
C {devices/res.sym} 1650 -400 0 0 {name=R16 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 1650 -430 0 0 {name=l91 lab=d6}
C {devices/lab_pin.sym} 1650 -370 0 0 {name=l92 lab=vctrl}
C {devices/res.sym} 1650 400 0 0 {name=R17 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 1650 370 0 0 {name=l93 lab=s6}
C {devices/lab_pin.sym} 1650 430 0 0 {name=l94 lab=vctrl}
C {devices/capa.sym} 1750 -400 0 0 {name=C21 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1750 -430 0 0 {name=l95 lab=d6}
C {devices/lab_pin.sym} 1750 -370 0 0 {name=l96 lab=vss}
C {devices/capa.sym} 1750 400 0 0 {name=C22 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1750 370 0 0 {name=l97 lab=s6}
C {devices/lab_pin.sym} 1750 430 0 0 {name=l98 lab=vss}
C {nfet.sym} 1500 0 0 0 {name=N6 model=nmos_sram l=60n nfin=58}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l99 lab=d6}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l100 lab=s6}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l101 lab=gp6}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l102 lab=vss}
C {devices/capa.sym} 1500 -200 0 0 {name=C23 value="\{8.7f*cscale\}" m=1}
C {devices/lab_pin.sym} 1500 -230 0 0 {name=l103 lab=outp}
C {devices/lab_pin.sym} 1500 -170 0 0 {name=l104 lab=gp6}
C {devices/res.sym} 1500 200 0 0 {name=R18 value="\{19k*rscale\}" m=1}
C {devices/lab_pin.sym} 1500 170 0 0 {name=l105 lab=gp6}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l106 lab=cm}
C {devices/capa.sym} 1600 200 0 0 {name=C24 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1600 170 0 0 {name=l107 lab=gp6}
C {devices/lab_pin.sym} 1600 230 0 0 {name=l108 lab=vss}
C {devices/res.sym} 1950 -400 0 0 {name=R19 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 1950 -430 0 0 {name=l109 lab=d7}
C {devices/lab_pin.sym} 1950 -370 0 0 {name=l110 lab=vctrl}
C {devices/res.sym} 1950 400 0 0 {name=R20 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 1950 370 0 0 {name=l111 lab=s7}
C {devices/lab_pin.sym} 1950 430 0 0 {name=l112 lab=vctrl}
C {devices/capa.sym} 2050 -400 0 0 {name=C25 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 2050 -430 0 0 {name=l113 lab=d7}
C {devices/lab_pin.sym} 2050 -370 0 0 {name=l114 lab=vss}
C {devices/capa.sym} 2050 400 0 0 {name=C26 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 2050 370 0 0 {name=l115 lab=s7}
C {devices/lab_pin.sym} 2050 430 0 0 {name=l116 lab=vss}
C {nfet.sym} 1800 0 0 0 {name=N7 model=nmos_slvt l=60n nfin=56}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l117 lab=d7}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l118 lab=s7}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l119 lab=gn7}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l120 lab=vss}
C {devices/capa.sym} 1800 -200 0 0 {name=C27 value="\{8.4f*cscale\}" m=1}
C {devices/lab_pin.sym} 1800 -230 0 0 {name=l121 lab=outn}
C {devices/lab_pin.sym} 1800 -170 0 0 {name=l122 lab=gn7}
C {devices/res.sym} 1800 200 0 0 {name=R21 value="\{19.6k*rscale\}" m=1}
C {devices/lab_pin.sym} 1800 170 0 0 {name=l123 lab=gn7}
C {devices/lab_pin.sym} 1800 230 0 0 {name=l124 lab=vdd}
C {devices/capa.sym} 1900 200 0 0 {name=C28 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1900 170 0 0 {name=l125 lab=gn7}
C {devices/lab_pin.sym} 1900 230 0 0 {name=l126 lab=vss}
C {devices/res.sym} 2250 -400 0 0 {name=R22 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 2250 -430 0 0 {name=l127 lab=d8}
C {devices/lab_pin.sym} 2250 -370 0 0 {name=l128 lab=vctrl}
C {devices/res.sym} 2250 400 0 0 {name=R23 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 2250 370 0 0 {name=l129 lab=s8}
C {devices/lab_pin.sym} 2250 430 0 0 {name=l130 lab=vctrl}
C {devices/capa.sym} 2350 -400 0 0 {name=C29 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 2350 -430 0 0 {name=l131 lab=d8}
C {devices/lab_pin.sym} 2350 -370 0 0 {name=l132 lab=vss}
C {devices/capa.sym} 2350 400 0 0 {name=C30 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 2350 370 0 0 {name=l133 lab=s8}
C {devices/lab_pin.sym} 2350 430 0 0 {name=l134 lab=vss}
C {nfet.sym} 2100 0 0 0 {name=N8 model=nmos_lvt l=60n nfin=32}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l135 lab=d8}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l136 lab=s8}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l137 lab=gn8}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l138 lab=vss}
C {devices/capa.sym} 2100 -200 0 0 {name=C31 value="\{4.8f*cscale\}" m=1}
C {devices/lab_pin.sym} 2100 -230 0 0 {name=l139 lab=outn}
C {devices/lab_pin.sym} 2100 -170 0 0 {name=l140 lab=gn8}
C {devices/res.sym} 2100 200 0 0 {name=R24 value="\{34.4k*rscale\}" m=1}
C {devices/lab_pin.sym} 2100 170 0 0 {name=l141 lab=gn8}
C {devices/lab_pin.sym} 2100 230 0 0 {name=l142 lab=vdd}
C {devices/capa.sym} 2200 200 0 0 {name=C32 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 2200 170 0 0 {name=l143 lab=gn8}
C {devices/lab_pin.sym} 2200 230 0 0 {name=l144 lab=vss}
C {devices/res.sym} 2550 -400 0 0 {name=R25 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 2550 -430 0 0 {name=l145 lab=d9}
C {devices/lab_pin.sym} 2550 -370 0 0 {name=l146 lab=vctrl}
C {devices/res.sym} 2550 400 0 0 {name=R26 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 2550 370 0 0 {name=l147 lab=s9}
C {devices/lab_pin.sym} 2550 430 0 0 {name=l148 lab=vctrl}
C {devices/capa.sym} 2650 -400 0 0 {name=C33 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 2650 -430 0 0 {name=l149 lab=d9}
C {devices/lab_pin.sym} 2650 -370 0 0 {name=l150 lab=vss}
C {devices/capa.sym} 2650 400 0 0 {name=C34 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 2650 370 0 0 {name=l151 lab=s9}
C {devices/lab_pin.sym} 2650 430 0 0 {name=l152 lab=vss}
C {nfet.sym} 2400 0 0 0 {name=N9 model=nmos_rvt l=60n nfin=64}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l153 lab=d9}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l154 lab=s9}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l155 lab=gn9}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l156 lab=vss}
C {devices/capa.sym} 2400 -200 0 0 {name=C35 value="\{9.6f*cscale\}" m=1}
C {devices/lab_pin.sym} 2400 -230 0 0 {name=l157 lab=outn}
C {devices/lab_pin.sym} 2400 -170 0 0 {name=l158 lab=gn9}
C {devices/res.sym} 2400 200 0 0 {name=R27 value="\{17.2k*rscale\}" m=1}
C {devices/lab_pin.sym} 2400 170 0 0 {name=l159 lab=gn9}
C {devices/lab_pin.sym} 2400 230 0 0 {name=l160 lab=vdd}
C {devices/capa.sym} 2500 200 0 0 {name=C36 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 2500 170 0 0 {name=l161 lab=gn9}
C {devices/lab_pin.sym} 2500 230 0 0 {name=l162 lab=vss}
C {devices/res.sym} 2850 -400 0 0 {name=R28 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 2850 -430 0 0 {name=l163 lab=d10}
C {devices/lab_pin.sym} 2850 -370 0 0 {name=l164 lab=vctrl}
C {devices/res.sym} 2850 400 0 0 {name=R29 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 2850 370 0 0 {name=l165 lab=s10}
C {devices/lab_pin.sym} 2850 430 0 0 {name=l166 lab=vctrl}
C {devices/capa.sym} 2950 -400 0 0 {name=C37 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 2950 -430 0 0 {name=l167 lab=d10}
C {devices/lab_pin.sym} 2950 -370 0 0 {name=l168 lab=vss}
C {devices/capa.sym} 2950 400 0 0 {name=C38 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 2950 370 0 0 {name=l169 lab=s10}
C {devices/lab_pin.sym} 2950 430 0 0 {name=l170 lab=vss}
C {nfet.sym} 2700 0 0 0 {name=N10 model=nmos_sram l=60n nfin=24}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l171 lab=d10}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l172 lab=s10}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l173 lab=gn10}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l174 lab=vss}
C {devices/capa.sym} 2700 -200 0 0 {name=C39 value="\{3.6f*cscale\}" m=1}
C {devices/lab_pin.sym} 2700 -230 0 0 {name=l175 lab=outn}
C {devices/lab_pin.sym} 2700 -170 0 0 {name=l176 lab=gn10}
C {devices/res.sym} 2700 200 0 0 {name=R30 value="\{45.8k*rscale\}" m=1}
C {devices/lab_pin.sym} 2700 170 0 0 {name=l177 lab=gn10}
C {devices/lab_pin.sym} 2700 230 0 0 {name=l178 lab=vdd}
C {devices/capa.sym} 2800 200 0 0 {name=C40 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 2800 170 0 0 {name=l179 lab=gn10}
C {devices/lab_pin.sym} 2800 230 0 0 {name=l180 lab=vss}
C {devices/res.sym} 3150 -400 0 0 {name=R31 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 3150 -430 0 0 {name=l181 lab=d11}
C {devices/lab_pin.sym} 3150 -370 0 0 {name=l182 lab=vctrl}
C {devices/res.sym} 3150 400 0 0 {name=R32 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 3150 370 0 0 {name=l183 lab=s11}
C {devices/lab_pin.sym} 3150 430 0 0 {name=l184 lab=vctrl}
C {devices/capa.sym} 3250 -400 0 0 {name=C41 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 3250 -430 0 0 {name=l185 lab=d11}
C {devices/lab_pin.sym} 3250 -370 0 0 {name=l186 lab=vss}
C {devices/capa.sym} 3250 400 0 0 {name=C42 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 3250 370 0 0 {name=l187 lab=s11}
C {devices/lab_pin.sym} 3250 430 0 0 {name=l188 lab=vss}
C {nfet.sym} 3000 0 0 0 {name=N11 model=nmos_rvt l=60n nfin=68}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l189 lab=d11}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l190 lab=s11}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l191 lab=gn11}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l192 lab=vss}
C {devices/capa.sym} 3000 -200 0 0 {name=C43 value="\{10.2f*cscale\}" m=1}
C {devices/lab_pin.sym} 3000 -230 0 0 {name=l193 lab=outn}
C {devices/lab_pin.sym} 3000 -170 0 0 {name=l194 lab=gn11}
C {devices/res.sym} 3000 200 0 0 {name=R33 value="\{16.2k*rscale\}" m=1}
C {devices/lab_pin.sym} 3000 170 0 0 {name=l195 lab=gn11}
C {devices/lab_pin.sym} 3000 230 0 0 {name=l196 lab=cm}
C {devices/capa.sym} 3100 200 0 0 {name=C44 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 3100 170 0 0 {name=l197 lab=gn11}
C {devices/lab_pin.sym} 3100 230 0 0 {name=l198 lab=vss}
C {devices/res.sym} 3450 -400 0 0 {name=R34 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 3450 -430 0 0 {name=l199 lab=d12}
C {devices/lab_pin.sym} 3450 -370 0 0 {name=l200 lab=vctrl}
C {devices/res.sym} 3450 400 0 0 {name=R35 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 3450 370 0 0 {name=l201 lab=s12}
C {devices/lab_pin.sym} 3450 430 0 0 {name=l202 lab=vctrl}
C {devices/capa.sym} 3550 -400 0 0 {name=C45 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 3550 -430 0 0 {name=l203 lab=d12}
C {devices/lab_pin.sym} 3550 -370 0 0 {name=l204 lab=vss}
C {devices/capa.sym} 3550 400 0 0 {name=C46 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 3550 370 0 0 {name=l205 lab=s12}
C {devices/lab_pin.sym} 3550 430 0 0 {name=l206 lab=vss}
C {nfet.sym} 3300 0 0 0 {name=N12 model=nmos_sram l=60n nfin=58}
C {devices/lab_pin.sym} 3320 -30 0 1 {name=l207 lab=d12}
C {devices/lab_pin.sym} 3320 30 0 1 {name=l208 lab=s12}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l209 lab=gn12}
C {devices/lab_pin.sym} 3320 0 0 1 {name=l210 lab=vss}
C {devices/capa.sym} 3300 -200 0 0 {name=C47 value="\{8.7f*cscale\}" m=1}
C {devices/lab_pin.sym} 3300 -230 0 0 {name=l211 lab=outn}
C {devices/lab_pin.sym} 3300 -170 0 0 {name=l212 lab=gn12}
C {devices/res.sym} 3300 200 0 0 {name=R36 value="\{19k*rscale\}" m=1}
C {devices/lab_pin.sym} 3300 170 0 0 {name=l213 lab=gn12}
C {devices/lab_pin.sym} 3300 230 0 0 {name=l214 lab=cm}
C {devices/capa.sym} 3400 200 0 0 {name=C48 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 3400 170 0 0 {name=l215 lab=gn12}
C {devices/lab_pin.sym} 3400 230 0 0 {name=l216 lab=vss}
C {devices/res.sym} 3900 -200 0 0 {name=R37 value="\{200k*rscale\}" m=1}
C {devices/lab_pin.sym} 3900 -230 0 0 {name=l217 lab=outp}
C {devices/lab_pin.sym} 3900 -170 0 0 {name=l218 lab=cm}
C {devices/res.sym} 3900 0 0 0 {name=R38 value="\{200k*rscale\}" m=1}
C {devices/lab_pin.sym} 3900 -30 0 0 {name=l219 lab=outn}
C {devices/lab_pin.sym} 3900 30 0 0 {name=l220 lab=cm}
C {devices/capa.sym} 4200 200 0 0 {name=C49 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 4200 170 0 0 {name=l221 lab=cm}
C {devices/lab_pin.sym} 4200 230 0 0 {name=l222 lab=vss}
