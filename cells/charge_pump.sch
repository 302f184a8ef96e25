v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=upb}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=dn}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=dnb}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=vbn}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=vbp}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=out}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=vss}
C {nfet.sym} 0 400 0 0 {name=N17 model=nmos_lvt l=40n nfin=2}
C {devices/lab_pin.sym} -20 400 0 0 {name=l1 lab=vbn}
C {devices/lab_pin.sym} 20 370 0 1 {name=l2 lab=gp}
C {devices/lab_pin.sym} 20 430 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l4 lab=vss}
C {pfet.sym} 1800 400 0 0 {name=N3 model=pmos_lvt l=20n nfin=16}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l25 lab=upb}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l26 lab=out}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l27 lab=ps}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l28 lab=vdd}
C {pfet.sym} 2100 400 0 0 {name=N4 model=pmos_lvt l=20n nfin=16}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l29 lab=up}
C {devices/lab_pin.sym} 2120 430 0 1 {name=l30 lab=dmy}
C {devices/lab_pin.sym} 2120 370 0 1 {name=l31 lab=ps}
C {devices/lab_pin.sym} 2120 400 0 1 {name=l32 lab=vdd}
C {nfet.sym} 0 650 0 0 {name=N5 model=nmos_lvt l=20n nfin=10}
C {devices/lab_pin.sym} -20 650 0 0 {name=l33 lab=dn}
C {devices/lab_pin.sym} 20 620 0 1 {name=l34 lab=out}
C {devices/lab_pin.sym} 20 680 0 1 {name=l35 lab=ns}
C {devices/lab_pin.sym} 20 650 0 1 {name=l36 lab=vss}
C {nfet.sym} 300 650 0 0 {name=N6 model=nmos_lvt l=20n nfin=10}
C {devices/lab_pin.sym} 280 650 0 0 {name=l37 lab=dnb}
C {devices/lab_pin.sym} 320 620 0 1 {name=l38 lab=dmy}
C {devices/lab_pin.sym} 320 680 0 1 {name=l39 lab=ns}
C {devices/lab_pin.sym} 320 650 0 1 {name=l40 lab=vss}
C {nfet.sym} 600 650 0 0 {name=N7 model=nmos_lvt l=40n nfin=4}
C {devices/lab_pin.sym} 580 650 0 0 {name=l41 lab=vbn}
C {devices/lab_pin.sym} 620 620 0 1 {name=l42 lab=tn}
C {devices/lab_pin.sym} 620 680 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 620 650 0 1 {name=l44 lab=vss}
C {nfet.sym} 900 650 0 0 {name=N8 model=nmos_slvt l=40n nfin=8}
C {devices/lab_pin.sym} 880 650 0 0 {name=l45 lab=out}
C {devices/lab_pin.sym} 920 620 0 1 {name=l46 lab=a1}
C {devices/lab_pin.sym} 920 680 0 1 {name=l47 lab=tn}
C {devices/lab_pin.sym} 920 650 0 1 {name=l48 lab=vss}
C {nfet.sym} 1200 650 0 0 {name=N9 model=nmos_slvt l=40n nfin=8}
C {devices/lab_pin.sym} 1180 650 0 0 {name=l49 lab=dmy}
C {devices/lab_pin.sym} 1220 620 0 1 {name=l50 lab=dmy}
C {devices/lab_pin.sym} 1220 680 0 1 {name=l51 lab=tn}
C {devices/lab_pin.sym} 1220 650 0 1 {name=l52 lab=vss}
C {pfet.sym} 1500 650 0 0 {name=N10 model=pmos_lvt l=40n nfin=4}
C {devices/lab_pin.sym} 1480 650 0 0 {name=l53 lab=a1}
C {devices/lab_pin.sym} 1520 680 0 1 {name=l54 lab=a1}
C {devices/lab_pin.sym} 1520 620 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1520 650 0 1 {name=l56 lab=vdd}
C {pfet.sym} 1800 650 0 0 {name=N11 model=pmos_lvt l=40n nfin=4}
C {devices/lab_pin.sym} 1780 650 0 0 {name=l57 lab=a1}
C {devices/lab_pin.sym} 1820 680 0 1 {name=l58 lab=dmy}
C {devices/lab_pin.sym} 1820 620 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1820 650 0 1 {name=l60 lab=vdd}
C {pfet.sym} 2100 650 0 0 {name=N12 model=pmos_lvt l=40n nfin=4}
C {devices/lab_pin.sym} 2080 650 0 0 {name=l61 lab=vbp}
C {devices/lab_pin.sym} 2120 680 0 1 {name=l62 lab=tp}
C {devices/lab_pin.sym} 2120 620 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 2120 650 0 1 {name=l64 lab=vdd}
C {pfet.sym} 0 900 0 0 {name=N13 model=pmos_slvt l=40n nfin=8}
C {devices/lab_pin.sym} -20 900 0 0 {name=l65 lab=out}
C {devices/lab_pin.sym} 20 930 0 1 {name=l66 lab=a2}
C {devices/lab_pin.sym} 20 870 0 1 {name=l67 lab=tp}
C {devices/lab_pin.sym} 20 900 0 1 {name=l68 lab=vdd}
C {pfet.sym} 300 900 0 0 {name=N14 model=pmos_slvt l=40n nfin=8}
C {devices/lab_pin.sym} 280 900 0 0 {name=l69 lab=dmy}
C {devices/lab_pin.sym} 320 930 0 1 {name=l70 lab=dmy}
C {devices/lab_pin.sym} 320 870 0 1 {name=l71 lab=tp}
C {devices/lab_pin.sym} 320 900 0 1 {name=l72 lab=vdd}
C {nfet.sym} 600 900 0 0 {name=N15 model=nmos_lvt l=40n nfin=4}
C {devices/lab_pin.sym} 580 900 0 0 {name=l73 lab=a2}
C {devices/lab_pin.sym} 620 870 0 1 {name=l74 lab=a2}
C {devices/lab_pin.sym} 620 930 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 620 900 0 1 {name=l76 lab=vss}
C {nfet.sym} 900 900 0 0 {name=N16 model=nmos_lvt l=40n nfin=4}
C {devices/lab_pin.sym} 880 900 0 0 {name=l77 lab=a2}
C {devices/lab_pin.sym} 920 870 0 1 {name=l78 lab=dmy}
C {devices/lab_pin.sym} 920 930 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 920 900 0 1 {name=l80 lab=vss}
C {devices/capa.sym} 1200 900 0 0 {name=C1 value="\{200f*cscale\}" m=1}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l81 lab=dmy}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l82 lab=vss}
C {devices/capa.sym} 1500 900 0 0 {name=CW1 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1500 870 0 0 {name=l83 lab=gp}
C {devices/lab_pin.sym} 1500 930 0 0 {name=l84 lab=vss}
C {devices/capa.sym} 1800 900 0 0 {name=CW2 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1800 870 0 0 {name=l85 lab=gc}
C {devices/lab_pin.sym} 1800 930 0 0 {name=l86 lab=vss}
C {devices/capa.sym} 2100 900 0 0 {name=CW3 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 2100 870 0 0 {name=l87 lab=ps}
C {devices/lab_pin.sym} 2100 930 0 0 {name=l88 lab=vss}
C {devices/capa.sym} 0 1150 0 0 {name=CW4 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 0 1120 0 0 {name=l89 lab=ns}
C {devices/lab_pin.sym} 0 1180 0 0 {name=l90 lab=vss}
C {devices/capa.sym} 300 1150 0 0 {name=CW5 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 300 1120 0 0 {name=l91 lab=dmy}
C {devices/lab_pin.sym} 300 1180 0 0 {name=l92 lab=vss}
C {devices/capa.sym} 600 1150 0 0 {name=CW6 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 600 1120 0 0 {name=l93 lab=tn}
C {devices/lab_pin.sym} 600 1180 0 0 {name=l94 lab=vss}
C {devices/capa.sym} 900 1150 0 0 {name=CW7 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 900 1120 0 0 {name=l95 lab=a1}
C {devices/lab_pin.sym} 900 1180 0 0 {name=l96 lab=vss}
C {devices/capa.sym} 1200 1150 0 0 {name=CW8 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1200 1120 0 0 {name=l97 lab=tp}
C {devices/lab_pin.sym} 1200 1180 0 0 {name=l98 lab=vss}
C {devices/capa.sym} 1500 1150 0 0 {name=CW9 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1500 1120 0 0 {name=l99 lab=a2}
C {devices/lab_pin.sym} 1500 1180 0 0 {name=l100 lab=vss}
C {pfet.sym} 300 1400 0 0 {name=NR3 model=pmos_lvt l=20n nfin=16}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l205 lab=vss}
C {devices/lab_pin.sym} 320 1430 0 1 {name=l206 lab=rep}
C {devices/lab_pin.sym} 320 1370 0 1 {name=l207 lab=pr}
C {devices/lab_pin.sym} 320 1400 0 1 {name=l208 lab=vdd}
C {nfet.sym} 600 1400 0 0 {name=NR5 model=nmos_lvt l=20n nfin=10}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 620 1370 0 1 {name=l210 lab=rep}
C {devices/lab_pin.sym} 620 1430 0 1 {name=l211 lab=nr}
C {devices/lab_pin.sym} 620 1400 0 1 {name=l212 lab=vss}
C {nfet.sym} 1200 1400 0 0 {name=NA1 model=nmos_lvt l=40n nfin=2}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l217 lab=vbn}
C {devices/lab_pin.sym} 1220 1370 0 1 {name=l218 lab=ta}
C {devices/lab_pin.sym} 1220 1430 0 1 {name=l219 lab=vss}
C {devices/lab_pin.sym} 1220 1400 0 1 {name=l220 lab=vss}
C {nfet.sym} 1500 1400 0 0 {name=NA2 model=nmos_slvt l=40n nfin=4}
C {devices/lab_pin.sym} 1480 1400 0 0 {name=l221 lab=out}
C {devices/lab_pin.sym} 1520 1370 0 1 {name=l222 lab=mc}
C {devices/lab_pin.sym} 1520 1430 0 1 {name=l223 lab=ta}
C {devices/lab_pin.sym} 1520 1400 0 1 {name=l224 lab=vss}
C {nfet.sym} 1800 1400 0 0 {name=NA3 model=nmos_slvt l=40n nfin=4}
C {devices/lab_pin.sym} 1780 1400 0 0 {name=l225 lab=rep}
C {devices/lab_pin.sym} 1820 1370 0 1 {name=l226 lab=ma}
C {devices/lab_pin.sym} 1820 1430 0 1 {name=l227 lab=ta}
C {devices/lab_pin.sym} 1820 1400 0 1 {name=l228 lab=vss}
C {pfet.sym} 2100 1400 0 0 {name=NA4 model=pmos_lvt l=40n nfin=6}
C {devices/lab_pin.sym} 2080 1400 0 0 {name=l229 lab=ma}
C {devices/lab_pin.sym} 2120 1430 0 1 {name=l230 lab=ma}
C {devices/lab_pin.sym} 2120 1370 0 1 {name=l231 lab=vdd}
C {devices/lab_pin.sym} 2120 1400 0 1 {name=l232 lab=vdd}
C {pfet.sym} 0 1650 0 0 {name=NA5 model=pmos_lvt l=40n nfin=6}
C {devices/lab_pin.sym} -20 1650 0 0 {name=l233 lab=ma}
C {devices/lab_pin.sym} 20 1680 0 1 {name=l234 lab=gc}
C {devices/lab_pin.sym} 20 1620 0 1 {name=l235 lab=vdd}
C {devices/lab_pin.sym} 20 1650 0 1 {name=l236 lab=vdd}
C {pfet.sym} 300 1650 0 0 {name=NA11 model=pmos_lvt l=40n nfin=6}
C {devices/lab_pin.sym} 280 1650 0 0 {name=l237 lab=mc}
C {devices/lab_pin.sym} 320 1680 0 1 {name=l238 lab=mc}
C {devices/lab_pin.sym} 320 1620 0 1 {name=l239 lab=vdd}
C {devices/lab_pin.sym} 320 1650 0 1 {name=l240 lab=vdd}
C {pfet.sym} 600 1650 0 0 {name=NA12 model=pmos_lvt l=40n nfin=6}
C {devices/lab_pin.sym} 580 1650 0 0 {name=l241 lab=mc}
C {devices/lab_pin.sym} 620 1680 0 1 {name=l242 lab=md}
C {devices/lab_pin.sym} 620 1620 0 1 {name=l243 lab=vdd}
C {devices/lab_pin.sym} 620 1650 0 1 {name=l244 lab=vdd}
C {nfet.sym} 900 1650 0 0 {name=NA13 model=nmos_lvt l=40n nfin=6}
C {devices/lab_pin.sym} 880 1650 0 0 {name=l245 lab=md}
C {devices/lab_pin.sym} 920 1620 0 1 {name=l246 lab=md}
C {devices/lab_pin.sym} 920 1680 0 1 {name=l247 lab=vss}
C {devices/lab_pin.sym} 920 1650 0 1 {name=l248 lab=vss}
C {nfet.sym} 1200 1650 0 0 {name=NA14 model=nmos_lvt l=40n nfin=6}
C {devices/lab_pin.sym} 1180 1650 0 0 {name=l249 lab=md}
C {devices/lab_pin.sym} 1220 1620 0 1 {name=l250 lab=gc}
C {devices/lab_pin.sym} 1220 1680 0 1 {name=l251 lab=vss}
C {devices/lab_pin.sym} 1220 1650 0 1 {name=l252 lab=vss}
C {pfet.sym} 1500 1650 0 0 {name=NA6 model=pmos_lvt l=40n nfin=2}
C {devices/lab_pin.sym} 1480 1650 0 0 {name=l253 lab=vbp}
C {devices/lab_pin.sym} 1520 1680 0 1 {name=l254 lab=tb}
C {devices/lab_pin.sym} 1520 1620 0 1 {name=l255 lab=vdd}
C {devices/lab_pin.sym} 1520 1650 0 1 {name=l256 lab=vdd}
C {pfet.sym} 1800 1650 0 0 {name=NA7 model=pmos_slvt l=40n nfin=4}
C {devices/lab_pin.sym} 1780 1650 0 0 {name=l257 lab=out}
C {devices/lab_pin.sym} 1820 1680 0 1 {name=l258 lab=me}
C {devices/lab_pin.sym} 1820 1620 0 1 {name=l259 lab=tb}
C {devices/lab_pin.sym} 1820 1650 0 1 {name=l260 lab=vdd}
C {pfet.sym} 2100 1650 0 0 {name=NA8 model=pmos_slvt l=40n nfin=4}
C {devices/lab_pin.sym} 2080 1650 0 0 {name=l261 lab=rep}
C {devices/lab_pin.sym} 2120 1680 0 1 {name=l262 lab=mb}
C {devices/lab_pin.sym} 2120 1620 0 1 {name=l263 lab=tb}
C {devices/lab_pin.sym} 2120 1650 0 1 {name=l264 lab=vdd}
C {nfet.sym} 0 2150 0 0 {name=NA9 model=nmos_lvt l=40n nfin=6}
C {devices/lab_pin.sym} -20 2150 0 0 {name=l265 lab=mb}
C {devices/lab_pin.sym} 20 2120 0 1 {name=l266 lab=mb}
C {devices/lab_pin.sym} 20 2180 0 1 {name=l267 lab=vss}
C {devices/lab_pin.sym} 20 2150 0 1 {name=l268 lab=vss}
C {nfet.sym} 300 2150 0 0 {name=NA10 model=nmos_lvt l=40n nfin=6}
C {devices/lab_pin.sym} 280 2150 0 0 {name=l269 lab=mb}
C {devices/lab_pin.sym} 320 2120 0 1 {name=l270 lab=gc}
C {devices/lab_pin.sym} 320 2180 0 1 {name=l271 lab=vss}
C {devices/lab_pin.sym} 320 2150 0 1 {name=l272 lab=vss}
C {nfet.sym} 600 2150 0 0 {name=NA15 model=nmos_lvt l=40n nfin=6}
C {devices/lab_pin.sym} 580 2150 0 0 {name=l273 lab=me}
C {devices/lab_pin.sym} 620 2120 0 1 {name=l274 lab=me}
C {devices/lab_pin.sym} 620 2180 0 1 {name=l275 lab=vss}
C {devices/lab_pin.sym} 620 2150 0 1 {name=l276 lab=vss}
C {nfet.sym} 900 2150 0 0 {name=NA16 model=nmos_lvt l=40n nfin=6}
C {devices/lab_pin.sym} 880 2150 0 0 {name=l277 lab=me}
C {devices/lab_pin.sym} 920 2120 0 1 {name=l278 lab=mf}
C {devices/lab_pin.sym} 920 2180 0 1 {name=l279 lab=vss}
C {devices/lab_pin.sym} 920 2150 0 1 {name=l280 lab=vss}
C {pfet.sym} 1200 2150 0 0 {name=NA17 model=pmos_lvt l=40n nfin=6}
C {devices/lab_pin.sym} 1180 2150 0 0 {name=l281 lab=mf}
C {devices/lab_pin.sym} 1220 2180 0 1 {name=l282 lab=mf}
C {devices/lab_pin.sym} 1220 2120 0 1 {name=l283 lab=vdd}
C {devices/lab_pin.sym} 1220 2150 0 1 {name=l284 lab=vdd}
C {pfet.sym} 1500 2150 0 0 {name=NA18 model=pmos_lvt l=40n nfin=6}
C {devices/lab_pin.sym} 1480 2150 0 0 {name=l285 lab=mf}
C {devices/lab_pin.sym} 1520 2180 0 1 {name=l286 lab=gc}
C {devices/lab_pin.sym} 1520 2120 0 1 {name=l287 lab=vdd}
C {devices/lab_pin.sym} 1520 2150 0 1 {name=l288 lab=vdd}
C {devices/capa.sym} 1800 2150 0 0 {name=C2 value="\{500f*cscale\}" m=1}
C {devices/lab_pin.sym} 1800 2120 0 0 {name=l289 lab=gc}
C {devices/lab_pin.sym} 1800 2180 0 0 {name=l290 lab=vss}
C {devices/capa.sym} 0 2400 0 0 {name=CW10 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l291 lab=pr}
C {devices/lab_pin.sym} 0 2430 0 0 {name=l292 lab=vss}
C {devices/capa.sym} 300 2400 0 0 {name=CW11 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 300 2370 0 0 {name=l293 lab=rep}
C {devices/lab_pin.sym} 300 2430 0 0 {name=l294 lab=vss}
C {devices/capa.sym} 600 2400 0 0 {name=CW12 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 600 2370 0 0 {name=l295 lab=nr}
C {devices/lab_pin.sym} 600 2430 0 0 {name=l296 lab=vss}
C {devices/capa.sym} 900 2400 0 0 {name=CW13 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 900 2370 0 0 {name=l297 lab=ta}
C {devices/lab_pin.sym} 900 2430 0 0 {name=l298 lab=vss}
C {devices/capa.sym} 1200 2400 0 0 {name=CW14 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1200 2370 0 0 {name=l299 lab=ma}
C {devices/lab_pin.sym} 1200 2430 0 0 {name=l300 lab=vss}
C {devices/capa.sym} 1500 2400 0 0 {name=CW15 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1500 2370 0 0 {name=l301 lab=tb}
C {devices/lab_pin.sym} 1500 2430 0 0 {name=l302 lab=vss}
C {devices/capa.sym} 1800 2400 0 0 {name=CW16 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1800 2370 0 0 {name=l303 lab=mb}
C {devices/lab_pin.sym} 1800 2430 0 0 {name=l304 lab=vss}
C {devices/capa.sym} 2100 2400 0 0 {name=CW17 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 2100 2370 0 0 {name=l305 lab=mc}
C {devices/lab_pin.sym} 2100 2430 0 0 {name=l306 lab=vss}
C {devices/capa.sym} 0 2650 0 0 {name=CW18 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 0 2620 0 0 {name=l307 lab=md}
C {devices/lab_pin.sym} 0 2680 0 0 {name=l308 lab=vss}
C {devices/capa.sym} 300 2650 0 0 {name=CW19 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 300 2620 0 0 {name=l309 lab=me}
C {devices/lab_pin.sym} 300 2680 0 0 {name=l310 lab=vss}
C {devices/capa.sym} 600 2650 0 0 {name=CW20 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 600 2620 0 0 {name=l311 lab=mf}
C {devices/lab_pin.sym} 600 2680 0 0 {name=l312 lab=vss}
C {pfet.sym} 0 2900 0 0 {name=N18_1 model=pmos_lvt l=80n nfin=3}
C {devices/lab_pin.sym} -20 2900 0 0 {name=la1 lab=gp}
C {devices/lab_pin.sym} 20 2930 0 1 {name=lb1 lab=gp}
C {devices/lab_pin.sym} 20 2870 0 1 {name=lc1 lab=vdd}
C {devices/lab_pin.sym} 20 2900 0 1 {name=ld1 lab=vdd}
C {pfet.sym} 300 2900 0 0 {name=N18_2 model=pmos_lvt l=80n nfin=3}
C {devices/lab_pin.sym} 280 2900 0 0 {name=la2 lab=gp}
C {devices/lab_pin.sym} 320 2930 0 1 {name=lb2 lab=gp}
C {devices/lab_pin.sym} 320 2870 0 1 {name=lc2 lab=vdd}
C {devices/lab_pin.sym} 320 2900 0 1 {name=ld2 lab=vdd}
C {pfet.sym} 600 2900 0 0 {name=N18_3 model=pmos_lvt l=80n nfin=3}
C {devices/lab_pin.sym} 580 2900 0 0 {name=la3 lab=gp}
C {devices/lab_pin.sym} 620 2930 0 1 {name=lb3 lab=gp}
C {devices/lab_pin.sym} 620 2870 0 1 {name=lc3 lab=vdd}
C {devices/lab_pin.sym} 620 2900 0 1 {name=ld3 lab=vdd}
C {pfet.sym} 900 2900 0 0 {name=N18_4 model=pmos_lvt l=80n nfin=3}
C {devices/lab_pin.sym} 880 2900 0 0 {name=la4 lab=gp}
C {devices/lab_pin.sym} 920 2930 0 1 {name=lb4 lab=gp}
C {devices/lab_pin.sym} 920 2870 0 1 {name=lc4 lab=vdd}
C {devices/lab_pin.sym} 920 2900 0 1 {name=ld4 lab=vdd}
C {pfet.sym} 0 3400 0 0 {name=N1_1 model=pmos_lvt l=80n nfin=3}
C {devices/lab_pin.sym} -20 3400 0 0 {name=la5 lab=gp}
C {devices/lab_pin.sym} 20 3430 0 1 {name=lb5 lab=ps}
C {devices/lab_pin.sym} 20 3370 0 1 {name=lc5 lab=vdd}
C {devices/lab_pin.sym} 20 3400 0 1 {name=ld5 lab=vdd}
C {pfet.sym} 300 3400 0 0 {name=N1_2 model=pmos_lvt l=80n nfin=3}
C {devices/lab_pin.sym} 280 3400 0 0 {name=la6 lab=gp}
C {devices/lab_pin.sym} 320 3430 0 1 {name=lb6 lab=ps}
C {devices/lab_pin.sym} 320 3370 0 1 {name=lc6 lab=vdd}
C {devices/lab_pin.sym} 320 3400 0 1 {name=ld6 lab=vdd}
C {pfet.sym} 600 3400 0 0 {name=N1_3 model=pmos_lvt l=80n nfin=3}
C {devices/lab_pin.sym} 580 3400 0 0 {name=la7 lab=gp}
C {devices/lab_pin.sym} 620 3430 0 1 {name=lb7 lab=ps}
C {devices/lab_pin.sym} 620 3370 0 1 {name=lc7 lab=vdd}
C {devices/lab_pin.sym} 620 3400 0 1 {name=ld7 lab=vdd}
C {pfet.sym} 900 3400 0 0 {name=N1_4 model=pmos_lvt l=80n nfin=3}
C {devices/lab_pin.sym} 880 3400 0 0 {name=la8 lab=gp}
C {devices/lab_pin.sym} 920 3430 0 1 {name=lb8 lab=ps}
C {devices/lab_pin.sym} 920 3370 0 1 {name=lc8 lab=vdd}
C {devices/lab_pin.sym} 920 3400 0 1 {name=ld8 lab=vdd}
C {pfet.sym} 1200 3400 0 0 {name=N1_5 model=pmos_lvt l=80n nfin=3}
C {devices/lab_pin.sym} 1180 3400 0 0 {name=la9 lab=gp}
C {devices/lab_pin.sym} 1220 3430 0 1 {name=lb9 lab=ps}
C {devices/lab_pin.sym} 1220 3370 0 1 {name=lc9 lab=vdd}
C {devices/lab_pin.sym} 1220 3400 0 1 {name=ld9 lab=vdd}
C {pfet.sym} 1500 3400 0 0 {name=N1_6 model=pmos_lvt l=80n nfin=3}
C {devices/lab_pin.sym} 1480 3400 0 0 {name=la10 lab=gp}
C {devices/lab_pin.sym} 1520 3430 0 1 {name=lb10 lab=ps}
C {devices/lab_pin.sym} 1520 3370 0 1 {name=lc10 lab=vdd}
C {devices/lab_pin.sym} 1520 3400 0 1 {name=ld10 lab=vdd}
C {pfet.sym} 1800 3400 0 0 {name=N1_7 model=pmos_lvt l=80n nfin=3}
C {devices/lab_pin.sym} 1780 3400 0 0 {name=la11 lab=gp}
C {devices/lab_pin.sym} 1820 3430 0 1 {name=lb11 lab=ps}
C {devices/lab_pin.sym} 1820 3370 0 1 {name=lc11 lab=vdd}
C {devices/lab_pin.sym} 1820 3400 0 1 {name=ld11 lab=vdd}
C {pfet.sym} 2100 3400 0 0 {name=N1_8 model=pmos_lvt l=80n nfin=3}
C {devices/lab_pin.sym} 2080 3400 0 0 {name=la12 lab=gp}
C {devices/lab_pin.sym} 2120 3430 0 1 {name=lb12 lab=ps}
C {devices/lab_pin.sym} 2120 3370 0 1 {name=lc12 lab=vdd}
C {devices/lab_pin.sym} 2120 3400 0 1 {name=ld12 lab=vdd}
C {pfet.sym} 0 3650 0 0 {name=N1_9 model=pmos_lvt l=80n nfin=3}
C {devices/lab_pin.sym} -20 3650 0 0 {name=la13 lab=gp}
C {devices/lab_pin.sym} 20 3680 0 1 {name=lb13 lab=ps}
C {devices/lab_pin.sym} 20 3620 0 1 {name=lc13 lab=vdd}
C {devices/lab_pin.sym} 20 3650 0 1 {name=ld13 lab=vdd}
C {pfet.sym} 300 3650 0 0 {name=N1_10 model=pmos_lvt l=80n nfin=3}
C {devices/lab_pin.sym} 280 3650 0 0 {name=la14 lab=gp}
C {devices/lab_pin.sym} 320 3680 0 1 {name=lb14 lab=ps}
C {devices/lab_pin.sym} 320 3620 0 1 {name=lc14 lab=vdd}
C {devices/lab_pin.sym} 320 3650 0 1 {name=ld14 lab=vdd}
C {pfet.sym} 0 3900 0 0 {name=NR1_1 model=pmos_lvt l=80n nfin=3}
C {devices/lab_pin.sym} -20 3900 0 0 {name=la15 lab=gp}
C {devices/lab_pin.sym} 20 3930 0 1 {name=lb15 lab=pr}
C {devices/lab_pin.sym} 20 3870 0 1 {name=lc15 lab=vdd}
C {devices/lab_pin.sym} 20 3900 0 1 {name=ld15 lab=vdd}
C {pfet.sym} 300 3900 0 0 {name=NR1_2 model=pmos_lvt l=80n nfin=3}
C {devices/lab_pin.sym} 280 3900 0 0 {name=la16 lab=gp}
C {devices/lab_pin.sym} 320 3930 0 1 {name=lb16 lab=pr}
C {devices/lab_pin.sym} 320 3870 0 1 {name=lc16 lab=vdd}
C {devices/lab_pin.sym} 320 3900 0 1 {name=ld16 lab=vdd}
C {pfet.sym} 600 3900 0 0 {name=NR1_3 model=pmos_lvt l=80n nfin=3}
C {devices/lab_pin.sym} 580 3900 0 0 {name=la17 lab=gp}
C {devices/lab_pin.sym} 620 3930 0 1 {name=lb17 lab=pr}
C {devices/lab_pin.sym} 620 3870 0 1 {name=lc17 lab=vdd}
C {devices/lab_pin.sym} 620 3900 0 1 {name=ld17 lab=vdd}
C {pfet.sym} 900 3900 0 0 {name=NR1_4 model=pmos_lvt l=80n nfin=3}
C {devices/lab_pin.sym} 880 3900 0 0 {name=la18 lab=gp}
C {devices/lab_pin.sym} 920 3930 0 1 {name=lb18 lab=pr}
C {devices/lab_pin.sym} 920 3870 0 1 {name=lc18 lab=vdd}
C {devices/lab_pin.sym} 920 3900 0 1 {name=ld18 lab=vdd}
C {pfet.sym} 1200 3900 0 0 {name=NR1_5 model=pmos_lvt l=80n nfin=3}
C {devices/lab_pin.sym} 1180 3900 0 0 {name=la19 lab=gp}
C {devices/lab_pin.sym} 1220 3930 0 1 {name=lb19 lab=pr}
C {devices/lab_pin.sym} 1220 3870 0 1 {name=lc19 lab=vdd}
C {devices/lab_pin.sym} 1220 3900 0 1 {name=ld19 lab=vdd}
C {pfet.sym} 1500 3900 0 0 {name=NR1_6 model=pmos_lvt l=80n nfin=3}
C {devices/lab_pin.sym} 1480 3900 0 0 {name=la20 lab=gp}
C {devices/lab_pin.sym} 1520 3930 0 1 {name=lb20 lab=pr}
C {devices/lab_pin.sym} 1520 3870 0 1 {name=lc20 lab=vdd}
C {devices/lab_pin.sym} 1520 3900 0 1 {name=ld20 lab=vdd}
C {pfet.sym} 1800 3900 0 0 {name=NR1_7 model=pmos_lvt l=80n nfin=3}
C {devices/lab_pin.sym} 1780 3900 0 0 {name=la21 lab=gp}
C {devices/lab_pin.sym} 1820 3930 0 1 {name=lb21 lab=pr}
C {devices/lab_pin.sym} 1820 3870 0 1 {name=lc21 lab=vdd}
C {devices/lab_pin.sym} 1820 3900 0 1 {name=ld21 lab=vdd}
C {pfet.sym} 2100 3900 0 0 {name=NR1_8 model=pmos_lvt l=80n nfin=3}
C {devices/lab_pin.sym} 2080 3900 0 0 {name=la22 lab=gp}
C {devices/lab_pin.sym} 2120 3930 0 1 {name=lb22 lab=pr}
C {devices/lab_pin.sym} 2120 3870 0 1 {name=lc22 lab=vdd}
C {devices/lab_pin.sym} 2120 3900 0 1 {name=ld22 lab=vdd}
C {pfet.sym} 0 4150 0 0 {name=NR1_9 model=pmos_lvt l=80n nfin=3}
C {devices/lab_pin.sym} -20 4150 0 0 {name=la23 lab=gp}
C {devices/lab_pin.sym} 20 4180 0 1 {name=lb23 lab=pr}
C {devices/lab_pin.sym} 20 4120 0 1 {name=lc23 lab=vdd}
C {devices/lab_pin.sym} 20 4150 0 1 {name=ld23 lab=vdd}
C {pfet.sym} 300 4150 0 0 {name=NR1_10 model=pmos_lvt l=80n nfin=3}
C {devices/lab_pin.sym} 280 4150 0 0 {name=la24 lab=gp}
C {devices/lab_pin.sym} 320 4180 0 1 {name=lb24 lab=pr}
C {devices/lab_pin.sym} 320 4120 0 1 {name=lc24 lab=vdd}
C {devices/lab_pin.sym} 320 4150 0 1 {name=ld24 lab=vdd}
C {nfet.sym} 0 4400 0 0 {name=N2_1 model=nmos_lvt l=80n nfin=2}
C {devices/lab_pin.sym} -20 4400 0 0 {name=la25 lab=gc}
C {devices/lab_pin.sym} 20 4370 0 1 {name=lb25 lab=ns}
C {devices/lab_pin.sym} 20 4430 0 1 {name=lc25 lab=vss}
C {devices/lab_pin.sym} 20 4400 0 1 {name=ld25 lab=vss}
C {nfet.sym} 300 4400 0 0 {name=N2_2 model=nmos_lvt l=80n nfin=2}
C {devices/lab_pin.sym} 280 4400 0 0 {name=la26 lab=gc}
C {devices/lab_pin.sym} 320 4370 0 1 {name=lb26 lab=ns}
C {devices/lab_pin.sym} 320 4430 0 1 {name=lc26 lab=vss}
C {devices/lab_pin.sym} 320 4400 0 1 {name=ld26 lab=vss}
C {nfet.sym} 600 4400 0 0 {name=N2_3 model=nmos_lvt l=80n nfin=2}
C {devices/lab_pin.sym} 580 4400 0 0 {name=la27 lab=gc}
C {devices/lab_pin.sym} 620 4370 0 1 {name=lb27 lab=ns}
C {devices/lab_pin.sym} 620 4430 0 1 {name=lc27 lab=vss}
C {devices/lab_pin.sym} 620 4400 0 1 {name=ld27 lab=vss}
C {nfet.sym} 900 4400 0 0 {name=N2_4 model=nmos_lvt l=80n nfin=2}
C {devices/lab_pin.sym} 880 4400 0 0 {name=la28 lab=gc}
C {devices/lab_pin.sym} 920 4370 0 1 {name=lb28 lab=ns}
C {devices/lab_pin.sym} 920 4430 0 1 {name=lc28 lab=vss}
C {devices/lab_pin.sym} 920 4400 0 1 {name=ld28 lab=vss}
C {nfet.sym} 1200 4400 0 0 {name=N2_5 model=nmos_lvt l=80n nfin=2}
C {devices/lab_pin.sym} 1180 4400 0 0 {name=la29 lab=gc}
C {devices/lab_pin.sym} 1220 4370 0 1 {name=lb29 lab=ns}
C {devices/lab_pin.sym} 1220 4430 0 1 {name=lc29 lab=vss}
C {devices/lab_pin.sym} 1220 4400 0 1 {name=ld29 lab=vss}
C {nfet.sym} 1500 4400 0 0 {name=N2_6 model=nmos_lvt l=80n nfin=2}
C {devices/lab_pin.sym} 1480 4400 0 0 {name=la30 lab=gc}
C {devices/lab_pin.sym} 1520 4370 0 1 {name=lb30 lab=ns}
C {devices/lab_pin.sym} 1520 4430 0 1 {name=lc30 lab=vss}
C {devices/lab_pin.sym} 1520 4400 0 1 {name=ld30 lab=vss}
C {nfet.sym} 1800 4400 0 0 {name=N2_7 model=nmos_lvt l=80n nfin=2}
C {devices/lab_pin.sym} 1780 4400 0 0 {name=la31 lab=gc}
C {devices/lab_pin.sym} 1820 4370 0 1 {name=lb31 lab=ns}
C {devices/lab_pin.sym} 1820 4430 0 1 {name=lc31 lab=vss}
C {devices/lab_pin.sym} 1820 4400 0 1 {name=ld31 lab=vss}
C {nfet.sym} 2100 4400 0 0 {name=N2_8 model=nmos_lvt l=80n nfin=2}
C {devices/lab_pin.sym} 2080 4400 0 0 {name=la32 lab=gc}
C {devices/lab_pin.sym} 2120 4370 0 1 {name=lb32 lab=ns}
C {devices/lab_pin.sym} 2120 4430 0 1 {name=lc32 lab=vss}
C {devices/lab_pin.sym} 2120 4400 0 1 {name=ld32 lab=vss}
C {nfet.sym} 0 4650 0 0 {name=N2_9 model=nmos_lvt l=80n nfin=2}
C {devices/lab_pin.sym} -20 4650 0 0 {name=la33 lab=gc}
C {devices/lab_pin.sym} 20 4620 0 1 {name=lb33 lab=ns}
C {devices/lab_pin.sym} 20 4680 0 1 {name=lc33 lab=vss}
C {devices/lab_pin.sym} 20 4650 0 1 {name=ld33 lab=vss}
C {nfet.sym} 300 4650 0 0 {name=N2_10 model=nmos_lvt l=80n nfin=2}
C {devices/lab_pin.sym} 280 4650 0 0 {name=la34 lab=gc}
C {devices/lab_pin.sym} 320 4620 0 1 {name=lb34 lab=ns}
C {devices/lab_pin.sym} 320 4680 0 1 {name=lc34 lab=vss}
C {devices/lab_pin.sym} 320 4650 0 1 {name=ld34 lab=vss}
C {nfet.sym} 600 4650 0 0 {name=N2_11 model=nmos_lvt l=80n nfin=2}
C {devices/lab_pin.sym} 580 4650 0 0 {name=la35 lab=gc}
C {devices/lab_pin.sym} 620 4620 0 1 {name=lb35 lab=ns}
C {devices/lab_pin.sym} 620 4680 0 1 {name=lc35 lab=vss}
C {devices/lab_pin.sym} 620 4650 0 1 {name=ld35 lab=vss}
C {nfet.sym} 900 4650 0 0 {name=N2_12 model=nmos_lvt l=80n nfin=2}
C {devices/lab_pin.sym} 880 4650 0 0 {name=la36 lab=gc}
C {devices/lab_pin.sym} 920 4620 0 1 {name=lb36 lab=ns}
C {devices/lab_pin.sym} 920 4680 0 1 {name=lc36 lab=vss}
C {devices/lab_pin.sym} 920 4650 0 1 {name=ld36 lab=vss}
C {nfet.sym} 0 4900 0 0 {name=NR2_1 model=nmos_lvt l=80n nfin=2}
C {devices/lab_pin.sym} -20 4900 0 0 {name=la37 lab=gc}
C {devices/lab_pin.sym} 20 4870 0 1 {name=lb37 lab=nr}
C {devices/lab_pin.sym} 20 4930 0 1 {name=lc37 lab=vss}
C {devices/lab_pin.sym} 20 4900 0 1 {name=ld37 lab=vss}
C {nfet.sym} 300 4900 0 0 {name=NR2_2 model=nmos_lvt l=80n nfin=2}
C {devices/lab_pin.sym} 280 4900 0 0 {name=la38 lab=gc}
C {devices/lab_pin.sym} 320 4870 0 1 {name=lb38 lab=nr}
C {devices/lab_pin.sym} 320 4930 0 1 {name=lc38 lab=vss}
C {devices/lab_pin.sym} 320 4900 0 1 {name=ld38 lab=vss}
C {nfet.sym} 600 4900 0 0 {name=NR2_3 model=nmos_lvt l=80n nfin=2}
C {devices/lab_pin.sym} 580 4900 0 0 {name=la39 lab=gc}
C {devices/lab_pin.sym} 620 4870 0 1 {name=lb39 lab=nr}
C {devices/lab_pin.sym} 620 4930 0 1 {name=lc39 lab=vss}
C {devices/lab_pin.sym} 620 4900 0 1 {name=ld39 lab=vss}
C {nfet.sym} 900 4900 0 0 {name=NR2_4 model=nmos_lvt l=80n nfin=2}
C {devices/lab_pin.sym} 880 4900 0 0 {name=la40 lab=gc}
C {devices/lab_pin.sym} 920 4870 0 1 {name=lb40 lab=nr}
C {devices/lab_pin.sym} 920 4930 0 1 {name=lc40 lab=vss}
C {devices/lab_pin.sym} 920 4900 0 1 {name=ld40 lab=vss}
C {nfet.sym} 1200 4900 0 0 {name=NR2_5 model=nmos_lvt l=80n nfin=2}
C {devices/lab_pin.sym} 1180 4900 0 0 {name=la41 lab=gc}
C {devices/lab_pin.sym} 1220 4870 0 1 {name=lb41 lab=nr}
C {devices/lab_pin.sym} 1220 4930 0 1 {name=lc41 lab=vss}
C {devices/lab_pin.sym} 1220 4900 0 1 {name=ld41 lab=vss}
C {nfet.sym} 1500 4900 0 0 {name=NR2_6 model=nmos_lvt l=80n nfin=2}
C {devices/lab_pin.sym} 1480 4900 0 0 {name=la42 lab=gc}
C {devices/lab_pin.sym} 1520 4870 0 1 {name=lb42 lab=nr}
C {devices/lab_pin.sym} 1520 4930 0 1 {name=lc42 lab=vss}
C {devices/lab_pin.sym} 1520 4900 0 1 {name=ld42 lab=vss}
C {nfet.sym} 1800 4900 0 0 {name=NR2_7 model=nmos_lvt l=80n nfin=2}
C {devices/lab_pin.sym} 1780 4900 0 0 {name=la43 lab=gc}
C {devices/lab_pin.sym} 1820 4870 0 1 {name=lb43 lab=nr}
C {devices/lab_pin.sym} 1820 4930 0 1 {name=lc43 lab=vss}
C {devices/lab_pin.sym} 1820 4900 0 1 {name=ld43 lab=vss}
C {nfet.sym} 2100 4900 0 0 {name=NR2_8 model=nmos_lvt l=80n nfin=2}
C {devices/lab_pin.sym} 2080 4900 0 0 {name=la44 lab=gc}
C {devices/lab_pin.sym} 2120 4870 0 1 {name=lb44 lab=nr}
C {devices/lab_pin.sym} 2120 4930 0 1 {name=lc44 lab=vss}
C {devices/lab_pin.sym} 2120 4900 0 1 {name=ld44 lab=vss}
C {nfet.sym} 0 5150 0 0 {name=NR2_9 model=nmos_lvt l=80n nfin=2}
C {devices/lab_pin.sym} -20 5150 0 0 {name=la45 lab=gc}
C {devices/lab_pin.sym} 20 5120 0 1 {name=lb45 lab=nr}
C {devices/lab_pin.sym} 20 5180 0 1 {name=lc45 lab=vss}
C {devices/lab_pin.sym} 20 5150 0 1 {name=ld45 lab=vss}
C {nfet.sym} 300 5150 0 0 {name=NR2_10 model=nmos_lvt l=80n nfin=2}
C {devices/lab_pin.sym} 280 5150 0 0 {name=la46 lab=gc}
C {devices/lab_pin.sym} 320 5120 0 1 {name=lb46 lab=nr}
C {devices/lab_pin.sym} 320 5180 0 1 {name=lc46 lab=vss}
C {devices/lab_pin.sym} 320 5150 0 1 {name=ld46 lab=vss}
C {nfet.sym} 600 5150 0 0 {name=NR2_11 model=nmos_lvt l=80n nfin=2}
C {devices/lab_pin.sym} 580 5150 0 0 {name=la47 lab=gc}
C {devices/lab_pin.sym} 620 5120 0 1 {name=lb47 lab=nr}
C {devices/lab_pin.sym} 620 5180 0 1 {name=lc47 lab=vss}
C {devices/lab_pin.sym} 620 5150 0 1 {name=ld47 lab=vss}
C {nfet.sym} 900 5150 0 0 {name=NR2_12 model=nmos_lvt l=80n nfin=2}
C {devices/lab_pin.sym} 880 5150 0 0 {name=la48 lab=gc}
C {devices/lab_pin.sym} 920 5120 0 1 {name=lb48 lab=nr}
C {devices/lab_pin.sym} 920 5180 0 1 {name=lc48 lab=vss}
C {devices/lab_pin.sym} 920 5150 0 1 {name=ld48 lab=vss}
T {charge_pump: current steering with a sink-matching (replica) loop. See charge_pump.md.
Mirrors as arrays of unit instances, for matching: each instance has its own threshold offset, so n units
in parallel average theirs to 1/sqrt(n); a longer unit at a higher current density lowers gm/Id.
Source N1_1..N1_10 (10 units, pmos_lvt l=80n 3 fins, gm/Id 12.4 /V at tt) from the mirror N17 (2 fins on
vbn, 22 uA) into the diode N18_1..N18_4 (4 units): Icp = 22 uA x 10/4 = 55 uA by the ratio, 52.1 uA
measured at tt (the diode sits at a larger |Vds| than the source), the loop design's 50 uA.
Sink N2_1..N2_12 (12 units, nmos_lvt l=80n 2 fins, gm/Id 15.2 /V), gate gc.
Replica at full scale, so that each mirror's two sides have as many units: NR1_1..NR1_10 on gp,
NR3 (16 fins) and NR5 (10 fins) held on, NR2_1..NR2_12 on gc.
Balance spread (one unit's 15 mV, linear, out at mid rail, tt): 13 % of Icp, against 74 % with the
single wide devices of gm/Id 21.5 and 25.8 /V (N1 76 fins, NR1 38, N2 64, NR2 32, l=40n, half-scale replica).
N3/N4 (16 fins) steer the source to out (up) or the dummy node dmy; N5/N6 (10 fins) steer the sink.
The amplifier NA1..NA18 (nmos_slvt and pmos_slvt pairs in parallel, each with current-mirror outputs,
so that gc swings nearly rail to rail at any input level from 0.15 V to vdd - 0.15 V) drives the gate
gc of NR2 and N2 until rep = out: the sink then equals the source at the present output voltage.
C2 (500 fF) on gc is the loop's dominant pole.
The buffer holding dmy at out is two single-stage transconductors in parallel (nmos_slvt pair N8/N9,
pmos_slvt pair N13/N14); C1 on dmy holds it during pulses.} -400 -560 0 0 0.25 0.25 {}
