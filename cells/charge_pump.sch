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
C {pfet.sym} 1200 400 0 0 {name=N1 model=pmos_lvt l=80n nfin=1 m=37}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l17 lab=vbp}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l18 lab=ps}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l20 lab=vdd}
C {nfet.sym} 1500 400 0 0 {name=N2 model=nmos_lvt l=160n nfin=1 m=36}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l21 lab=gc}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l22 lab=ns}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l24 lab=vss}
C {pfet.sym} 1800 400 0 0 {name=N3 model=pmos_lvt l=20n nfin=32}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l25 lab=upb}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l26 lab=out}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l27 lab=ps}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l28 lab=vdd}
C {pfet.sym} 2100 400 0 0 {name=N4 model=pmos_lvt l=20n nfin=32}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l29 lab=up}
C {devices/lab_pin.sym} 2120 430 0 1 {name=l30 lab=dmy}
C {devices/lab_pin.sym} 2120 370 0 1 {name=l31 lab=ps}
C {devices/lab_pin.sym} 2120 400 0 1 {name=l32 lab=vdd}
C {nfet.sym} 0 650 0 0 {name=N5 model=nmos_lvt l=20n nfin=16}
C {devices/lab_pin.sym} -20 650 0 0 {name=l33 lab=dn}
C {devices/lab_pin.sym} 20 620 0 1 {name=l34 lab=out}
C {devices/lab_pin.sym} 20 680 0 1 {name=l35 lab=ns}
C {devices/lab_pin.sym} 20 650 0 1 {name=l36 lab=vss}
C {nfet.sym} 300 650 0 0 {name=N6 model=nmos_lvt l=20n nfin=16}
C {devices/lab_pin.sym} 280 650 0 0 {name=l37 lab=dnb}
C {devices/lab_pin.sym} 320 620 0 1 {name=l38 lab=dmy}
C {devices/lab_pin.sym} 320 680 0 1 {name=l39 lab=ns}
C {devices/lab_pin.sym} 320 650 0 1 {name=l40 lab=vss}
C {nfet.sym} 600 650 0 0 {name=N7 model=nmos_lvt l=40n nfin=64}
C {devices/lab_pin.sym} 580 650 0 0 {name=l41 lab=vbt}
C {devices/lab_pin.sym} 620 620 0 1 {name=l42 lab=tn}
C {devices/lab_pin.sym} 620 680 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 620 650 0 1 {name=l44 lab=vss}
C {nfet.sym} 900 650 0 0 {name=N8 model=nmos_slvt l=40n nfin=4 m=8}
C {devices/lab_pin.sym} 880 650 0 0 {name=l45 lab=out}
C {devices/lab_pin.sym} 920 620 0 1 {name=l46 lab=a1}
C {devices/lab_pin.sym} 920 680 0 1 {name=l47 lab=tn}
C {devices/lab_pin.sym} 920 650 0 1 {name=l48 lab=vss}
C {nfet.sym} 1200 650 0 0 {name=N9 model=nmos_slvt l=40n nfin=4 m=8}
C {devices/lab_pin.sym} 1180 650 0 0 {name=l49 lab=dmy}
C {devices/lab_pin.sym} 1220 620 0 1 {name=l50 lab=dmy}
C {devices/lab_pin.sym} 1220 680 0 1 {name=l51 lab=tn}
C {devices/lab_pin.sym} 1220 650 0 1 {name=l52 lab=vss}
C {pfet.sym} 1500 650 0 0 {name=N10 model=pmos_slvt l=80n nfin=4 m=16}
C {devices/lab_pin.sym} 1480 650 0 0 {name=l53 lab=a1}
C {devices/lab_pin.sym} 1520 680 0 1 {name=l54 lab=a1}
C {devices/lab_pin.sym} 1520 620 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1520 650 0 1 {name=l56 lab=vdd}
C {pfet.sym} 1800 650 0 0 {name=N11 model=pmos_slvt l=80n nfin=4 m=16}
C {devices/lab_pin.sym} 1780 650 0 0 {name=l57 lab=a1}
C {devices/lab_pin.sym} 1820 680 0 1 {name=l58 lab=dmy}
C {devices/lab_pin.sym} 1820 620 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1820 650 0 1 {name=l60 lab=vdd}
C {pfet.sym} 2100 650 0 0 {name=N12 model=pmos_lvt l=40n nfin=10}
C {devices/lab_pin.sym} 2080 650 0 0 {name=l61 lab=vbp}
C {devices/lab_pin.sym} 2120 680 0 1 {name=l62 lab=tp}
C {devices/lab_pin.sym} 2120 620 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 2120 650 0 1 {name=l64 lab=vdd}
C {pfet.sym} 0 900 0 0 {name=N13 model=pmos_slvt l=40n nfin=4 m=2}
C {devices/lab_pin.sym} -20 900 0 0 {name=l65 lab=out}
C {devices/lab_pin.sym} 20 930 0 1 {name=l66 lab=a2}
C {devices/lab_pin.sym} 20 870 0 1 {name=l67 lab=tp}
C {devices/lab_pin.sym} 20 900 0 1 {name=l68 lab=vdd}
C {pfet.sym} 300 900 0 0 {name=N14 model=pmos_slvt l=40n nfin=4 m=2}
C {devices/lab_pin.sym} 280 900 0 0 {name=l69 lab=dmy}
C {devices/lab_pin.sym} 320 930 0 1 {name=l70 lab=dmy}
C {devices/lab_pin.sym} 320 870 0 1 {name=l71 lab=tp}
C {devices/lab_pin.sym} 320 900 0 1 {name=l72 lab=vdd}
C {nfet.sym} 600 900 0 0 {name=N15 model=nmos_slvt l=80n nfin=4 m=16}
C {devices/lab_pin.sym} 580 900 0 0 {name=l73 lab=a2}
C {devices/lab_pin.sym} 620 870 0 1 {name=l74 lab=a2}
C {devices/lab_pin.sym} 620 930 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 620 900 0 1 {name=l76 lab=vss}
C {nfet.sym} 900 900 0 0 {name=N16 model=nmos_slvt l=80n nfin=4 m=16}
C {devices/lab_pin.sym} 880 900 0 0 {name=l77 lab=a2}
C {devices/lab_pin.sym} 920 870 0 1 {name=l78 lab=dmy}
C {devices/lab_pin.sym} 920 930 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 920 900 0 1 {name=l80 lab=vss}
C {devices/capa.sym} 1200 900 0 0 {name=C1 value="\{200f*cscale\}" m=1}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l81 lab=dmy}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l82 lab=vss}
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
C {pfet.sym} 0 1400 0 0 {name=NR1 model=pmos_lvt l=80n nfin=1 m=74}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l201 lab=vbp}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l202 lab=pr}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l203 lab=vdd}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l204 lab=vdd}
C {pfet.sym} 300 1400 0 0 {name=NR3 model=pmos_lvt l=20n nfin=64}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l205 lab=vss}
C {devices/lab_pin.sym} 320 1430 0 1 {name=l206 lab=rep}
C {devices/lab_pin.sym} 320 1370 0 1 {name=l207 lab=pr}
C {devices/lab_pin.sym} 320 1400 0 1 {name=l208 lab=vdd}
C {nfet.sym} 600 1400 0 0 {name=NR5 model=nmos_lvt l=20n nfin=32}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 620 1370 0 1 {name=l210 lab=rep}
C {devices/lab_pin.sym} 620 1430 0 1 {name=l211 lab=nr}
C {devices/lab_pin.sym} 620 1400 0 1 {name=l212 lab=vss}
C {nfet.sym} 900 1400 0 0 {name=NR2 model=nmos_lvt l=160n nfin=1 m=72}
C {devices/lab_pin.sym} 880 1400 0 0 {name=l213 lab=gc}
C {devices/lab_pin.sym} 920 1370 0 1 {name=l214 lab=nr}
C {devices/lab_pin.sym} 920 1430 0 1 {name=l215 lab=vss}
C {devices/lab_pin.sym} 920 1400 0 1 {name=l216 lab=vss}
C {nfet.sym} 1200 1400 0 0 {name=NA1 model=nmos_lvt l=40n nfin=32}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l217 lab=vbt}
C {devices/lab_pin.sym} 1220 1370 0 1 {name=l218 lab=ta}
C {devices/lab_pin.sym} 1220 1430 0 1 {name=l219 lab=vss}
C {devices/lab_pin.sym} 1220 1400 0 1 {name=l220 lab=vss}
C {nfet.sym} 1500 1400 0 0 {name=NA2 model=nmos_slvt l=40n nfin=16}
C {devices/lab_pin.sym} 1480 1400 0 0 {name=l221 lab=out}
C {devices/lab_pin.sym} 1520 1370 0 1 {name=l222 lab=mc}
C {devices/lab_pin.sym} 1520 1430 0 1 {name=l223 lab=ta}
C {devices/lab_pin.sym} 1520 1400 0 1 {name=l224 lab=vss}
C {nfet.sym} 1800 1400 0 0 {name=NA3 model=nmos_slvt l=40n nfin=16}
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
C {pfet.sym} 1500 1650 0 0 {name=NA6 model=pmos_lvt l=40n nfin=5}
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
C {pfet.sym} 600 2650 0 0 {name=NT1 model=pmos_lvt l=40n nfin=4}
C {devices/lab_pin.sym} 580 2650 0 0 {name=l313 lab=vbp}
C {devices/lab_pin.sym} 620 2680 0 1 {name=l314 lab=vbt}
C {devices/lab_pin.sym} 620 2620 0 1 {name=l315 lab=vdd}
C {devices/lab_pin.sym} 620 2650 0 1 {name=l316 lab=vdd}
C {nfet.sym} 900 2650 0 0 {name=NT2 model=nmos_lvt l=40n nfin=16}
C {devices/lab_pin.sym} 880 2650 0 0 {name=l317 lab=vbt}
C {devices/lab_pin.sym} 920 2620 0 1 {name=l318 lab=vbt}
C {devices/lab_pin.sym} 920 2680 0 1 {name=l319 lab=vss}
C {devices/lab_pin.sym} 920 2650 0 1 {name=l320 lab=vss}
C {devices/capa.sym} 1200 2650 0 0 {name=CW21 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1200 2620 0 0 {name=l321 lab=vbt}
C {devices/lab_pin.sym} 1200 2680 0 0 {name=l322 lab=vss}
T {charge_pump: current steering with a sink-matching (replica) loop. See charge_pump.md.
Mirrors as arrays of unit devices, for matching: each unit has its own threshold offset, so n units
in parallel average theirs to 1/sqrt(n); a longer unit lowers gm/Id where the headroom allows.
Each array is one instance of multiplicity m = n (the n units of the layout); the simulator evaluates
it once, and the mismatch netlist writer expands it into n units, each with its own offset.
Source N1 (m = 37 units, pmos_lvt l=80n 1 fin) on vbp, which bias_cgm ties to its core's pmos gate pb:
one mirror from the core; 37 units give 51.2 uA at the tt lock point (1.38 uA a unit).
Sink N2 (m = 36 units, nmos_lvt l=160n 1 fin), gate gc: l=160n halves its share of the spread against
l=80n; 36 units (not 24) keep the balance at ss_hot and 0.15 V within 1.7 %.
Replica at twice the scale, so that its arrays average twice the units: NR1 (m = 74) on vbp,
NR3 (64 fins) and NR5 (32 fins) held on, NR2 (m = 72) on gc; N2 carries half of NR2's current.
N3/N4 (32 fins) steer the source to out (up) or the dummy node dmy; N5/N6 (16 fins) steer the sink:
wide, so that the source keeps its saturation at the ss_hot lock point (the pmos switch's drop 58 mV at
0.2926 V, cp_lock_op.sp on 7e7a3d2; 64 fins would give 0.4 to 1.9 points more up current above 0.40 V).
The amplifier NA1..NA18 (nmos_slvt pair NA2/NA3 16 fins, pmos_slvt pair NA7/NA8, each with current-mirror
outputs, so that gc swings nearly rail to rail at any input level from 0.15 V to vdd - 0.15 V) drives the
gate gc of NR2 and N2 until rep = out: the sink then equals the source at the present output voltage.
C2 (500 fF) on gc is the loop's dominant pole.
The nmos tails NA1 (32 fins) and N7 (64 fins) sit on vbt, the pump's own bias: NT1 (4 fins on vbp) into
the diode NT2 (16 fins), 0.6 uA a fin, so that their vdssat is low (0.09 V at tt); pmos tails NA6, N12 on vbp.
The buffer holding dmy at out is two single-stage transconductors in parallel (nmos_slvt pair N8/N9 32
fins with the pmos mirror N10/N11, pmos_slvt pair N13/N14 with the nmos mirror N15/N16); C1 on dmy holds
it during pulses. The mirrors, 64 fins of slvt l=80n (4 fins of lvt l=40n before 7e7a3d2): near either end
of the range the pair that still works has its mirror's output at 0.15 V of drain; the slvt diode's low
|Vgs| keeps that output saturated, so dmy - out stays within -2.3 .. +2.9 / -2.3 .. +5.5 / -2.1 .. +2.3 mV
over 0.15 V .. vdd - 0.15 V at tt / ss_hot / ff_cold (cp_dc.sp, 7e7a3d2; -61 / -77 / -47 mV at the top
with 4 fins of lvt): 2.1 / -0.5 / 2.7 mV from the 5 mV aim, missed at ss_hot below 0.17 V only; l=80n
lowers their channel-length modulation (5.5 against 5.7 mV at l=40n, ss_hot, 0.15 V).
The buffer's pairs and mirrors are arrays of 4-fin units (N8/N9 m=8, N13/N14 m=2, N10/N11, N15/N16 m=16):
under mismatch each unit takes its own offset, so dmy - out's spread (22.7 mV as single instances, 15 mV
on each device alone, tt) averages to about 7.7 mV (an estimate from those shares), and the buffer's
share of the static phase's sigma under mismatch is 1.11 ps against 2.96 as single instances and 2.24 on
the cell before 7e7a3d2 (cp_mc.tcl -only, 10 seeds, tt; charge_pump.md).
vbn is a port that no device uses.} -400 -560 0 0 0.25 0.25 {}
