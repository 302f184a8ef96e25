* ring_tail unit bench: the ring stage's tail current against vdd, at DC, with bias_cgm (transistors)
* Run: make netlists; make unit DECK=benches/unit/ring_tail.sp CORNER=ss_hot   (also tt, ff_cold)
* Three copies, at vdd, 1.01 vdd and 0.99 vdd, each of bias_cgm with four ring_stage cells on its vbn (the
* ring's load on the bias). Each stage is held balanced: both inputs on its own outp, so that N2 is a
* diode and N1 its mirror (outp = outn, the point the oscillating ring passes through twice a period).
* The fourth stage of each copy has a supply source of its own, whose current is the stage's.
* Prints: i_stage_ua (the stage's current at vdd, uA), s_i_pct (its change for 1 % of vdd, %/%, the
* central difference), vbn_v, dvbn_mv (vbn's move for 1 % of vdd, mV), t_v (the pair's source), m_v
* (the tail's drain), y_v (bias_cgm's replica drain), cm_v (the outputs' common mode), vcm_v (bias_cgm's
* replica level for the varactor's cm-biased slices), dcm_mv and dvcm_mv (cm's and vcm's move against vdd
* for 1 % of vdd, mV: what moves those slices' Vgs when vctrl follows vdd).
* The ring's own pushing follows s_i_pct (docs/failures/vco-ss-pushing.md); the oscillator bench
* (benches/vco.tcl) judges the pushing itself.
.include corner.spice
.include $ROOT/build/netlists/bias_cgm.spice
.include $ROOT/build/netlists/ring_stage.spice
.param vlo={0.99*vdd} vhi={1.01*vdd}
* nominal
vs0 vdd0 0 {vdd}
ren0 vdd0 en0 {1k*rscale}
xb0 en0 vbn0 vbp0 vmid0 vcm0 vdd0 0 bias_cgm
xa0 o0a o0a o0a o0b vbn0 vdd0 0 ring_stage
xc0 o0c o0c o0c o0d vbn0 vdd0 0 ring_stage
xd0 o0e o0e o0e o0f vbn0 vdd0 0 ring_stage
vm0 vdd0 vr0 0
xt0 ot0 ot0 ot0 on0 vbn0 vr0 0 ring_stage
* vdd +1 %
vs1 vdd1 0 {vhi}
ren1 vdd1 en1 {1k*rscale}
xb1 en1 vbn1 vbp1 vmid1 vcm1 vdd1 0 bias_cgm
xa1 o1a o1a o1a o1b vbn1 vdd1 0 ring_stage
xc1 o1c o1c o1c o1d vbn1 vdd1 0 ring_stage
xd1 o1e o1e o1e o1f vbn1 vdd1 0 ring_stage
vm1 vdd1 vr1 0
xt1 ot1 ot1 ot1 on1 vbn1 vr1 0 ring_stage
* vdd -1 %
vs2 vdd2 0 {vlo}
ren2 vdd2 en2 {1k*rscale}
xb2 en2 vbn2 vbp2 vmid2 vcm2 vdd2 0 bias_cgm
xa2 o2a o2a o2a o2b vbn2 vdd2 0 ring_stage
xc2 o2c o2c o2c o2d vbn2 vdd2 0 ring_stage
xd2 o2e o2e o2e o2f vbn2 vdd2 0 ring_stage
vm2 vdd2 vr2 0
xt2 ot2 ot2 ot2 on2 vbn2 vr2 0 ring_stage
* the operating point as the oscillator bench's finding run makes it (a 1 GOhm node shunt: about 1 nA a
* node against the stage's 0.5 mA); one time step
.options method=trap noopiter gminsteps=0 rshunt=1e9
.tran 1p 2p
.control
optran 0 0 1 0 10u 0
run
let i0 = i(vm0)[0]
let i1 = i(vm1)[0]
let i2 = i(vm2)[0]
let i_stage_ua = 1e6 * i0
let s_i_pct = (i1 - i2) / i0 / 0.02
let vbn_v = v(vbn0)[0]
let dvbn_mv = 1e3 * (v(vbn1)[0] - v(vbn2)[0]) / 2
let t_v = v(xt0.t)[0]
let m_v = v(xt0.m)[0]
let y_v = v(xb0.y)[0]
let cm_v = v(ot0)[0]
let vcm_v = v(vcm0)[0]
let dcm_mv = 1e3 * ((v(ot1)[0] - v(vdd1)[0]) - (v(ot2)[0] - v(vdd2)[0])) / 2
let dvcm_mv = 1e3 * ((v(vcm1)[0] - v(vdd1)[0]) - (v(vcm2)[0] - v(vdd2)[0])) / 2
echo "i_stage_ua = $&i_stage_ua"
echo "s_i_pct = $&s_i_pct"
echo "vbn_v = $&vbn_v"
echo "dvbn_mv = $&dvbn_mv"
echo "t_v = $&t_v"
echo "m_v = $&m_v"
echo "y_v = $&y_v"
echo "cm_v = $&cm_v"
echo "vcm_v = $&vcm_v"
echo "dcm_mv = $&dcm_mv"
echo "dvcm_mv = $&dvcm_mv"
quit
.endc
.end
