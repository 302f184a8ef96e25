v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=vctrl}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=hold}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=vmid}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {devices/res.sym} 0 400 0 0 {name=R1 value="\{5.1k*rscale\}" m=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 0 430 0 0 {name=l2 lab=n1}
C {devices/capa.sym} 300 400 0 0 {name=C1 value="\{79p*cscale\}" m=1}
C {devices/lab_pin.sym} 300 370 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 300 430 0 0 {name=l4 lab=n1}
C {devices/capa.sym} 600 400 0 0 {name=C2 value="\{0.8p*cscale\}" m=1}
C {devices/lab_pin.sym} 600 370 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 600 430 0 0 {name=l6 lab=in}
C {devices/res.sym} 900 400 0 0 {name=R3 value="\{1.0k*rscale\}" m=1}
C {devices/lab_pin.sym} 900 370 0 0 {name=l7 lab=in}
C {devices/lab_pin.sym} 900 430 0 0 {name=l8 lab=vctrl}
C {devices/capa.sym} 1200 400 0 0 {name=C3 value="\{0.2p*cscale\}" m=1}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l10 lab=vctrl}
C {pfet.sym} 1500 400 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l11 lab=hold}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l12 lab=holdb}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l14 lab=vdd}
C {nfet.sym} 1800 400 0 0 {name=N2 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l15 lab=hold}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l16 lab=holdb}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l18 lab=vss}
C {nfet.sym} 2100 400 0 0 {name=N3 model=nmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l19 lab=hold}
C {devices/lab_pin.sym} 2120 370 0 1 {name=l20 lab=vctrl}
C {devices/lab_pin.sym} 2120 430 0 1 {name=l21 lab=vmid}
C {devices/lab_pin.sym} 2120 400 0 1 {name=l22 lab=vss}
C {pfet.sym} 0 650 0 0 {name=N4 model=pmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} -20 650 0 0 {name=l23 lab=holdb}
C {devices/lab_pin.sym} 20 680 0 1 {name=l24 lab=vctrl}
C {devices/lab_pin.sym} 20 620 0 1 {name=l25 lab=vmid}
C {devices/lab_pin.sym} 20 650 0 1 {name=l26 lab=vdd}
C {nfet.sym} 300 650 0 0 {name=N5 model=nmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 280 650 0 0 {name=l27 lab=hold}
C {devices/lab_pin.sym} 320 620 0 1 {name=l28 lab=in}
C {devices/lab_pin.sym} 320 680 0 1 {name=l29 lab=vmid}
C {devices/lab_pin.sym} 320 650 0 1 {name=l30 lab=vss}
C {pfet.sym} 600 650 0 0 {name=N6 model=pmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 580 650 0 0 {name=l31 lab=holdb}
C {devices/lab_pin.sym} 620 680 0 1 {name=l32 lab=in}
C {devices/lab_pin.sym} 620 620 0 1 {name=l33 lab=vmid}
C {devices/lab_pin.sym} 620 650 0 1 {name=l34 lab=vdd}
C {devices/capa.sym} 900 650 0 0 {name=CW1 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 900 620 0 0 {name=l35 lab=n1}
C {devices/lab_pin.sym} 900 680 0 0 {name=l36 lab=vss}
C {devices/capa.sym} 1200 650 0 0 {name=CW2 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1200 620 0 0 {name=l37 lab=holdb}
C {devices/lab_pin.sym} 1200 680 0 0 {name=l38 lab=vss}
C {devices/res.sym} 1500 650 0 0 {name=R4 value="\{100meg*rscale\}" m=1}
C {devices/lab_pin.sym} 1500 620 0 0 {name=l39 lab=vctrl}
C {devices/lab_pin.sym} 1500 680 0 0 {name=l40 lab=vmid}
C {nfet.sym} 1800 650 0 0 {name=N7 model=nmos_lvt l=20n nfin=24}
C {devices/lab_pin.sym} 1780 650 0 0 {name=l41 lab=hold}
C {devices/lab_pin.sym} 1820 620 0 1 {name=l42 lab=n1}
C {devices/lab_pin.sym} 1820 680 0 1 {name=l43 lab=vmid}
C {devices/lab_pin.sym} 1820 650 0 1 {name=l44 lab=vss}
C {pfet.sym} 2100 650 0 0 {name=N8 model=pmos_lvt l=20n nfin=24}
C {devices/lab_pin.sym} 2080 650 0 0 {name=l45 lab=holdb}
C {devices/lab_pin.sym} 2120 680 0 1 {name=l46 lab=n1}
C {devices/lab_pin.sym} 2120 620 0 1 {name=l47 lab=vmid}
C {devices/lab_pin.sym} 2120 650 0 1 {name=l48 lab=vdd}
T {loop_filter: R1 + C1 and C2 from in to vdd, R3 to vctrl, C3 from vctrl to vdd (capacitors return to vdd
so vctrl moves with vdd). Values (R1 5.1k, C1 79p, C2 0.8p, R3 1.0k, C3 0.2p) from the model's loop figures
(model/small_signal.py, with the gates' lag Kvco(s)) on the model bench's three corner folders: 8 MHz bandwidth
at N = 16, the zero near 0.4 MHz, C2's pole near 39 MHz (at 11 MHz, C2 3.5p, it set the worst peaking),
the third pole (R3 with C3 and the varactor's 0.3 to 0.8 pF on vctrl) at 170 to 330 MHz; the reasons in loop_filter.md and docs/failures/loop-filter-r3-cvar.md. hold: transmission gates N3/N4 (vctrl) and N5/N6 (in), 8 fins, l=20n,
to vmid, and N7/N8 (C1's node n1), 24 fins: the preset of C1 from vdd (en low holds vmid at vdd) then goes
straight to vmid, not through R1 (R1 C1 403 ns): vctrl within 1 mV 520 / 710 / 386 ns after en at tt / ss_hot /
ff_cold against 2440 / 3408 / 1692 (filter_preset.sp), inside the logic's 1.024 us; 24 fins for its on resistance
(about 330 Ohm at tt; 8 fins left C1 2.5 times vmid's error behind it), its leakage off 0.02 to 1430 pA over the
corners and the lock range (loop_filter.sp; C1's node, which the pump restores every cycle). holdb from the inverter N1/N2. R4 (100M) bleeds vctrl to vmid: the DC path of in, vctrl and n1
while the pump and the hold switches are off. Their leakage alone (pA at -40 C) left ngspice's operating
point undefined, and the idle pump's leakage falls as its output rises (a negative conductance of up to
2e-8 S at ss_hot, 2e-9 S at tt), which a weaker bleed let fold. 2 nA at 0.2 V from vmid: 0.08 ps of
static phase error against 100 uA.} -400 -380 0 0 0.25 0.25 {}
