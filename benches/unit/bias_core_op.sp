* bias_core_op unit bench: bias_cgm's core at DC with the ring's load on vbn (transistors)
* Run: make netlists; make unit DECK=benches/unit/bias_core_op.sp CORNER=ss_hot   (also tt, ff_cold)
* Circuit and operating point: those of ring_bias_op.sp (bias_cgm with en high through 1 kOhm, four
* ring_stage cells held balanced and two out_buffers on vbn; source stepping with a 1 GOhm node shunt,
* about 0.5 nA a node against the core's 1.3 uA units), so that its figures are read at the same point.
* The devices' figures are BSIM-CMG's operating-point values (ids is a unit's current: the instance
* multiplicity m is not in it).
* Prints: ir1_v (the drop across R1, node rs), na_v, nb_minus_na_mv (the OTA's balance point), pb_v,
*   n1_ua_unit (a unit of the diode N1: the na mirror's unit current), n3_ua_unit (a unit of N3: the pb
*   mirror's unit current), n2_ua_unit, n2_vds_v, n2_vdssat_v, n2_gds_id (N2's gds/Id, 1/V),
*   n5_ua_unit (the replica's feed, on pb), vbn_v, vc_v, vbp_v, vmid_v,
*   i_stage_ua (the fourth stage's supply current).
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
xo1 ot ot ob1 vbn vdd0 0 out_buffer
xo2 ot ot ob2 vbn vdd0 0 out_buffer
.options method=trap noopiter gminsteps=0 rshunt=1e9
.control
op
let ir1_v = v(xb.rs)
let na_v = v(xb.na)
let nb_minus_na_mv = 1e3 * (v(xb.nb) - v(xb.na))
let pb_v = v(xb.pb)
let n1_ua_unit = 1e6 * @n.xb.n1[ids]
let n3_ua_unit = -1e6 * @n.xb.n3[ids]
let n2_ua_unit = 1e6 * @n.xb.n2[ids]
let n2_vds_v = v(xb.nb) - v(xb.rs)
let n2_vdssat_v = @n.xb.n2[vdssat]
let n2_gds_id = @n.xb.n2[gds] / @n.xb.n2[ids]
let n5_ua_unit = -1e6 * @n.xb.n5[ids]
let vbn_v = v(vbn)
let vc_v = v(xb.vc)
let vbp_v = v(vbp)
let vmid_v = v(vmid)
let i_stage_ua = 1e6 * i(vm0)
echo "ir1_v = $&ir1_v"
echo "na_v = $&na_v"
echo "nb_minus_na_mv = $&nb_minus_na_mv"
echo "pb_v = $&pb_v"
echo "n1_ua_unit = $&n1_ua_unit"
echo "n3_ua_unit = $&n3_ua_unit"
echo "n2_ua_unit = $&n2_ua_unit"
echo "n2_vds_v = $&n2_vds_v"
echo "n2_vdssat_v = $&n2_vdssat_v"
echo "n2_gds_id = $&n2_gds_id"
echo "n5_ua_unit = $&n5_ua_unit"
echo "vbn_v = $&vbn_v"
echo "vc_v = $&vc_v"
echo "vbp_v = $&vbp_v"
echo "vmid_v = $&vmid_v"
echo "i_stage_ua = $&i_stage_ua"
quit
.endc
.end
