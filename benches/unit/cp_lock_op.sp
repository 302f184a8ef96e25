* cp_lock_op unit bench: the charge pump's operating point at the loop's lock point, at DC (transistors)
* Run: make netlists; make unit DECK=benches/unit/cp_lock_op.sp CORNER=ss_hot   (also tt, ff_cold)
* Circuit: cp_dc.sp's bias (bias_cgm, en high) and two pumps on it, their outputs held at vlock, the
* control voltage where N = 16 (4 GHz) locks at the corner: copy XO with both switches off (up = dn = 0:
* the state of the lock's whole cycle but the reset pulse; source and sink run through the dummy branch,
* dmy held at out by the buffer), copy XB with both on (up = dn = 1: the PFD's reset pulse, source and
* sink through out). vlock by corner (the deck tells the corners by vdd: 0.665 V ss_hot, 0.735 V ff_cold,
* else tt): the oscillator bench's N = 16 lock points (band 11 / 13 / 7 at tt / ss_hot / ff_cold, the
* parabola's vctrl for 4 GHz in that band), 0.3232 / 0.2974 / 0.4047 V, from `signoff sim
* signoff/avrin.toml vco --corner C` on commit 00db2ad (transistors; the bands by the loop fixture's held
* runs at vmid). The .ci/run of d4e15a0 gave 0.3209 / 0.2926 / 0.4041 V.
* The devices' own figures are BSIM-CMG's operating-point values (ngspice 45, the kit's OSDI model): ids
* (an instance's current without its multiplicity m), vdssat, gm, gds.
* Prints, for XO (o_) and XB (b_): n1_vds_v and n1_vdssat_v (the source N1: |Vds| and its vdssat's
* magnitude), n2_vds_v and n2_vdssat_v (the sink N2), i_src_ua (N1, all 37 units), i_snk_ua (N2, 36),
* sw_src_v and sw_snk_v (the drops across the switches that carry the source's and the sink's current:
* N4 and N6 for XO, N3 and N5 for XB); for XO: the amplifier tails NA1 (ta, on the pump's own vbt, 32
* fins), N7 (tn, on vbt, 64 fins), NA6 (tb, on vbp, 5 fins), N12 (tp, on vbp, 10 fins): each its current
* (uA), |Vds| and vdssat's magnitude (V); o_dmy_out_mv (XO's dmy - out, mV); vlock_v, vbn_v, vbp_v; then, out stepped from 0.15 V to
* vdd - 0.15 V by 50 mV, a line each: the source's and sink's margins |Vds| - vdssat (XO), the nmos
* amplifier tails' currents and XO's dmy - out (mV).
.include corner.spice
.include $ROOT/build/netlists/bias_cgm.spice
.include $ROOT/build/netlists/charge_pump.spice
.param vlock={vdd < 0.68 ? 0.2974 : (vdd > 0.72 ? 0.4047 : 0.3232)}
.options method=trap reltol=1e-5
Vdd vdd 0 {vdd}
XB0 vdd vbn vbp vmid vcm vdd 0 bias_cgm
Vhi hi 0 {vdd}
Vlo lo 0 0
* both off: up=0 upb=1 dn=0 dnb=1
XO lo hi lo hi vbn vbp oo vdd 0 charge_pump
* both on: up=1 upb=0 dn=1 dnb=0
XB hi lo hi lo vbn vbp ob vdd 0 charge_pump
Vo o 0 {vlock}
Vao o oo 0
Vab o ob 0
.control
op
let vlock_v = v(o)
let vbn_v = v(vbn)
let vbp_v = v(vbp)
let o_n1_vds_v = v(vdd) - v(xo.ps)
let o_n1_vdssat_v = abs(@n.xo.n1[vdssat])
let o_n2_vds_v = v(xo.ns)
let o_n2_vdssat_v = @n.xo.n2[vdssat]
let o_i_src_ua = 37e6 * abs(@n.xo.n1[ids])
let o_i_snk_ua = 36e6 * @n.xo.n2[ids]
let b_n1_vds_v = v(vdd) - v(xb.ps)
let b_n1_vdssat_v = abs(@n.xb.n1[vdssat])
let b_n2_vds_v = v(xb.ns)
let b_n2_vdssat_v = @n.xb.n2[vdssat]
let b_i_src_ua = 37e6 * abs(@n.xb.n1[ids])
let b_i_snk_ua = 36e6 * @n.xb.n2[ids]
let na1_ua = 1e6 * @n.xo.na1[ids]
let na1_vds_v = v(xo.ta)
let na1_vdssat_v = @n.xo.na1[vdssat]
let n7_ua = 1e6 * @n.xo.n7[ids]
let n7_vds_v = v(xo.tn)
let n7_vdssat_v = @n.xo.n7[vdssat]
let na6_ua = 1e6 * abs(@n.xo.na6[ids])
let na6_vds_v = v(vdd) - v(xo.tb)
let na6_vdssat_v = abs(@n.xo.na6[vdssat])
let n12_ua = 1e6 * abs(@n.xo.n12[ids])
let n12_vds_v = v(vdd) - v(xo.tp)
let n12_vdssat_v = abs(@n.xo.n12[vdssat])
let o_sw_src_v = v(xo.ps) - v(xo.dmy)
let o_sw_snk_v = v(xo.dmy) - v(xo.ns)
let b_sw_src_v = v(xb.ps) - v(o)
let b_sw_snk_v = v(o) - v(xb.ns)
let o_dmy_out_mv = 1e3*(v(xo.dmy) - v(o))
echo "vlock_v = $&vlock_v"
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "o_n1_vds_v = $&o_n1_vds_v"
echo "o_n1_vdssat_v = $&o_n1_vdssat_v"
echo "o_n2_vds_v = $&o_n2_vds_v"
echo "o_n2_vdssat_v = $&o_n2_vdssat_v"
echo "o_i_src_ua = $&o_i_src_ua"
echo "o_i_snk_ua = $&o_i_snk_ua"
echo "b_n1_vds_v = $&b_n1_vds_v"
echo "b_n1_vdssat_v = $&b_n1_vdssat_v"
echo "b_n2_vds_v = $&b_n2_vds_v"
echo "b_n2_vdssat_v = $&b_n2_vdssat_v"
echo "b_i_src_ua = $&b_i_src_ua"
echo "b_i_snk_ua = $&b_i_snk_ua"
echo "na1_ua = $&na1_ua"
echo "na1_vds_v = $&na1_vds_v"
echo "na1_vdssat_v = $&na1_vdssat_v"
echo "n7_ua = $&n7_ua"
echo "n7_vds_v = $&n7_vds_v"
echo "n7_vdssat_v = $&n7_vdssat_v"
echo "na6_ua = $&na6_ua"
echo "na6_vds_v = $&na6_vds_v"
echo "na6_vdssat_v = $&na6_vdssat_v"
echo "n12_ua = $&n12_ua"
echo "n12_vds_v = $&n12_vds_v"
echo "n12_vdssat_v = $&n12_vdssat_v"
echo "o_sw_src_v = $&o_sw_src_v"
echo "o_sw_snk_v = $&o_sw_snk_v"
echo "b_sw_src_v = $&b_sw_src_v"
echo "b_sw_snk_v = $&b_sw_snk_v"
echo "o_dmy_out_mv = $&o_dmy_out_mv"
* the source's and the sink's saturation margins (|Vds| - vdssat, XO) over the control range, out
* stepped from 0.15 V (a row at each level up to vdd - 0.15 V)
let vtop = v(vdd) - 0.15 + 1e-6
set vtops = "$&vtop"
foreach lvl 0.15 0.20 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60
  if $lvl <= $vtops
    alter vo dc = $lvl
    op
    let ms = v(vdd) - v(xo.ps) - abs(@n.xo.n1[vdssat])
    let mk = v(xo.ns) - @n.xo.n2[vdssat]
    let na1 = 1e6 * @n.xo.na1[ids]
    let n7 = 1e6 * @n.xo.n7[ids]
    let dmo = 1e3*(v(xo.dmy) - v(o))
    echo "sweep out $lvl: src_margin_v $&ms snk_margin_v $&mk na1_ua $&na1 n7_ua $&n7 dmy_out_mv $&dmo"
  end
end
quit
.endc
.end
