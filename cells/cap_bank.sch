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
C {devices/iopin.sym} -600 40 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -600 80 0 0 {name=p8 lab=vss}
T {cap_bank: 4-bit binary-weighted switched capacitors on one ring stage outputs (see cap_bank.md).} -600 -700 0 0 0.35 0.35 {}
T {Bit k, weight w = 2^k: Cp outp-xp and Cn outn-xn, w x 7.2 fF each; switch Nsw xp-xn (6w fins) with} -600 -660 0 0 0.25 0.25 {}
T {pull-downs Npp Npn (2w fins) to vss, all gated by gk = NOT bk from the bit inverter Nik/Npk.} -600 -630 0 0 0.25 0.25 {}
T {bk low: switches on, both caps to the virtual ground of the differential pair (slowest); bk high: off,} -600 -600 0 0 0.25 0.25 {}
T {xp xn are held at vss only by Rbp Rbn (200k/w) and only the off-state drain capacitance remains, so the frequency rises with the code.} -600 -570 0 0 0.25 0.25 {}
T {Switch: 6 fins a unit with the 2 fin pull-downs give about 380 ohm a side, Q about 10 at 6 GHz for 7.2 fF.} -600 -540 0 0 0.25 0.25 {}
T {bit 0, weight 1: 7.2 fF a side, switch 6 fins, pull-downs 2 fins} 0 -420 0 0 0.25 0.25 {}
C {pfet.sym} 0 -300 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l1 lab=g0}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l3 lab=b0}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
C {nfet.sym} 0 -150 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l5 lab=g0}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l7 lab=b0}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l8 lab=vss}
C {devices/capa.sym} 300 -250 0 0 {name=C1 value="\{7.2f*cscale\}" m=1}
C {devices/lab_pin.sym} 300 -280 0 0 {name=l9 lab=outp}
C {devices/lab_pin.sym} 300 -220 0 0 {name=l10 lab=xp0}
C {devices/capa.sym} 500 -250 0 0 {name=C2 value="\{7.2f*cscale\}" m=1}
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
C {devices/capa.sym} 900 0 0 0 {name=C6 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l25 lab=g0}
C {devices/lab_pin.sym} 900 30 0 0 {name=l26 lab=vss}
C {devices/capa.sym} 1100 0 0 0 {name=C7 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l27 lab=xp0}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l28 lab=vss}
C {devices/capa.sym} 1300 0 0 0 {name=C8 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l29 lab=xn0}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l30 lab=vss}
T {bit 1, weight 2: 14.4 fF a side, switch 12 fins, pull-downs 4 fins} 1600 -420 0 0 0.25 0.25 {}
C {pfet.sym} 1600 -300 0 0 {name=N11 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l31 lab=g1}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l33 lab=b1}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l34 lab=vdd}
C {nfet.sym} 1600 -150 0 0 {name=N12 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1620 -180 0 1 {name=l35 lab=g1}
C {devices/lab_pin.sym} 1620 -120 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} 1580 -150 0 0 {name=l37 lab=b1}
C {devices/lab_pin.sym} 1620 -150 0 1 {name=l38 lab=vss}
C {devices/capa.sym} 1900 -250 0 0 {name=C11 value="\{14.4f*cscale\}" m=1}
C {devices/lab_pin.sym} 1900 -280 0 0 {name=l39 lab=outp}
C {devices/lab_pin.sym} 1900 -220 0 0 {name=l40 lab=xp1}
C {devices/capa.sym} 2100 -250 0 0 {name=C12 value="\{14.4f*cscale\}" m=1}
C {devices/lab_pin.sym} 2100 -280 0 0 {name=l41 lab=outn}
C {devices/lab_pin.sym} 2100 -220 0 0 {name=l42 lab=xn1}
C {nfet.sym} 1900 0 0 0 {name=N13 model=nmos_lvt l=20n nfin=12}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l43 lab=xp1}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l44 lab=xn1}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l45 lab=g1}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l46 lab=vss}
C {nfet.sym} 1900 200 0 0 {name=N14 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1920 170 0 1 {name=l47 lab=xp1}
C {devices/lab_pin.sym} 1920 230 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} 1880 200 0 0 {name=l49 lab=g1}
C {devices/lab_pin.sym} 1920 200 0 1 {name=l50 lab=vss}
C {nfet.sym} 2200 200 0 0 {name=N15 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 2220 170 0 1 {name=l51 lab=xn1}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l53 lab=g1}
C {devices/lab_pin.sym} 2220 200 0 1 {name=l54 lab=vss}
C {devices/capa.sym} 2500 0 0 0 {name=C16 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 2500 -30 0 0 {name=l55 lab=g1}
C {devices/lab_pin.sym} 2500 30 0 0 {name=l56 lab=vss}
C {devices/capa.sym} 2700 0 0 0 {name=C17 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 2700 -30 0 0 {name=l57 lab=xp1}
C {devices/lab_pin.sym} 2700 30 0 0 {name=l58 lab=vss}
C {devices/capa.sym} 2900 0 0 0 {name=C18 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 2900 -30 0 0 {name=l59 lab=xn1}
C {devices/lab_pin.sym} 2900 30 0 0 {name=l60 lab=vss}
T {bit 2, weight 4: 28.8 fF a side, switch 24 fins, pull-downs 8 fins} 3200 -420 0 0 0.25 0.25 {}
C {pfet.sym} 3200 -300 0 0 {name=N21 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3220 -270 0 1 {name=l61 lab=g2}
C {devices/lab_pin.sym} 3220 -330 0 1 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 3180 -300 0 0 {name=l63 lab=b2}
C {devices/lab_pin.sym} 3220 -300 0 1 {name=l64 lab=vdd}
C {nfet.sym} 3200 -150 0 0 {name=N22 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3220 -180 0 1 {name=l65 lab=g2}
C {devices/lab_pin.sym} 3220 -120 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 3180 -150 0 0 {name=l67 lab=b2}
C {devices/lab_pin.sym} 3220 -150 0 1 {name=l68 lab=vss}
C {devices/capa.sym} 3500 -250 0 0 {name=C21 value="\{28.8f*cscale\}" m=1}
C {devices/lab_pin.sym} 3500 -280 0 0 {name=l69 lab=outp}
C {devices/lab_pin.sym} 3500 -220 0 0 {name=l70 lab=xp2}
C {devices/capa.sym} 3700 -250 0 0 {name=C22 value="\{28.8f*cscale\}" m=1}
C {devices/lab_pin.sym} 3700 -280 0 0 {name=l71 lab=outn}
C {devices/lab_pin.sym} 3700 -220 0 0 {name=l72 lab=xn2}
C {nfet.sym} 3500 0 0 0 {name=N23 model=nmos_lvt l=20n nfin=24}
C {devices/lab_pin.sym} 3520 -30 0 1 {name=l73 lab=xp2}
C {devices/lab_pin.sym} 3520 30 0 1 {name=l74 lab=xn2}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l75 lab=g2}
C {devices/lab_pin.sym} 3520 0 0 1 {name=l76 lab=vss}
C {nfet.sym} 3500 200 0 0 {name=N24 model=nmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 3520 170 0 1 {name=l77 lab=xp2}
C {devices/lab_pin.sym} 3520 230 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 3480 200 0 0 {name=l79 lab=g2}
C {devices/lab_pin.sym} 3520 200 0 1 {name=l80 lab=vss}
C {nfet.sym} 3800 200 0 0 {name=N25 model=nmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 3820 170 0 1 {name=l81 lab=xn2}
C {devices/lab_pin.sym} 3820 230 0 1 {name=l82 lab=vss}
C {devices/lab_pin.sym} 3780 200 0 0 {name=l83 lab=g2}
C {devices/lab_pin.sym} 3820 200 0 1 {name=l84 lab=vss}
C {devices/capa.sym} 4100 0 0 0 {name=C26 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 4100 -30 0 0 {name=l85 lab=g2}
C {devices/lab_pin.sym} 4100 30 0 0 {name=l86 lab=vss}
C {devices/capa.sym} 4300 0 0 0 {name=C27 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 4300 -30 0 0 {name=l87 lab=xp2}
C {devices/lab_pin.sym} 4300 30 0 0 {name=l88 lab=vss}
C {devices/capa.sym} 4500 0 0 0 {name=C28 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 4500 -30 0 0 {name=l89 lab=xn2}
C {devices/lab_pin.sym} 4500 30 0 0 {name=l90 lab=vss}
T {bit 3, weight 8: 57.6 fF a side, switch 48 fins, pull-downs 16 fins} 4800 -420 0 0 0.25 0.25 {}
C {pfet.sym} 4800 -300 0 0 {name=N31 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 4820 -270 0 1 {name=l91 lab=g3}
C {devices/lab_pin.sym} 4820 -330 0 1 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 4780 -300 0 0 {name=l93 lab=b3}
C {devices/lab_pin.sym} 4820 -300 0 1 {name=l94 lab=vdd}
C {nfet.sym} 4800 -150 0 0 {name=N32 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 4820 -180 0 1 {name=l95 lab=g3}
C {devices/lab_pin.sym} 4820 -120 0 1 {name=l96 lab=vss}
C {devices/lab_pin.sym} 4780 -150 0 0 {name=l97 lab=b3}
C {devices/lab_pin.sym} 4820 -150 0 1 {name=l98 lab=vss}
C {devices/capa.sym} 5100 -250 0 0 {name=C31 value="\{57.6f*cscale\}" m=1}
C {devices/lab_pin.sym} 5100 -280 0 0 {name=l99 lab=outp}
C {devices/lab_pin.sym} 5100 -220 0 0 {name=l100 lab=xp3}
C {devices/capa.sym} 5300 -250 0 0 {name=C32 value="\{57.6f*cscale\}" m=1}
C {devices/lab_pin.sym} 5300 -280 0 0 {name=l101 lab=outn}
C {devices/lab_pin.sym} 5300 -220 0 0 {name=l102 lab=xn3}
C {nfet.sym} 5100 0 0 0 {name=N33 model=nmos_lvt l=20n nfin=48}
C {devices/lab_pin.sym} 5120 -30 0 1 {name=l103 lab=xp3}
C {devices/lab_pin.sym} 5120 30 0 1 {name=l104 lab=xn3}
C {devices/lab_pin.sym} 5080 0 0 0 {name=l105 lab=g3}
C {devices/lab_pin.sym} 5120 0 0 1 {name=l106 lab=vss}
C {nfet.sym} 5100 200 0 0 {name=N34 model=nmos_lvt l=20n nfin=16}
C {devices/lab_pin.sym} 5120 170 0 1 {name=l107 lab=xp3}
C {devices/lab_pin.sym} 5120 230 0 1 {name=l108 lab=vss}
C {devices/lab_pin.sym} 5080 200 0 0 {name=l109 lab=g3}
C {devices/lab_pin.sym} 5120 200 0 1 {name=l110 lab=vss}
C {nfet.sym} 5400 200 0 0 {name=N35 model=nmos_lvt l=20n nfin=16}
C {devices/lab_pin.sym} 5420 170 0 1 {name=l111 lab=xn3}
C {devices/lab_pin.sym} 5420 230 0 1 {name=l112 lab=vss}
C {devices/lab_pin.sym} 5380 200 0 0 {name=l113 lab=g3}
C {devices/lab_pin.sym} 5420 200 0 1 {name=l114 lab=vss}
C {devices/capa.sym} 5700 0 0 0 {name=C36 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 5700 -30 0 0 {name=l115 lab=g3}
C {devices/lab_pin.sym} 5700 30 0 0 {name=l116 lab=vss}
C {devices/capa.sym} 5900 0 0 0 {name=C37 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 5900 -30 0 0 {name=l117 lab=xp3}
C {devices/lab_pin.sym} 5900 30 0 0 {name=l118 lab=vss}
C {devices/capa.sym} 6100 0 0 0 {name=C38 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 6100 -30 0 0 {name=l119 lab=xn3}
C {devices/lab_pin.sym} 6100 30 0 0 {name=l120 lab=vss}
T {Rbp Rbn, 200k/w to vss: the off bit's xp xn would float, set by leakage alone, and drift over tens of ns (1 % at ss_hot); 200k/w x 7.5w fF settles in 1.5 ns, loads the stage by 15 kohm at most (all bits off).} -600 460 0 0 0.25 0.25 {}
T {Inverters: 2 fin lvt, static (the band code changes only during band search). Wire load on every local net gk xpk xnk.} -600 400 0 0 0.25 0.25 {}
C {devices/res.sym} 300 330 0 0 {name=RBP0 value="\{200k*rscale\}" m=1}
C {devices/lab_pin.sym} 300 300 0 0 {name=l201 lab=xp0}
C {devices/lab_pin.sym} 300 360 0 0 {name=l202 lab=vss}
C {devices/res.sym} 600 330 0 0 {name=RBN0 value="\{200k*rscale\}" m=1}
C {devices/lab_pin.sym} 600 300 0 0 {name=l203 lab=xn0}
C {devices/lab_pin.sym} 600 360 0 0 {name=l204 lab=vss}
C {devices/res.sym} 1900 330 0 0 {name=RBP1 value="\{100k*rscale\}" m=1}
C {devices/lab_pin.sym} 1900 300 0 0 {name=l205 lab=xp1}
C {devices/lab_pin.sym} 1900 360 0 0 {name=l206 lab=vss}
C {devices/res.sym} 2200 330 0 0 {name=RBN1 value="\{100k*rscale\}" m=1}
C {devices/lab_pin.sym} 2200 300 0 0 {name=l207 lab=xn1}
C {devices/lab_pin.sym} 2200 360 0 0 {name=l208 lab=vss}
C {devices/res.sym} 3500 330 0 0 {name=RBP2 value="\{50k*rscale\}" m=1}
C {devices/lab_pin.sym} 3500 300 0 0 {name=l209 lab=xp2}
C {devices/lab_pin.sym} 3500 360 0 0 {name=l210 lab=vss}
C {devices/res.sym} 3800 330 0 0 {name=RBN2 value="\{50k*rscale\}" m=1}
C {devices/lab_pin.sym} 3800 300 0 0 {name=l211 lab=xn2}
C {devices/lab_pin.sym} 3800 360 0 0 {name=l212 lab=vss}
C {devices/res.sym} 5100 330 0 0 {name=RBP3 value="\{25k*rscale\}" m=1}
C {devices/lab_pin.sym} 5100 300 0 0 {name=l213 lab=xp3}
C {devices/lab_pin.sym} 5100 360 0 0 {name=l214 lab=vss}
C {devices/res.sym} 5400 330 0 0 {name=RBN3 value="\{25k*rscale\}" m=1}
C {devices/lab_pin.sym} 5400 300 0 0 {name=l215 lab=xn3}
C {devices/lab_pin.sym} 5400 360 0 0 {name=l216 lab=vss}
