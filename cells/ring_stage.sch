v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -200 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -600 -160 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -600 -120 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -600 -80 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -600 -40 0 0 {name=p5 lab=vbn}
C {devices/iopin.sym} -600 0 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -600 40 0 0 {name=p7 lab=vss}
T {ring_stage: one differential stage of the Avrin ring oscillator (see ring_stage.md).} -600 -700 0 0 0.35 0.35 {}
T {Pair N1/N2 steers the constant tail current into fixed resistor loads R1/R2; C1/C2 is the fixed part} -600 -660 0 0 0.25 0.25 {}
T {of the stage load. Non-inverting: outp follows inp. Outputs: CML, common mode vdd - I R/2.} -600 -630 0 0 0.25 0.25 {}
T {Tail: N4 (nmos_lvt, l=40n, as the bias replica; 8 units) mirrors vbn; N3 (nmos_slvt) is a cascode on the same} -600 -600 0 0 0.25 0.25 {}
T {vbn. Both run at half the current density of the first cut (about 4.7 uA a fin), for more room under the} -600 -570 0 0 0.25 0.25 {}
T {pair's source t; at ss_hot the stack still does not fit (N3 in triode: ring_stage.md, operating points).} -600 -540 0 0 0.25 0.25 {}
C {devices/res.sym} 0 -300 0 0 {name=R1 value="\{750*rscale\}" m=1}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l2 lab=outn}
T {R1 R2 750 ohm: swing about 0.27 V pp a side at about 500 uA (N1 N2 do not switch fully).} 60 -320 0 0 0.20 0.20 {}
C {devices/res.sym} 300 -300 0 0 {name=R2 value="\{750*rscale\}" m=1}
C {devices/lab_pin.sym} 300 -330 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 300 -270 0 0 {name=l4 lab=outp}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_slvt l=20n nfin=120}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 lab=outn}
C {devices/lab_pin.sym} 20 30 0 1 {name=l6 lab=t}
C {devices/lab_pin.sym} -20 0 0 0 {name=l7 lab=inp}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
C {nfet.sym} 300 0 0 0 {name=N2 model=nmos_slvt l=20n nfin=120}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l9 lab=outp}
C {devices/lab_pin.sym} 320 30 0 1 {name=l10 lab=t}
C {devices/lab_pin.sym} 280 0 0 0 {name=l11 lab=inn}
C {devices/lab_pin.sym} 320 0 0 1 {name=l12 lab=vss}
T {N1 N2 slvt 120 fins: about 2 uA a fin, low Vgs: the pair's source t 0.20 V at ss_hot (0.19 with 60), headroom for the stack.} 60 60 0 0 0.20 0.20 {}
C {nfet.sym} 0 250 0 0 {name=N3 model=nmos_slvt l=20n nfin=320}
C {devices/lab_pin.sym} 20 220 0 1 {name=l13 lab=t}
C {devices/lab_pin.sym} 20 280 0 1 {name=l14 lab=m}
C {devices/lab_pin.sym} -20 250 0 0 {name=l15 lab=vbn}
C {devices/lab_pin.sym} 20 250 0 1 {name=l16 lab=vss}
T {N3 cascode slvt 320 fins, gate on vbn: its low Vgs at 1.6 uA a fin leaves N4 about 0.15 V of drain at every corner.} 60 310 0 0 0.20 0.20 {}
C {nfet.sym} 0 500 0 0 {name=N4 model=nmos_lvt l=40n nfin=14 m=8}
C {devices/lab_pin.sym} 20 470 0 1 {name=l17 lab=m}
C {devices/lab_pin.sym} 20 530 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} -20 500 0 0 {name=l19 lab=vbn}
C {devices/lab_pin.sym} 20 500 0 1 {name=l20 lab=vss}
T {N4 tail lvt l=40n, 8 units of 14 fins (112): about 520 uA at tt from bias_cgm's replica N6 (5 units of 1 fin); units: matching (twice the minimum length: flicker).} 60 560 0 0 0.20 0.20 {}
C {devices/capa.sym} 600 0 0 0 {name=C1 value="\{24f*cscale\}" m=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l21 lab=outp}
C {devices/lab_pin.sym} 600 30 0 0 {name=l22 lab=vss}
C {devices/capa.sym} 800 0 0 0 {name=C2 value="\{24f*cscale\}" m=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l23 lab=outn}
C {devices/lab_pin.sym} 800 30 0 0 {name=l24 lab=vss}
T {C1 C2 24 fF: fixed load that places the fastest band (all bank switches off, vctrl high) near 7 GHz at tt.} 600 60 0 0 0.20 0.20 {}
C {devices/capa.sym} 600 250 0 0 {name=Cw1 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 600 220 0 0 {name=l25 lab=t}
C {devices/lab_pin.sym} 600 280 0 0 {name=l26 lab=vss}
C {devices/capa.sym} 800 250 0 0 {name=Cw2 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 800 220 0 0 {name=l27 lab=m}
C {devices/lab_pin.sym} 800 280 0 0 {name=l28 lab=vss}
T {Cw1 Cw2: wire load of the two local nets t and m.} 600 310 0 0 0.20 0.20 {}
