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
T {varactor: MOS varactor pair, the fine tuning inside a band (see varactor.md).} -600 -600 0 0 0.35 0.35 {}
T {N1 N2: nmos_slvt l=60n 160 fins, gate on the output, drain and source on vctrl through R1..R4, body on vss.} -600 -560 0 0 0.25 0.25 {}
T {Its bias is Vgs = Vout - vctrl = (vdd - I R/2) - vctrl: with vctrl held to vdd it does not move with vdd.} -600 -530 0 0 0.25 0.25 {}
T {Higher vctrl: less inversion, less capacitance, higher frequency (positive gain).} -600 -500 0 0 0.25 0.25 {}
T {l=60n: three times the minimum length so the gate capacitance outweighs the fixed overlap part (ratio about 6).} -600 -470 0 0 0.25 0.25 {}
T {160 fins: tuning range about 1.6 bank units at ss_hot (thinner gate capacitance there), 25 % overlap and more.} -600 -440 0 0 0.25 0.25 {}
T {R1..R4 10 ohm: drain and source straps; with drain and source on one node the BSIM-CMG internal nodes made the} -600 -410 0 0 0.25 0.25 {}
T {operating point singular. 5 ohm in all against 2.6 kohm of reactance at 6 GHz keeps the Q above 200.} -600 -380 0 0 0.25 0.25 {}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_slvt l=60n nfin=160}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=d1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=s1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=outp}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {nfet.sym} 300 0 0 0 {name=N2 model=nmos_slvt l=60n nfin=160}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=d2}
C {devices/lab_pin.sym} 320 30 0 1 {name=l6 lab=s2}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 lab=outn}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
C {devices/res.sym} 0 200 0 0 {name=R1 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l9 lab=s1}
C {devices/lab_pin.sym} 0 230 0 0 {name=l10 lab=vctrl}
C {devices/res.sym} 300 200 0 0 {name=R2 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 300 170 0 0 {name=l11 lab=s2}
C {devices/lab_pin.sym} 300 230 0 0 {name=l12 lab=vctrl}
C {devices/res.sym} 0 -200 0 0 {name=R3 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l13 lab=d1}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l14 lab=vctrl}
C {devices/res.sym} 300 -200 0 0 {name=R4 value="\{10*rscale\}" m=1}
C {devices/lab_pin.sym} 300 -230 0 0 {name=l15 lab=d2}
C {devices/lab_pin.sym} 300 -170 0 0 {name=l16 lab=vctrl}
C {devices/capa.sym} 600 0 0 0 {name=C1 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l17 lab=s1}
C {devices/lab_pin.sym} 600 30 0 0 {name=l18 lab=vss}
C {devices/capa.sym} 800 0 0 0 {name=C2 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l19 lab=s2}
C {devices/lab_pin.sym} 800 30 0 0 {name=l20 lab=vss}
C {devices/capa.sym} 1000 0 0 0 {name=C3 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l21 lab=d1}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l22 lab=vss}
C {devices/capa.sym} 1200 0 0 0 {name=C4 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l23 lab=d2}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l24 lab=vss}
T {C1..C4: wire load of the local nets s1 s2 d1 d2.} 600 60 0 0 0.20 0.20 {}
