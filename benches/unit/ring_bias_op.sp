* ring_bias_op unit bench: the operating points of the ring stage's tail stack and of bias_cgm's core and
* replica, at DC (transistors)
* Run: make netlists; make unit DECK=benches/unit/ring_bias_op.sp CORNER=ss_hot   (also tt, ff_cold)
* Circuit: ring_tail.sp's nominal copy: bias_cgm (en high through 1 kOhm) with four ring_stage cells on
* its vbn (the ring's load on the bias), each held balanced (both inputs on its own outp: N2 a diode, N1
* its mirror, outp = outn, the point the oscillating ring passes through twice a period); the fourth
* stage has a supply source of its own, whose current is the stage's. Two out_buffers on vbn too, their
* inputs both on the fourth stage's output. Operating point by source stepping (noopiter, gminsteps=0)
* with a 1 GOhm node shunt, as ring_tail.sp (about 0.5 nA a node against the stage's 0.5 mA and the
* bias's 3.7 uA units), an .op.
* The devices' own figures are BSIM-CMG's operating-point values (ngspice 45 with the kit's OSDI model):
* ids (a unit's drain current: the instance multiplicity m is not in it), vdssat, gm, gds.
* Prints, stage 4 (xt): i_stage_ua (its supply current), t_v (the pair's source), m_v (the tail's drain),
*   n3_vds_v, n3_vdssat_v, n3_gm_gds (the cascode N3), n4_vds_v, n4_vdssat_v, n4_gm_gds (the tail N4),
*   stack_need_v (n3_vdssat_v + n4_vdssat_v: what the cascode and tail need under t), headroom_v
*   (t_v - stack_need_v: negative where they do not fit), n4_ua_fin (N4's current a fin);
* bias_cgm (xb): vbn_v, ir1_v (the core's I R1, node rs), y_v (the replica's drain, N6's Vds),
*   n6_vdssat_v, n6_ua_unit (a replica unit's current), n6_gm_gds, vc_v (N6's gate), n1_ua_unit and
*   n2_ua_unit (the core's diode and source units), n2_vds_v and n2_vdssat_v, vmid_v;
* out_buffer xo1 (inputs both at stage 4's balanced output): ob_tail_ua (tail N3, both units), ob_vds_v,
*   ob_vdssat_v.
.include corner.spice
.include $ROOT/build/netlists/bias_cgm.spice
.include $ROOT/build/netlists/ring_stage.spice
.include $ROOT/build/netlists/out_buffer.spice
vs0 vdd0 0 {vdd}
ren0 vdd0 en0 {1k*rscale}
xb en0 vbn vbp vmid vcm vdd0 0 bias_cgm
xa o0a o0a o0a o0b vbn vdd0 0 ring_stage
xc o0c o0c o0c o0d vbn vdd0 0 ring_stage
xd o0e o0e o0e o0f vbn vdd0 0 ring_stage
vm0 vdd0 vr0 0
xt ot ot ot on vbn vr0 0 ring_stage
* the two out_buffers, both inputs on stage 4's balanced output (the ring's crossing point)
xo1 ot ot ob1 vbn vdd0 0 out_buffer
xo2 ot ot ob2 vbn vdd0 0 out_buffer
.options method=trap noopiter gminsteps=0 rshunt=1e9
.control
op
let i_stage_ua = 1e6 * i(vm0)
let t_v = v(xt.t)
let m_v = v(xt.m)
let n3_vds_v = v(xt.t) - v(xt.m)
let n3_vdssat_v = @n.xt.n3[vdssat]
let n3_gm_gds = @n.xt.n3[gm] / @n.xt.n3[gds]
let n4_vds_v = v(xt.m)
let n4_vdssat_v = @n.xt.n4[vdssat]
let n4_gm_gds = @n.xt.n4[gm] / @n.xt.n4[gds]
let stack_need_v = n3_vdssat_v + n4_vdssat_v
let headroom_v = t_v - stack_need_v
let n4_ua_fin = 1e6 * @n.xt.n4[ids] / 14
let vbn_v = v(vbn)
let ir1_v = v(xb.rs)
let y_v = v(xb.y)
let n6_vdssat_v = @n.xb.n6[vdssat]
let n6_ua_unit = 1e6 * @n.xb.n6[ids]
let n6_gm_gds = @n.xb.n6[gm] / @n.xb.n6[gds]
let vc_v = v(xb.vc)
let n1_ua_unit = 1e6 * @n.xb.n1[ids]
let n2_ua_unit = 1e6 * @n.xb.n2[ids]
let n2_vds_v = v(xb.nb) - v(xb.rs)
let n2_vdssat_v = @n.xb.n2[vdssat]
let vmid_v = v(vmid)
let ob_tail_ua = 2e6 * @n.xo1.n3[ids]
let ob_vds_v = v(xo1.ta)
let ob_vdssat_v = @n.xo1.n3[vdssat]
echo "i_stage_ua = $&i_stage_ua"
echo "t_v = $&t_v"
echo "m_v = $&m_v"
echo "n3_vds_v = $&n3_vds_v"
echo "n3_vdssat_v = $&n3_vdssat_v"
echo "n3_gm_gds = $&n3_gm_gds"
echo "n4_vds_v = $&n4_vds_v"
echo "n4_vdssat_v = $&n4_vdssat_v"
echo "n4_gm_gds = $&n4_gm_gds"
echo "stack_need_v = $&stack_need_v"
echo "headroom_v = $&headroom_v"
echo "n4_ua_fin = $&n4_ua_fin"
echo "vbn_v = $&vbn_v"
echo "ir1_v = $&ir1_v"
echo "y_v = $&y_v"
echo "n6_vdssat_v = $&n6_vdssat_v"
echo "n6_ua_unit = $&n6_ua_unit"
echo "n6_gm_gds = $&n6_gm_gds"
echo "vc_v = $&vc_v"
echo "n1_ua_unit = $&n1_ua_unit"
echo "n2_ua_unit = $&n2_ua_unit"
echo "n2_vds_v = $&n2_vds_v"
echo "n2_vdssat_v = $&n2_vdssat_v"
echo "vmid_v = $&vmid_v"
echo "ob_tail_ua = $&ob_tail_ua"
echo "ob_vds_v = $&ob_vds_v"
echo "ob_vdssat_v = $&ob_vdssat_v"
quit
.endc
.end
