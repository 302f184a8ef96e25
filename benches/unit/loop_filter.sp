* loop_filter bench: AC transimpedance in -> vctrl, hold preset from vmid, hold-off leakage
* XA: AC: a 1 A AC current into in (hold low); |Z| = v(vctrl) in ohms.
* XP: preset: in and vctrl start at vdd (uncharged capacitors), hold rises at 10 ns, vmid from a
*     bias_cgm at this corner; the time for vctrl to settle within 5 mV of vmid is measured.
* XL: leakage: hold low, vmid at its bias level, vctrl forced by sources at 0.15 V and vdd - 0.15 V;
*     the current through the off switches and the bleed R4 (to vmid) is read from those sources.
.include corner.spice
.include $ROOT/build/netlists/loop_filter.spice
.include $ROOT/build/netlists/bias_cgm.spice
.options method=trap reltol=1e-4
Vdd vdd 0 {vdd}
Vz z 0 0
XA ia va z vm0 vdd 0 loop_filter
Vm0 vm0 0 {vdd-0.35}
Ia vdd ia dc 0 ac 1
Rdc ia vm0 1e12
XB vdd vbn vbp vmid vcm vdd 0 bias_cgm
Vh h 0 pwl(0 0 10n 0 10.02n {vdd})
Rh h hh 1k
XP ip vp hh vmid vdd 0 loop_filter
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
.nodeset v(xb.na)=0.29 v(xb.nb)=0.29 v(xb.pb)=0.42 v(vbn)=0.41 v(vbp)=0.42 v(xb.y)=0.2 v(vmid)={vdd-0.35}
.ic v(ip)={vdd} v(vp)={vdd} v(xp.n1)={vdd}
.control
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
tran 50p 3000n 0 200p uic
let vdiff = abs(v(vp) - v(vmid))
let lastv = v(vmid)[length(time)-1]
meas tran t_settle when vdiff=5e-3 fall=last
meas tran vctrl_end find v(vp) at=2990n
meas tran vmid_end find v(vmid) at=2990n
meas tran ileak_lo find i(va1) at=2990n
meas tran ileak_hi find i(va2) at=2990n
let ts = (t_settle - 10e-9)*1e9
let il1 = ileak_lo*1e12
let il2 = ileak_hi*1e12
echo "preset_settle_5mv_ns = $&ts"
echo "vctrl_preset_v = $&vctrl_end"
echo "vmid_v = $&vmid_end"
echo "leak_vctrl015_pa = $&il1"
echo "leak_vctrl_vddm015_pa = $&il2"
.endc
.end
