v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -200 0 0 {name=p1 lab=outp}
C {devices/iopin.sym} -600 -160 0 0 {name=p2 lab=outn}
C {devices/ipin.sym} -600 -120 0 0 {name=p3 lab=b0}
C {devices/ipin.sym} -600 -80 0 0 {name=p4 lab=b1}
C {devices/ipin.sym} -600 -40 0 0 {name=p5 lab=b2}
C {devices/ipin.sym} -600 0 0 0 {name=p6 lab=b3}
C {devices/ipin.sym} -600 40 0 0 {name=p7 lab=vctrl}
C {devices/iopin.sym} -600 80 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -600 120 0 0 {name=p9 lab=vss}
T {cap_bank: 4-bit binary-weighted switched capacitors with varactor slices switched with the bits (see cap_bank.md).} -600 -900 0 0 0.35 0.35 {}
T {Bit k, weight w = 2^k: Cp outp-xp and Cn outn-xn, w x 6.0 fF each; switch Nsw xp-xn (6w fins) with pull-downs (2w fins) to vss,} -600 -870 0 0 0.25 0.25 {}
T {all gated by gk = NOT bk from the bit inverter. bk low: the caps load the outputs (slowest); bk high: off, xp xn held at vss by} -600 -840 0 0 0.25 0.25 {}
T {Rbp Rbn (200k/w), so the frequency rises with the code.} -600 -810 0 0 0.25 0.25 {}
T {Varactor slices of bit k, each side: nmos_slvt l=60n 7w fins and nmos_sram l=60n 8w fins, drain and source on vctrl through 10 ohm} -600 -780 0 0 0.25 0.25 {}
T {straps of their own, gate coupled to the output by 0.15 fF a fin and biased from gk through 1.1 Mohm / nfin. Bit on (gk = vdd): the} -600 -750 0 0 0.25 0.25 {}
T {slices tune as the varactor cell's vdd-biased ones (steps at vdd - vctrl = 0.21 and 0.39 V, tt); bit off (gk = 0): gate at vss,} -600 -720 0 0 0.25 0.25 {}
T {Vgs = -vctrl, parked at their least capacitance. The tuning capacitance follows the bank's, so that Kvco/f holds over the bands.} -600 -690 0 0 0.25 0.25 {}
T {Unit 6.0 fF (7.2 before the slices): the slices add load; the top band keeps fmax above 4.7 GHz at ss_hot.} -600 -660 0 0 0.25 0.25 {}
T {Wire load on every local net gk xpk xnk, slice gates and straps.} -600 -630 0 0 0.25 0.25 {}
T {bit 0, weight 1: 6f a side, switch 6 fins, pull-downs 2 fins; varactor slices slvt 7 fins, sram 8 fins, gates biased from g0} 0 -420 0 0 0.25 0.25 {}
C {pfet.sym} 0 -300 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 lab=g0}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l3 lab=b0}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
C {nfet.sym} 0 -150 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l5 lab=g0}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l7 lab=b0}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l8 lab=vss}
C {devices/capa.sym} 300 -250 0 0 {name=C1 value="\{6f*cscale\}" m=1}
C {devices/lab_pin.sym} 300 -280 0 0 {name=l9 lab=outp}
C {devices/lab_pin.sym} 300 -220 0 0 {name=l10 lab=xp0}
C {devices/capa.sym} 500 -250 0 0 {name=C2 value="\{6f*cscale\}" m=1}
C {devices/lab_pin.sym} 500 -280 0 0 {name=l11 lab=outn}
C {devices/lab_pin.sym} 500 -220 0 0 {name=l12 lab=xn0}
C {nfet.sym} 300 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=6}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l13 lab=xp0}
C {devices/lab_pin.sym} 320 30 0 1 {name=l14 lab=xn0}
C {devices/lab_pin.sym} 280 0 0 0 {name=l15 lab=g0}
C {devices/lab_pin.sym} 320 0 0 1 {name=l16 lab=vss}
C {nfet.sym} 300 200 0 0 {name=N4 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 320 170 0 1 {name=l17 lab=xp0}
C {devices/lab_pin.sym} 320 230 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 280 200 0 0 {name=l19 lab=g0}
C {devices/lab_pin.sym} 320 200 0 1 {name=l20 lab=vss}
C {nfet.sym} 600 200 0 0 {name=N5 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 170 0 1 {name=l21 lab=xn0}
C {devices/lab_pin.sym} 620 230 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 580 200 0 0 {name=l23 lab=g0}
C {devices/lab_pin.sym} 620 200 0 1 {name=l24 lab=vss}
C {devices/res.sym} 300 330 0 0 {name=RBP0 value="\{200k*rscale\}" m=1}
C {devices/lab_pin.sym} 300 300 0 0 {name=l25 lab=xp0}
C {devices/lab_pin.sym} 300 360 0 0 {name=l26 lab=vss}
C {devices/res.sym} 600 330 0 0 {name=RBN0 value="\{200k*rscale\}" m=1}
C {devices/lab_pin.sym} 600 300 0 0 {name=l27 lab=xn0}
C {devices/lab_pin.sym} 600 360 0 0 {name=l28 lab=vss}
C {devices/capa.sym} 900 0 0 0 {name=C3 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l29 lab=g0}
C {devices/lab_pin.sym} 900 30 0 0 {name=l30 lab=vss}
C {devices/capa.sym} 1100 0 0 0 {name=C4 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l31 lab=xp0}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l32 lab=vss}
C {devices/capa.sym} 1300 0 0 0 {name=C5 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l33 lab=xn0}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l34 lab=vss}
C {devices/res.sym} 1200 1000 0 0 {name=RDp0_0 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 1200 970 0 0 {name=l35 lab=dvp0_0}
C {devices/lab_pin.sym} 1200 1030 0 0 {name=l36 lab=vctrl}
C {devices/res.sym} 1200 1200 0 0 {name=RSp0_0 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l37 lab=svp0_0}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l38 lab=vctrl}
C {devices/capa.sym} 1300 1000 0 0 {name=C6 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1300 970 0 0 {name=l39 lab=dvp0_0}
C {devices/lab_pin.sym} 1300 1030 0 0 {name=l40 lab=vss}
C {devices/capa.sym} 1300 1200 0 0 {name=C7 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1300 1170 0 0 {name=l41 lab=svp0_0}
C {devices/lab_pin.sym} 1300 1230 0 0 {name=l42 lab=vss}
C {nfet.sym} 1200 600 0 0 {name=N6 model=nmos_slvt l=60n nfin=7}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l43 lab=dvp0_0}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l44 lab=svp0_0}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l45 lab=vp0_0}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l46 lab=vss}
C {devices/capa.sym} 1200 400 0 0 {name=C8 value="\{1.05f*cscale\}" m=1}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l47 lab=outp}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l48 lab=vp0_0}
C {devices/res.sym} 1200 800 0 0 {name=RVp0_0 value="\{157k*rscale\}" m=1}
C {devices/lab_pin.sym} 1200 770 0 0 {name=l49 lab=vp0_0}
C {devices/lab_pin.sym} 1200 830 0 0 {name=l50 lab=g0}
C {devices/capa.sym} 1300 800 0 0 {name=C9 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1300 770 0 0 {name=l51 lab=vp0_0}
C {devices/lab_pin.sym} 1300 830 0 0 {name=l52 lab=vss}
C {devices/res.sym} 1500 1000 0 0 {name=RDp0_1 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 1500 970 0 0 {name=l53 lab=dvp0_1}
C {devices/lab_pin.sym} 1500 1030 0 0 {name=l54 lab=vctrl}
C {devices/res.sym} 1500 1200 0 0 {name=RSp0_1 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 1500 1170 0 0 {name=l55 lab=svp0_1}
C {devices/lab_pin.sym} 1500 1230 0 0 {name=l56 lab=vctrl}
C {devices/capa.sym} 1600 1000 0 0 {name=C10 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1600 970 0 0 {name=l57 lab=dvp0_1}
C {devices/lab_pin.sym} 1600 1030 0 0 {name=l58 lab=vss}
C {devices/capa.sym} 1600 1200 0 0 {name=C11 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1600 1170 0 0 {name=l59 lab=svp0_1}
C {devices/lab_pin.sym} 1600 1230 0 0 {name=l60 lab=vss}
C {nfet.sym} 1500 600 0 0 {name=N7 model=nmos_sram l=60n nfin=8}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l61 lab=dvp0_1}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l62 lab=svp0_1}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l63 lab=vp0_1}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l64 lab=vss}
C {devices/capa.sym} 1500 400 0 0 {name=C12 value="\{1.2f*cscale\}" m=1}
C {devices/lab_pin.sym} 1500 370 0 0 {name=l65 lab=outp}
C {devices/lab_pin.sym} 1500 430 0 0 {name=l66 lab=vp0_1}
C {devices/res.sym} 1500 800 0 0 {name=RVp0_1 value="\{138k*rscale\}" m=1}
C {devices/lab_pin.sym} 1500 770 0 0 {name=l67 lab=vp0_1}
C {devices/lab_pin.sym} 1500 830 0 0 {name=l68 lab=g0}
C {devices/capa.sym} 1600 800 0 0 {name=C13 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1600 770 0 0 {name=l69 lab=vp0_1}
C {devices/lab_pin.sym} 1600 830 0 0 {name=l70 lab=vss}
C {devices/res.sym} 1800 1000 0 0 {name=RDn0_0 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 1800 970 0 0 {name=l71 lab=dvn0_0}
C {devices/lab_pin.sym} 1800 1030 0 0 {name=l72 lab=vctrl}
C {devices/res.sym} 1800 1200 0 0 {name=RSn0_0 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 1800 1170 0 0 {name=l73 lab=svn0_0}
C {devices/lab_pin.sym} 1800 1230 0 0 {name=l74 lab=vctrl}
C {devices/capa.sym} 1900 1000 0 0 {name=C14 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1900 970 0 0 {name=l75 lab=dvn0_0}
C {devices/lab_pin.sym} 1900 1030 0 0 {name=l76 lab=vss}
C {devices/capa.sym} 1900 1200 0 0 {name=C15 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1900 1170 0 0 {name=l77 lab=svn0_0}
C {devices/lab_pin.sym} 1900 1230 0 0 {name=l78 lab=vss}
C {nfet.sym} 1800 600 0 0 {name=N8 model=nmos_slvt l=60n nfin=7}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l79 lab=dvn0_0}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l80 lab=svn0_0}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l81 lab=vn0_0}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l82 lab=vss}
C {devices/capa.sym} 1800 400 0 0 {name=C16 value="\{1.05f*cscale\}" m=1}
C {devices/lab_pin.sym} 1800 370 0 0 {name=l83 lab=outn}
C {devices/lab_pin.sym} 1800 430 0 0 {name=l84 lab=vn0_0}
C {devices/res.sym} 1800 800 0 0 {name=RVn0_0 value="\{157k*rscale\}" m=1}
C {devices/lab_pin.sym} 1800 770 0 0 {name=l85 lab=vn0_0}
C {devices/lab_pin.sym} 1800 830 0 0 {name=l86 lab=g0}
C {devices/capa.sym} 1900 800 0 0 {name=C17 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1900 770 0 0 {name=l87 lab=vn0_0}
C {devices/lab_pin.sym} 1900 830 0 0 {name=l88 lab=vss}
C {devices/res.sym} 2100 1000 0 0 {name=RDn0_1 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 2100 970 0 0 {name=l89 lab=dvn0_1}
C {devices/lab_pin.sym} 2100 1030 0 0 {name=l90 lab=vctrl}
C {devices/res.sym} 2100 1200 0 0 {name=RSn0_1 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 2100 1170 0 0 {name=l91 lab=svn0_1}
C {devices/lab_pin.sym} 2100 1230 0 0 {name=l92 lab=vctrl}
C {devices/capa.sym} 2200 1000 0 0 {name=C18 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 2200 970 0 0 {name=l93 lab=dvn0_1}
C {devices/lab_pin.sym} 2200 1030 0 0 {name=l94 lab=vss}
C {devices/capa.sym} 2200 1200 0 0 {name=C19 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 2200 1170 0 0 {name=l95 lab=svn0_1}
C {devices/lab_pin.sym} 2200 1230 0 0 {name=l96 lab=vss}
C {nfet.sym} 2100 600 0 0 {name=N9 model=nmos_sram l=60n nfin=8}
C {devices/lab_pin.sym} 2120 570 0 1 {name=l97 lab=dvn0_1}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l98 lab=svn0_1}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l99 lab=vn0_1}
C {devices/lab_pin.sym} 2120 600 0 1 {name=l100 lab=vss}
C {devices/capa.sym} 2100 400 0 0 {name=C20 value="\{1.2f*cscale\}" m=1}
C {devices/lab_pin.sym} 2100 370 0 0 {name=l101 lab=outn}
C {devices/lab_pin.sym} 2100 430 0 0 {name=l102 lab=vn0_1}
C {devices/res.sym} 2100 800 0 0 {name=RVn0_1 value="\{138k*rscale\}" m=1}
C {devices/lab_pin.sym} 2100 770 0 0 {name=l103 lab=vn0_1}
C {devices/lab_pin.sym} 2100 830 0 0 {name=l104 lab=g0}
C {devices/capa.sym} 2200 800 0 0 {name=C21 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 2200 770 0 0 {name=l105 lab=vn0_1}
C {devices/lab_pin.sym} 2200 830 0 0 {name=l106 lab=vss}
T {bit 1, weight 2: 12f a side, switch 12 fins, pull-downs 4 fins; varactor slices slvt 14 fins, sram 16 fins, gates biased from g1} 3200 -420 0 0 0.25 0.25 {}
C {pfet.sym} 3200 -300 0 0 {name=N10 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3220 -330 0 1 {name=l107 lab=g1}
C {devices/lab_pin.sym} 3220 -270 0 1 {name=l108 lab=vdd}
C {devices/lab_pin.sym} 3180 -300 0 0 {name=l109 lab=b1}
C {devices/lab_pin.sym} 3220 -300 0 1 {name=l110 lab=vdd}
C {nfet.sym} 3200 -150 0 0 {name=N11 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3220 -180 0 1 {name=l111 lab=g1}
C {devices/lab_pin.sym} 3220 -120 0 1 {name=l112 lab=vss}
C {devices/lab_pin.sym} 3180 -150 0 0 {name=l113 lab=b1}
C {devices/lab_pin.sym} 3220 -150 0 1 {name=l114 lab=vss}
C {devices/capa.sym} 3500 -250 0 0 {name=C22 value="\{12f*cscale\}" m=1}
C {devices/lab_pin.sym} 3500 -280 0 0 {name=l115 lab=outp}
C {devices/lab_pin.sym} 3500 -220 0 0 {name=l116 lab=xp1}
C {devices/capa.sym} 3700 -250 0 0 {name=C23 value="\{12f*cscale\}" m=1}
C {devices/lab_pin.sym} 3700 -280 0 0 {name=l117 lab=outn}
C {devices/lab_pin.sym} 3700 -220 0 0 {name=l118 lab=xn1}
C {nfet.sym} 3500 0 0 0 {name=N12 model=nmos_lvt l=20n nfin=12}
C {devices/lab_pin.sym} 3520 -30 0 1 {name=l119 lab=xp1}
C {devices/lab_pin.sym} 3520 30 0 1 {name=l120 lab=xn1}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l121 lab=g1}
C {devices/lab_pin.sym} 3520 0 0 1 {name=l122 lab=vss}
C {nfet.sym} 3500 200 0 0 {name=N13 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 3520 170 0 1 {name=l123 lab=xp1}
C {devices/lab_pin.sym} 3520 230 0 1 {name=l124 lab=vss}
C {devices/lab_pin.sym} 3480 200 0 0 {name=l125 lab=g1}
C {devices/lab_pin.sym} 3520 200 0 1 {name=l126 lab=vss}
C {nfet.sym} 3800 200 0 0 {name=N14 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 3820 170 0 1 {name=l127 lab=xn1}
C {devices/lab_pin.sym} 3820 230 0 1 {name=l128 lab=vss}
C {devices/lab_pin.sym} 3780 200 0 0 {name=l129 lab=g1}
C {devices/lab_pin.sym} 3820 200 0 1 {name=l130 lab=vss}
C {devices/res.sym} 3500 330 0 0 {name=RBP1 value="\{100k*rscale\}" m=1}
C {devices/lab_pin.sym} 3500 300 0 0 {name=l131 lab=xp1}
C {devices/lab_pin.sym} 3500 360 0 0 {name=l132 lab=vss}
C {devices/res.sym} 3800 330 0 0 {name=RBN1 value="\{100k*rscale\}" m=1}
C {devices/lab_pin.sym} 3800 300 0 0 {name=l133 lab=xn1}
C {devices/lab_pin.sym} 3800 360 0 0 {name=l134 lab=vss}
C {devices/capa.sym} 4100 0 0 0 {name=C24 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 4100 -30 0 0 {name=l135 lab=g1}
C {devices/lab_pin.sym} 4100 30 0 0 {name=l136 lab=vss}
C {devices/capa.sym} 4300 0 0 0 {name=C25 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 4300 -30 0 0 {name=l137 lab=xp1}
C {devices/lab_pin.sym} 4300 30 0 0 {name=l138 lab=vss}
C {devices/capa.sym} 4500 0 0 0 {name=C26 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 4500 -30 0 0 {name=l139 lab=xn1}
C {devices/lab_pin.sym} 4500 30 0 0 {name=l140 lab=vss}
C {devices/res.sym} 4400 1000 0 0 {name=RDp1_0 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 4400 970 0 0 {name=l141 lab=dvp1_0}
C {devices/lab_pin.sym} 4400 1030 0 0 {name=l142 lab=vctrl}
C {devices/res.sym} 4400 1200 0 0 {name=RSp1_0 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 4400 1170 0 0 {name=l143 lab=svp1_0}
C {devices/lab_pin.sym} 4400 1230 0 0 {name=l144 lab=vctrl}
C {devices/capa.sym} 4500 1000 0 0 {name=C27 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 4500 970 0 0 {name=l145 lab=dvp1_0}
C {devices/lab_pin.sym} 4500 1030 0 0 {name=l146 lab=vss}
C {devices/capa.sym} 4500 1200 0 0 {name=C28 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 4500 1170 0 0 {name=l147 lab=svp1_0}
C {devices/lab_pin.sym} 4500 1230 0 0 {name=l148 lab=vss}
C {nfet.sym} 4400 600 0 0 {name=N15 model=nmos_slvt l=60n nfin=14}
C {devices/lab_pin.sym} 4420 570 0 1 {name=l149 lab=dvp1_0}
C {devices/lab_pin.sym} 4420 630 0 1 {name=l150 lab=svp1_0}
C {devices/lab_pin.sym} 4380 600 0 0 {name=l151 lab=vp1_0}
C {devices/lab_pin.sym} 4420 600 0 1 {name=l152 lab=vss}
C {devices/capa.sym} 4400 400 0 0 {name=C29 value="\{2.1f*cscale\}" m=1}
C {devices/lab_pin.sym} 4400 370 0 0 {name=l153 lab=outp}
C {devices/lab_pin.sym} 4400 430 0 0 {name=l154 lab=vp1_0}
C {devices/res.sym} 4400 800 0 0 {name=RVp1_0 value="\{78.6k*rscale\}" m=1}
C {devices/lab_pin.sym} 4400 770 0 0 {name=l155 lab=vp1_0}
C {devices/lab_pin.sym} 4400 830 0 0 {name=l156 lab=g1}
C {devices/capa.sym} 4500 800 0 0 {name=C30 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 4500 770 0 0 {name=l157 lab=vp1_0}
C {devices/lab_pin.sym} 4500 830 0 0 {name=l158 lab=vss}
C {devices/res.sym} 4700 1000 0 0 {name=RDp1_1 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 4700 970 0 0 {name=l159 lab=dvp1_1}
C {devices/lab_pin.sym} 4700 1030 0 0 {name=l160 lab=vctrl}
C {devices/res.sym} 4700 1200 0 0 {name=RSp1_1 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 4700 1170 0 0 {name=l161 lab=svp1_1}
C {devices/lab_pin.sym} 4700 1230 0 0 {name=l162 lab=vctrl}
C {devices/capa.sym} 4800 1000 0 0 {name=C31 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 4800 970 0 0 {name=l163 lab=dvp1_1}
C {devices/lab_pin.sym} 4800 1030 0 0 {name=l164 lab=vss}
C {devices/capa.sym} 4800 1200 0 0 {name=C32 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 4800 1170 0 0 {name=l165 lab=svp1_1}
C {devices/lab_pin.sym} 4800 1230 0 0 {name=l166 lab=vss}
C {nfet.sym} 4700 600 0 0 {name=N16 model=nmos_sram l=60n nfin=16}
C {devices/lab_pin.sym} 4720 570 0 1 {name=l167 lab=dvp1_1}
C {devices/lab_pin.sym} 4720 630 0 1 {name=l168 lab=svp1_1}
C {devices/lab_pin.sym} 4680 600 0 0 {name=l169 lab=vp1_1}
C {devices/lab_pin.sym} 4720 600 0 1 {name=l170 lab=vss}
C {devices/capa.sym} 4700 400 0 0 {name=C33 value="\{2.4f*cscale\}" m=1}
C {devices/lab_pin.sym} 4700 370 0 0 {name=l171 lab=outp}
C {devices/lab_pin.sym} 4700 430 0 0 {name=l172 lab=vp1_1}
C {devices/res.sym} 4700 800 0 0 {name=RVp1_1 value="\{68.8k*rscale\}" m=1}
C {devices/lab_pin.sym} 4700 770 0 0 {name=l173 lab=vp1_1}
C {devices/lab_pin.sym} 4700 830 0 0 {name=l174 lab=g1}
C {devices/capa.sym} 4800 800 0 0 {name=C34 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 4800 770 0 0 {name=l175 lab=vp1_1}
C {devices/lab_pin.sym} 4800 830 0 0 {name=l176 lab=vss}
C {devices/res.sym} 5000 1000 0 0 {name=RDn1_0 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 5000 970 0 0 {name=l177 lab=dvn1_0}
C {devices/lab_pin.sym} 5000 1030 0 0 {name=l178 lab=vctrl}
C {devices/res.sym} 5000 1200 0 0 {name=RSn1_0 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 5000 1170 0 0 {name=l179 lab=svn1_0}
C {devices/lab_pin.sym} 5000 1230 0 0 {name=l180 lab=vctrl}
C {devices/capa.sym} 5100 1000 0 0 {name=C35 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 5100 970 0 0 {name=l181 lab=dvn1_0}
C {devices/lab_pin.sym} 5100 1030 0 0 {name=l182 lab=vss}
C {devices/capa.sym} 5100 1200 0 0 {name=C36 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 5100 1170 0 0 {name=l183 lab=svn1_0}
C {devices/lab_pin.sym} 5100 1230 0 0 {name=l184 lab=vss}
C {nfet.sym} 5000 600 0 0 {name=N17 model=nmos_slvt l=60n nfin=14}
C {devices/lab_pin.sym} 5020 570 0 1 {name=l185 lab=dvn1_0}
C {devices/lab_pin.sym} 5020 630 0 1 {name=l186 lab=svn1_0}
C {devices/lab_pin.sym} 4980 600 0 0 {name=l187 lab=vn1_0}
C {devices/lab_pin.sym} 5020 600 0 1 {name=l188 lab=vss}
C {devices/capa.sym} 5000 400 0 0 {name=C37 value="\{2.1f*cscale\}" m=1}
C {devices/lab_pin.sym} 5000 370 0 0 {name=l189 lab=outn}
C {devices/lab_pin.sym} 5000 430 0 0 {name=l190 lab=vn1_0}
C {devices/res.sym} 5000 800 0 0 {name=RVn1_0 value="\{78.6k*rscale\}" m=1}
C {devices/lab_pin.sym} 5000 770 0 0 {name=l191 lab=vn1_0}
C {devices/lab_pin.sym} 5000 830 0 0 {name=l192 lab=g1}
C {devices/capa.sym} 5100 800 0 0 {name=C38 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 5100 770 0 0 {name=l193 lab=vn1_0}
C {devices/lab_pin.sym} 5100 830 0 0 {name=l194 lab=vss}
C {devices/res.sym} 5300 1000 0 0 {name=RDn1_1 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 5300 970 0 0 {name=l195 lab=dvn1_1}
C {devices/lab_pin.sym} 5300 1030 0 0 {name=l196 lab=vctrl}
C {devices/res.sym} 5300 1200 0 0 {name=RSn1_1 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 5300 1170 0 0 {name=l197 lab=svn1_1}
C {devices/lab_pin.sym} 5300 1230 0 0 {name=l198 lab=vctrl}
C {devices/capa.sym} 5400 1000 0 0 {name=C39 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 5400 970 0 0 {name=l199 lab=dvn1_1}
C {devices/lab_pin.sym} 5400 1030 0 0 {name=l200 lab=vss}
C {devices/capa.sym} 5400 1200 0 0 {name=C40 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 5400 1170 0 0 {name=l201 lab=svn1_1}
C {devices/lab_pin.sym} 5400 1230 0 0 {name=l202 lab=vss}
C {nfet.sym} 5300 600 0 0 {name=N18 model=nmos_sram l=60n nfin=16}
C {devices/lab_pin.sym} 5320 570 0 1 {name=l203 lab=dvn1_1}
C {devices/lab_pin.sym} 5320 630 0 1 {name=l204 lab=svn1_1}
C {devices/lab_pin.sym} 5280 600 0 0 {name=l205 lab=vn1_1}
C {devices/lab_pin.sym} 5320 600 0 1 {name=l206 lab=vss}
C {devices/capa.sym} 5300 400 0 0 {name=C41 value="\{2.4f*cscale\}" m=1}
C {devices/lab_pin.sym} 5300 370 0 0 {name=l207 lab=outn}
C {devices/lab_pin.sym} 5300 430 0 0 {name=l208 lab=vn1_1}
C {devices/res.sym} 5300 800 0 0 {name=RVn1_1 value="\{68.8k*rscale\}" m=1}
C {devices/lab_pin.sym} 5300 770 0 0 {name=l209 lab=vn1_1}
C {devices/lab_pin.sym} 5300 830 0 0 {name=l210 lab=g1}
C {devices/capa.sym} 5400 800 0 0 {name=C42 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 5400 770 0 0 {name=l211 lab=vn1_1}
C {devices/lab_pin.sym} 5400 830 0 0 {name=l212 lab=vss}
T {bit 2, weight 4: 24f a side, switch 24 fins, pull-downs 8 fins; varactor slices slvt 28 fins, sram 32 fins, gates biased from g2} 6400 -420 0 0 0.25 0.25 {}
C {pfet.sym} 6400 -300 0 0 {name=N19 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 6420 -330 0 1 {name=l213 lab=g2}
C {devices/lab_pin.sym} 6420 -270 0 1 {name=l214 lab=vdd}
C {devices/lab_pin.sym} 6380 -300 0 0 {name=l215 lab=b2}
C {devices/lab_pin.sym} 6420 -300 0 1 {name=l216 lab=vdd}
C {nfet.sym} 6400 -150 0 0 {name=N20 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 6420 -180 0 1 {name=l217 lab=g2}
C {devices/lab_pin.sym} 6420 -120 0 1 {name=l218 lab=vss}
C {devices/lab_pin.sym} 6380 -150 0 0 {name=l219 lab=b2}
C {devices/lab_pin.sym} 6420 -150 0 1 {name=l220 lab=vss}
C {devices/capa.sym} 6700 -250 0 0 {name=C43 value="\{24f*cscale\}" m=1}
C {devices/lab_pin.sym} 6700 -280 0 0 {name=l221 lab=outp}
C {devices/lab_pin.sym} 6700 -220 0 0 {name=l222 lab=xp2}
C {devices/capa.sym} 6900 -250 0 0 {name=C44 value="\{24f*cscale\}" m=1}
C {devices/lab_pin.sym} 6900 -280 0 0 {name=l223 lab=outn}
C {devices/lab_pin.sym} 6900 -220 0 0 {name=l224 lab=xn2}
C {nfet.sym} 6700 0 0 0 {name=N21 model=nmos_lvt l=20n nfin=24}
C {devices/lab_pin.sym} 6720 -30 0 1 {name=l225 lab=xp2}
C {devices/lab_pin.sym} 6720 30 0 1 {name=l226 lab=xn2}
C {devices/lab_pin.sym} 6680 0 0 0 {name=l227 lab=g2}
C {devices/lab_pin.sym} 6720 0 0 1 {name=l228 lab=vss}
C {nfet.sym} 6700 200 0 0 {name=N22 model=nmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 6720 170 0 1 {name=l229 lab=xp2}
C {devices/lab_pin.sym} 6720 230 0 1 {name=l230 lab=vss}
C {devices/lab_pin.sym} 6680 200 0 0 {name=l231 lab=g2}
C {devices/lab_pin.sym} 6720 200 0 1 {name=l232 lab=vss}
C {nfet.sym} 7000 200 0 0 {name=N23 model=nmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 7020 170 0 1 {name=l233 lab=xn2}
C {devices/lab_pin.sym} 7020 230 0 1 {name=l234 lab=vss}
C {devices/lab_pin.sym} 6980 200 0 0 {name=l235 lab=g2}
C {devices/lab_pin.sym} 7020 200 0 1 {name=l236 lab=vss}
C {devices/res.sym} 6700 330 0 0 {name=RBP2 value="\{50k*rscale\}" m=1}
C {devices/lab_pin.sym} 6700 300 0 0 {name=l237 lab=xp2}
C {devices/lab_pin.sym} 6700 360 0 0 {name=l238 lab=vss}
C {devices/res.sym} 7000 330 0 0 {name=RBN2 value="\{50k*rscale\}" m=1}
C {devices/lab_pin.sym} 7000 300 0 0 {name=l239 lab=xn2}
C {devices/lab_pin.sym} 7000 360 0 0 {name=l240 lab=vss}
C {devices/capa.sym} 7300 0 0 0 {name=C45 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 7300 -30 0 0 {name=l241 lab=g2}
C {devices/lab_pin.sym} 7300 30 0 0 {name=l242 lab=vss}
C {devices/capa.sym} 7500 0 0 0 {name=C46 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 7500 -30 0 0 {name=l243 lab=xp2}
C {devices/lab_pin.sym} 7500 30 0 0 {name=l244 lab=vss}
C {devices/capa.sym} 7700 0 0 0 {name=C47 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 7700 -30 0 0 {name=l245 lab=xn2}
C {devices/lab_pin.sym} 7700 30 0 0 {name=l246 lab=vss}
C {devices/res.sym} 7600 1000 0 0 {name=RDp2_0 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 7600 970 0 0 {name=l247 lab=dvp2_0}
C {devices/lab_pin.sym} 7600 1030 0 0 {name=l248 lab=vctrl}
C {devices/res.sym} 7600 1200 0 0 {name=RSp2_0 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 7600 1170 0 0 {name=l249 lab=svp2_0}
C {devices/lab_pin.sym} 7600 1230 0 0 {name=l250 lab=vctrl}
C {devices/capa.sym} 7700 1000 0 0 {name=C48 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 7700 970 0 0 {name=l251 lab=dvp2_0}
C {devices/lab_pin.sym} 7700 1030 0 0 {name=l252 lab=vss}
C {devices/capa.sym} 7700 1200 0 0 {name=C49 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 7700 1170 0 0 {name=l253 lab=svp2_0}
C {devices/lab_pin.sym} 7700 1230 0 0 {name=l254 lab=vss}
C {nfet.sym} 7600 600 0 0 {name=N24 model=nmos_slvt l=60n nfin=28}
C {devices/lab_pin.sym} 7620 570 0 1 {name=l255 lab=dvp2_0}
C {devices/lab_pin.sym} 7620 630 0 1 {name=l256 lab=svp2_0}
C {devices/lab_pin.sym} 7580 600 0 0 {name=l257 lab=vp2_0}
C {devices/lab_pin.sym} 7620 600 0 1 {name=l258 lab=vss}
C {devices/capa.sym} 7600 400 0 0 {name=C50 value="\{4.2f*cscale\}" m=1}
C {devices/lab_pin.sym} 7600 370 0 0 {name=l259 lab=outp}
C {devices/lab_pin.sym} 7600 430 0 0 {name=l260 lab=vp2_0}
C {devices/res.sym} 7600 800 0 0 {name=RVp2_0 value="\{39.3k*rscale\}" m=1}
C {devices/lab_pin.sym} 7600 770 0 0 {name=l261 lab=vp2_0}
C {devices/lab_pin.sym} 7600 830 0 0 {name=l262 lab=g2}
C {devices/capa.sym} 7700 800 0 0 {name=C51 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 7700 770 0 0 {name=l263 lab=vp2_0}
C {devices/lab_pin.sym} 7700 830 0 0 {name=l264 lab=vss}
C {devices/res.sym} 7900 1000 0 0 {name=RDp2_1 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 7900 970 0 0 {name=l265 lab=dvp2_1}
C {devices/lab_pin.sym} 7900 1030 0 0 {name=l266 lab=vctrl}
C {devices/res.sym} 7900 1200 0 0 {name=RSp2_1 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 7900 1170 0 0 {name=l267 lab=svp2_1}
C {devices/lab_pin.sym} 7900 1230 0 0 {name=l268 lab=vctrl}
C {devices/capa.sym} 8000 1000 0 0 {name=C52 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 8000 970 0 0 {name=l269 lab=dvp2_1}
C {devices/lab_pin.sym} 8000 1030 0 0 {name=l270 lab=vss}
C {devices/capa.sym} 8000 1200 0 0 {name=C53 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 8000 1170 0 0 {name=l271 lab=svp2_1}
C {devices/lab_pin.sym} 8000 1230 0 0 {name=l272 lab=vss}
C {nfet.sym} 7900 600 0 0 {name=N25 model=nmos_sram l=60n nfin=32}
C {devices/lab_pin.sym} 7920 570 0 1 {name=l273 lab=dvp2_1}
C {devices/lab_pin.sym} 7920 630 0 1 {name=l274 lab=svp2_1}
C {devices/lab_pin.sym} 7880 600 0 0 {name=l275 lab=vp2_1}
C {devices/lab_pin.sym} 7920 600 0 1 {name=l276 lab=vss}
C {devices/capa.sym} 7900 400 0 0 {name=C54 value="\{4.8f*cscale\}" m=1}
C {devices/lab_pin.sym} 7900 370 0 0 {name=l277 lab=outp}
C {devices/lab_pin.sym} 7900 430 0 0 {name=l278 lab=vp2_1}
C {devices/res.sym} 7900 800 0 0 {name=RVp2_1 value="\{34.4k*rscale\}" m=1}
C {devices/lab_pin.sym} 7900 770 0 0 {name=l279 lab=vp2_1}
C {devices/lab_pin.sym} 7900 830 0 0 {name=l280 lab=g2}
C {devices/capa.sym} 8000 800 0 0 {name=C55 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 8000 770 0 0 {name=l281 lab=vp2_1}
C {devices/lab_pin.sym} 8000 830 0 0 {name=l282 lab=vss}
C {devices/res.sym} 8200 1000 0 0 {name=RDn2_0 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 8200 970 0 0 {name=l283 lab=dvn2_0}
C {devices/lab_pin.sym} 8200 1030 0 0 {name=l284 lab=vctrl}
C {devices/res.sym} 8200 1200 0 0 {name=RSn2_0 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 8200 1170 0 0 {name=l285 lab=svn2_0}
C {devices/lab_pin.sym} 8200 1230 0 0 {name=l286 lab=vctrl}
C {devices/capa.sym} 8300 1000 0 0 {name=C56 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 8300 970 0 0 {name=l287 lab=dvn2_0}
C {devices/lab_pin.sym} 8300 1030 0 0 {name=l288 lab=vss}
C {devices/capa.sym} 8300 1200 0 0 {name=C57 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 8300 1170 0 0 {name=l289 lab=svn2_0}
C {devices/lab_pin.sym} 8300 1230 0 0 {name=l290 lab=vss}
C {nfet.sym} 8200 600 0 0 {name=N26 model=nmos_slvt l=60n nfin=28}
C {devices/lab_pin.sym} 8220 570 0 1 {name=l291 lab=dvn2_0}
C {devices/lab_pin.sym} 8220 630 0 1 {name=l292 lab=svn2_0}
C {devices/lab_pin.sym} 8180 600 0 0 {name=l293 lab=vn2_0}
C {devices/lab_pin.sym} 8220 600 0 1 {name=l294 lab=vss}
C {devices/capa.sym} 8200 400 0 0 {name=C58 value="\{4.2f*cscale\}" m=1}
C {devices/lab_pin.sym} 8200 370 0 0 {name=l295 lab=outn}
C {devices/lab_pin.sym} 8200 430 0 0 {name=l296 lab=vn2_0}
C {devices/res.sym} 8200 800 0 0 {name=RVn2_0 value="\{39.3k*rscale\}" m=1}
C {devices/lab_pin.sym} 8200 770 0 0 {name=l297 lab=vn2_0}
C {devices/lab_pin.sym} 8200 830 0 0 {name=l298 lab=g2}
C {devices/capa.sym} 8300 800 0 0 {name=C59 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 8300 770 0 0 {name=l299 lab=vn2_0}
C {devices/lab_pin.sym} 8300 830 0 0 {name=l300 lab=vss}
C {devices/res.sym} 8500 1000 0 0 {name=RDn2_1 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 8500 970 0 0 {name=l301 lab=dvn2_1}
C {devices/lab_pin.sym} 8500 1030 0 0 {name=l302 lab=vctrl}
C {devices/res.sym} 8500 1200 0 0 {name=RSn2_1 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 8500 1170 0 0 {name=l303 lab=svn2_1}
C {devices/lab_pin.sym} 8500 1230 0 0 {name=l304 lab=vctrl}
C {devices/capa.sym} 8600 1000 0 0 {name=C60 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 8600 970 0 0 {name=l305 lab=dvn2_1}
C {devices/lab_pin.sym} 8600 1030 0 0 {name=l306 lab=vss}
C {devices/capa.sym} 8600 1200 0 0 {name=C61 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 8600 1170 0 0 {name=l307 lab=svn2_1}
C {devices/lab_pin.sym} 8600 1230 0 0 {name=l308 lab=vss}
C {nfet.sym} 8500 600 0 0 {name=N27 model=nmos_sram l=60n nfin=32}
C {devices/lab_pin.sym} 8520 570 0 1 {name=l309 lab=dvn2_1}
C {devices/lab_pin.sym} 8520 630 0 1 {name=l310 lab=svn2_1}
C {devices/lab_pin.sym} 8480 600 0 0 {name=l311 lab=vn2_1}
C {devices/lab_pin.sym} 8520 600 0 1 {name=l312 lab=vss}
C {devices/capa.sym} 8500 400 0 0 {name=C62 value="\{4.8f*cscale\}" m=1}
C {devices/lab_pin.sym} 8500 370 0 0 {name=l313 lab=outn}
C {devices/lab_pin.sym} 8500 430 0 0 {name=l314 lab=vn2_1}
C {devices/res.sym} 8500 800 0 0 {name=RVn2_1 value="\{34.4k*rscale\}" m=1}
C {devices/lab_pin.sym} 8500 770 0 0 {name=l315 lab=vn2_1}
C {devices/lab_pin.sym} 8500 830 0 0 {name=l316 lab=g2}
C {devices/capa.sym} 8600 800 0 0 {name=C63 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 8600 770 0 0 {name=l317 lab=vn2_1}
C {devices/lab_pin.sym} 8600 830 0 0 {name=l318 lab=vss}
T {bit 3, weight 8: 48f a side, switch 48 fins, pull-downs 16 fins; varactor slices slvt 56 fins, sram 64 fins, gates biased from g3} 9600 -420 0 0 0.25 0.25 {}
C {pfet.sym} 9600 -300 0 0 {name=N28 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 9620 -330 0 1 {name=l319 lab=g3}
C {devices/lab_pin.sym} 9620 -270 0 1 {name=l320 lab=vdd}
C {devices/lab_pin.sym} 9580 -300 0 0 {name=l321 lab=b3}
C {devices/lab_pin.sym} 9620 -300 0 1 {name=l322 lab=vdd}
C {nfet.sym} 9600 -150 0 0 {name=N29 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 9620 -180 0 1 {name=l323 lab=g3}
C {devices/lab_pin.sym} 9620 -120 0 1 {name=l324 lab=vss}
C {devices/lab_pin.sym} 9580 -150 0 0 {name=l325 lab=b3}
C {devices/lab_pin.sym} 9620 -150 0 1 {name=l326 lab=vss}
C {devices/capa.sym} 9900 -250 0 0 {name=C64 value="\{48f*cscale\}" m=1}
C {devices/lab_pin.sym} 9900 -280 0 0 {name=l327 lab=outp}
C {devices/lab_pin.sym} 9900 -220 0 0 {name=l328 lab=xp3}
C {devices/capa.sym} 10100 -250 0 0 {name=C65 value="\{48f*cscale\}" m=1}
C {devices/lab_pin.sym} 10100 -280 0 0 {name=l329 lab=outn}
C {devices/lab_pin.sym} 10100 -220 0 0 {name=l330 lab=xn3}
C {nfet.sym} 9900 0 0 0 {name=N30 model=nmos_lvt l=20n nfin=48}
C {devices/lab_pin.sym} 9920 -30 0 1 {name=l331 lab=xp3}
C {devices/lab_pin.sym} 9920 30 0 1 {name=l332 lab=xn3}
C {devices/lab_pin.sym} 9880 0 0 0 {name=l333 lab=g3}
C {devices/lab_pin.sym} 9920 0 0 1 {name=l334 lab=vss}
C {nfet.sym} 9900 200 0 0 {name=N31 model=nmos_lvt l=20n nfin=16}
C {devices/lab_pin.sym} 9920 170 0 1 {name=l335 lab=xp3}
C {devices/lab_pin.sym} 9920 230 0 1 {name=l336 lab=vss}
C {devices/lab_pin.sym} 9880 200 0 0 {name=l337 lab=g3}
C {devices/lab_pin.sym} 9920 200 0 1 {name=l338 lab=vss}
C {nfet.sym} 10200 200 0 0 {name=N32 model=nmos_lvt l=20n nfin=16}
C {devices/lab_pin.sym} 10220 170 0 1 {name=l339 lab=xn3}
C {devices/lab_pin.sym} 10220 230 0 1 {name=l340 lab=vss}
C {devices/lab_pin.sym} 10180 200 0 0 {name=l341 lab=g3}
C {devices/lab_pin.sym} 10220 200 0 1 {name=l342 lab=vss}
C {devices/res.sym} 9900 330 0 0 {name=RBP3 value="\{25k*rscale\}" m=1}
C {devices/lab_pin.sym} 9900 300 0 0 {name=l343 lab=xp3}
C {devices/lab_pin.sym} 9900 360 0 0 {name=l344 lab=vss}
C {devices/res.sym} 10200 330 0 0 {name=RBN3 value="\{25k*rscale\}" m=1}
C {devices/lab_pin.sym} 10200 300 0 0 {name=l345 lab=xn3}
C {devices/lab_pin.sym} 10200 360 0 0 {name=l346 lab=vss}
C {devices/capa.sym} 10500 0 0 0 {name=C66 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 10500 -30 0 0 {name=l347 lab=g3}
C {devices/lab_pin.sym} 10500 30 0 0 {name=l348 lab=vss}
C {devices/capa.sym} 10700 0 0 0 {name=C67 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 10700 -30 0 0 {name=l349 lab=xp3}
C {devices/lab_pin.sym} 10700 30 0 0 {name=l350 lab=vss}
C {devices/capa.sym} 10900 0 0 0 {name=C68 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 10900 -30 0 0 {name=l351 lab=xn3}
C {devices/lab_pin.sym} 10900 30 0 0 {name=l352 lab=vss}
C {devices/res.sym} 10800 1000 0 0 {name=RDp3_0 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 10800 970 0 0 {name=l353 lab=dvp3_0}
C {devices/lab_pin.sym} 10800 1030 0 0 {name=l354 lab=vctrl}
C {devices/res.sym} 10800 1200 0 0 {name=RSp3_0 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 10800 1170 0 0 {name=l355 lab=svp3_0}
C {devices/lab_pin.sym} 10800 1230 0 0 {name=l356 lab=vctrl}
C {devices/capa.sym} 10900 1000 0 0 {name=C69 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 10900 970 0 0 {name=l357 lab=dvp3_0}
C {devices/lab_pin.sym} 10900 1030 0 0 {name=l358 lab=vss}
C {devices/capa.sym} 10900 1200 0 0 {name=C70 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 10900 1170 0 0 {name=l359 lab=svp3_0}
C {devices/lab_pin.sym} 10900 1230 0 0 {name=l360 lab=vss}
C {nfet.sym} 10800 600 0 0 {name=N33 model=nmos_slvt l=60n nfin=56}
C {devices/lab_pin.sym} 10820 570 0 1 {name=l361 lab=dvp3_0}
C {devices/lab_pin.sym} 10820 630 0 1 {name=l362 lab=svp3_0}
C {devices/lab_pin.sym} 10780 600 0 0 {name=l363 lab=vp3_0}
C {devices/lab_pin.sym} 10820 600 0 1 {name=l364 lab=vss}
C {devices/capa.sym} 10800 400 0 0 {name=C71 value="\{8.4f*cscale\}" m=1}
C {devices/lab_pin.sym} 10800 370 0 0 {name=l365 lab=outp}
C {devices/lab_pin.sym} 10800 430 0 0 {name=l366 lab=vp3_0}
C {devices/res.sym} 10800 800 0 0 {name=RVp3_0 value="\{19.6k*rscale\}" m=1}
C {devices/lab_pin.sym} 10800 770 0 0 {name=l367 lab=vp3_0}
C {devices/lab_pin.sym} 10800 830 0 0 {name=l368 lab=g3}
C {devices/capa.sym} 10900 800 0 0 {name=C72 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 10900 770 0 0 {name=l369 lab=vp3_0}
C {devices/lab_pin.sym} 10900 830 0 0 {name=l370 lab=vss}
C {devices/res.sym} 11100 1000 0 0 {name=RDp3_1 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 11100 970 0 0 {name=l371 lab=dvp3_1}
C {devices/lab_pin.sym} 11100 1030 0 0 {name=l372 lab=vctrl}
C {devices/res.sym} 11100 1200 0 0 {name=RSp3_1 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 11100 1170 0 0 {name=l373 lab=svp3_1}
C {devices/lab_pin.sym} 11100 1230 0 0 {name=l374 lab=vctrl}
C {devices/capa.sym} 11200 1000 0 0 {name=C73 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 11200 970 0 0 {name=l375 lab=dvp3_1}
C {devices/lab_pin.sym} 11200 1030 0 0 {name=l376 lab=vss}
C {devices/capa.sym} 11200 1200 0 0 {name=C74 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 11200 1170 0 0 {name=l377 lab=svp3_1}
C {devices/lab_pin.sym} 11200 1230 0 0 {name=l378 lab=vss}
C {nfet.sym} 11100 600 0 0 {name=N34 model=nmos_sram l=60n nfin=64}
C {devices/lab_pin.sym} 11120 570 0 1 {name=l379 lab=dvp3_1}
C {devices/lab_pin.sym} 11120 630 0 1 {name=l380 lab=svp3_1}
C {devices/lab_pin.sym} 11080 600 0 0 {name=l381 lab=vp3_1}
C {devices/lab_pin.sym} 11120 600 0 1 {name=l382 lab=vss}
C {devices/capa.sym} 11100 400 0 0 {name=C75 value="\{9.6f*cscale\}" m=1}
C {devices/lab_pin.sym} 11100 370 0 0 {name=l383 lab=outp}
C {devices/lab_pin.sym} 11100 430 0 0 {name=l384 lab=vp3_1}
C {devices/res.sym} 11100 800 0 0 {name=RVp3_1 value="\{17.2k*rscale\}" m=1}
C {devices/lab_pin.sym} 11100 770 0 0 {name=l385 lab=vp3_1}
C {devices/lab_pin.sym} 11100 830 0 0 {name=l386 lab=g3}
C {devices/capa.sym} 11200 800 0 0 {name=C76 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 11200 770 0 0 {name=l387 lab=vp3_1}
C {devices/lab_pin.sym} 11200 830 0 0 {name=l388 lab=vss}
C {devices/res.sym} 11400 1000 0 0 {name=RDn3_0 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 11400 970 0 0 {name=l389 lab=dvn3_0}
C {devices/lab_pin.sym} 11400 1030 0 0 {name=l390 lab=vctrl}
C {devices/res.sym} 11400 1200 0 0 {name=RSn3_0 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 11400 1170 0 0 {name=l391 lab=svn3_0}
C {devices/lab_pin.sym} 11400 1230 0 0 {name=l392 lab=vctrl}
C {devices/capa.sym} 11500 1000 0 0 {name=C77 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 11500 970 0 0 {name=l393 lab=dvn3_0}
C {devices/lab_pin.sym} 11500 1030 0 0 {name=l394 lab=vss}
C {devices/capa.sym} 11500 1200 0 0 {name=C78 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 11500 1170 0 0 {name=l395 lab=svn3_0}
C {devices/lab_pin.sym} 11500 1230 0 0 {name=l396 lab=vss}
C {nfet.sym} 11400 600 0 0 {name=N35 model=nmos_slvt l=60n nfin=56}
C {devices/lab_pin.sym} 11420 570 0 1 {name=l397 lab=dvn3_0}
C {devices/lab_pin.sym} 11420 630 0 1 {name=l398 lab=svn3_0}
C {devices/lab_pin.sym} 11380 600 0 0 {name=l399 lab=vn3_0}
C {devices/lab_pin.sym} 11420 600 0 1 {name=l400 lab=vss}
C {devices/capa.sym} 11400 400 0 0 {name=C79 value="\{8.4f*cscale\}" m=1}
C {devices/lab_pin.sym} 11400 370 0 0 {name=l401 lab=outn}
C {devices/lab_pin.sym} 11400 430 0 0 {name=l402 lab=vn3_0}
C {devices/res.sym} 11400 800 0 0 {name=RVn3_0 value="\{19.6k*rscale\}" m=1}
C {devices/lab_pin.sym} 11400 770 0 0 {name=l403 lab=vn3_0}
C {devices/lab_pin.sym} 11400 830 0 0 {name=l404 lab=g3}
C {devices/capa.sym} 11500 800 0 0 {name=C80 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 11500 770 0 0 {name=l405 lab=vn3_0}
C {devices/lab_pin.sym} 11500 830 0 0 {name=l406 lab=vss}
C {devices/res.sym} 11700 1000 0 0 {name=RDn3_1 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 11700 970 0 0 {name=l407 lab=dvn3_1}
C {devices/lab_pin.sym} 11700 1030 0 0 {name=l408 lab=vctrl}
C {devices/res.sym} 11700 1200 0 0 {name=RSn3_1 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 11700 1170 0 0 {name=l409 lab=svn3_1}
C {devices/lab_pin.sym} 11700 1230 0 0 {name=l410 lab=vctrl}
C {devices/capa.sym} 11800 1000 0 0 {name=C81 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 11800 970 0 0 {name=l411 lab=dvn3_1}
C {devices/lab_pin.sym} 11800 1030 0 0 {name=l412 lab=vss}
C {devices/capa.sym} 11800 1200 0 0 {name=C82 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 11800 1170 0 0 {name=l413 lab=svn3_1}
C {devices/lab_pin.sym} 11800 1230 0 0 {name=l414 lab=vss}
C {nfet.sym} 11700 600 0 0 {name=N36 model=nmos_sram l=60n nfin=64}
C {devices/lab_pin.sym} 11720 570 0 1 {name=l415 lab=dvn3_1}
C {devices/lab_pin.sym} 11720 630 0 1 {name=l416 lab=svn3_1}
C {devices/lab_pin.sym} 11680 600 0 0 {name=l417 lab=vn3_1}
C {devices/lab_pin.sym} 11720 600 0 1 {name=l418 lab=vss}
C {devices/capa.sym} 11700 400 0 0 {name=C83 value="\{9.6f*cscale\}" m=1}
C {devices/lab_pin.sym} 11700 370 0 0 {name=l419 lab=outn}
C {devices/lab_pin.sym} 11700 430 0 0 {name=l420 lab=vn3_1}
C {devices/res.sym} 11700 800 0 0 {name=RVn3_1 value="\{17.2k*rscale\}" m=1}
C {devices/lab_pin.sym} 11700 770 0 0 {name=l421 lab=vn3_1}
C {devices/lab_pin.sym} 11700 830 0 0 {name=l422 lab=g3}
C {devices/capa.sym} 11800 800 0 0 {name=C84 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 11800 770 0 0 {name=l423 lab=vn3_1}
C {devices/lab_pin.sym} 11800 830 0 0 {name=l424 lab=vss}
T {band 0 alone: Cz outp-xpz and outn-xnz, 9f a side, switch Nz xpz-xnz (2 fins) gated by z0 = NOR(b0..b3) (RZ 1 Mohm from vdd, four nmos to vss); held at vss by RBPZ RBNZ} 12800 -420 0 0 0.25 0.25 {}
C {devices/res.sym} 12800 -300 0 0 {name=RZ value="\{1Meg*rscale\}" m=1}
C {devices/lab_pin.sym} 12800 -330 0 0 {name=l425 lab=vdd}
C {devices/lab_pin.sym} 12800 -270 0 0 {name=l426 lab=z0}
C {nfet.sym} 12800 -150 0 0 {name=N37 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 12820 -180 0 1 {name=l427 lab=z0}
C {devices/lab_pin.sym} 12820 -120 0 1 {name=l428 lab=vss}
C {devices/lab_pin.sym} 12780 -150 0 0 {name=l429 lab=b0}
C {devices/lab_pin.sym} 12820 -150 0 1 {name=l430 lab=vss}
C {nfet.sym} 13000 -150 0 0 {name=N38 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 13020 -180 0 1 {name=l431 lab=z0}
C {devices/lab_pin.sym} 13020 -120 0 1 {name=l432 lab=vss}
C {devices/lab_pin.sym} 12980 -150 0 0 {name=l433 lab=b1}
C {devices/lab_pin.sym} 13020 -150 0 1 {name=l434 lab=vss}
C {nfet.sym} 13200 -150 0 0 {name=N39 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 13220 -180 0 1 {name=l435 lab=z0}
C {devices/lab_pin.sym} 13220 -120 0 1 {name=l436 lab=vss}
C {devices/lab_pin.sym} 13180 -150 0 0 {name=l437 lab=b2}
C {devices/lab_pin.sym} 13220 -150 0 1 {name=l438 lab=vss}
C {nfet.sym} 13400 -150 0 0 {name=N40 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 13420 -180 0 1 {name=l439 lab=z0}
C {devices/lab_pin.sym} 13420 -120 0 1 {name=l440 lab=vss}
C {devices/lab_pin.sym} 13380 -150 0 0 {name=l441 lab=b3}
C {devices/lab_pin.sym} 13420 -150 0 1 {name=l442 lab=vss}
C {devices/capa.sym} 13800 -250 0 0 {name=C85 value="\{9f*cscale\}" m=1}
C {devices/lab_pin.sym} 13800 -280 0 0 {name=l443 lab=outp}
C {devices/lab_pin.sym} 13800 -220 0 0 {name=l444 lab=xpz}
C {devices/capa.sym} 14000 -250 0 0 {name=C86 value="\{9f*cscale\}" m=1}
C {devices/lab_pin.sym} 14000 -280 0 0 {name=l445 lab=outn}
C {devices/lab_pin.sym} 14000 -220 0 0 {name=l446 lab=xnz}
C {nfet.sym} 13800 0 0 0 {name=N41 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 13820 -30 0 1 {name=l447 lab=xpz}
C {devices/lab_pin.sym} 13820 30 0 1 {name=l448 lab=xnz}
C {devices/lab_pin.sym} 13780 0 0 0 {name=l449 lab=z0}
C {devices/lab_pin.sym} 13820 0 0 1 {name=l450 lab=vss}
C {devices/res.sym} 13800 330 0 0 {name=RBPZ value="\{200k*rscale\}" m=1}
C {devices/lab_pin.sym} 13800 300 0 0 {name=l451 lab=xpz}
C {devices/lab_pin.sym} 13800 360 0 0 {name=l452 lab=vss}
C {devices/res.sym} 14000 330 0 0 {name=RBNZ value="\{200k*rscale\}" m=1}
C {devices/lab_pin.sym} 14000 300 0 0 {name=l453 lab=xnz}
C {devices/lab_pin.sym} 14000 360 0 0 {name=l454 lab=vss}
C {devices/capa.sym} 14200 0 0 0 {name=C87 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 14200 -30 0 0 {name=l455 lab=z0}
C {devices/lab_pin.sym} 14200 30 0 0 {name=l456 lab=vss}
C {devices/capa.sym} 14400 0 0 0 {name=C88 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 14400 -30 0 0 {name=l457 lab=xpz}
C {devices/lab_pin.sym} 14400 30 0 0 {name=l458 lab=vss}
C {devices/capa.sym} 14600 0 0 0 {name=C89 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 14600 -30 0 0 {name=l459 lab=xnz}
C {devices/lab_pin.sym} 14600 30 0 0 {name=l460 lab=vss}
