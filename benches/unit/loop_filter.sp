* loop_filter bench: AC transimpedance in -> vctrl, hold-off leakage (the preset: filter_preset.sp)
* XA: AC: a 1 A AC current into in (hold low); |Z| = v(vctrl) in ohms.
* XL1, XL2: leakage: hold low, vmid at vdd - 0.35 V (the bias's level), vctrl and in forced by sources
*     at 0.15 V (XL1) and vdd - 0.15 V (XL2), the ends of the pump's range where the loop may lock; read
*     at the DC operating point (a transient from a start with C1 uncharged left C1's charging current
*     in in's source for microseconds):
*       leak_vctrl*   vctrl's source: the off switch N3/N4 and the bleed R4 (to vmid)
*       leak_in*      in's source: the off switch N5/N6 and, through R1, n1's (N7/N8)
*       leak_n1*      the current through R1, that is the off switch N7/N8 on C1's node n1 alone (its
*                     channel to vmid and its junctions), positive from in to n1
.include corner.spice
.include $ROOT/build/netlists/loop_filter.spice
.options method=trap reltol=1e-4
Vdd vdd 0 {vdd}
Vz z 0 0
XA ia va z vm0 vdd 0 loop_filter
Vm0 vm0 0 {vdd-0.35}
Ia vdd ia dc 0 ac 1
Rdc ia vm0 1e12
* leakage copies: vctrl and in forced, hold low
XL1 il1 vl1 z vm1 vdd 0 loop_filter
Vm1 vm1 0 {vdd-0.35}
Vl1 vl1x 0 0.15
Va1 vl1x vl1 0
Vi1 il1 0 0.15
XL2 il2 vl2 z vm1 vdd 0 loop_filter
Vl2 vl2x 0 {vdd-0.15}
Va2 vl2x vl2 0
Vi2 il2 0 {vdd-0.15}
.control
op
let il1 = i(va1)*1e12
let il2 = i(va2)*1e12
let ii1 = -i(vi1)*1e12
let ii2 = -i(vi2)*1e12
let in1 = @r.xl1.r1[i]*1e12
let in2 = @r.xl2.r1[i]*1e12
echo "leak_vctrl015_pa = $&il1"
echo "leak_vctrl_vddm015_pa = $&il2"
echo "leak_in015_pa = $&ii1"
echo "leak_in_vddm015_pa = $&ii2"
echo "leak_n1_015_pa = $&in1"
echo "leak_n1_vddm015_pa = $&in2"
ac dec 20 1k 10g
let zm = mag(v(va))
meas ac z_10mhz find zm at=10e6
meas ac z_1mhz find zm at=1e6
meas ac z_100mhz find zm at=100e6
let ph = 180/pi*cph(v(va))
meas ac ph_10mhz find ph at=10e6
echo "z_1mhz_ohm = $&z_1mhz"
echo "z_10mhz_ohm = $&z_10mhz"
echo "z_100mhz_ohm = $&z_100mhz"
echo "phase_10mhz_deg = $&ph_10mhz"
wrdata lf_ac zm ph
.endc
.end
