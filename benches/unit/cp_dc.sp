* charge_pump DC bench: up and dn currents against the output voltage, and their mismatch
* vbn and vbp come from a bias_cgm at the same corner (en high). Copy XU has up held high (source
* current into out), copy XD has dn held high (sink current from out), copy XO has both off (leakage).
* The three outputs sit on one swept source Vo through 0 V ammeters; the currents are read from those.
* Mismatch = (Iup - Idn) / ((Iup + Idn)/2), in %, at 0.15 V, mid rail and vdd - 0.15 V, and its
* largest magnitude over 0.15 V .. vdd - 0.15 V.
* The dummy node: dmy - out of copy XO (both off, the state of the lock's whole cycle but the reset
* pulse, dmy held at out by the cell's buffer), in mV at 0.15 V, mid rail and vdd - 0.15 V, and its
* least and largest over 0.15 V .. vdd - 0.15 V.
* The current against the lock point: up and dn at vlock, the vctrl where N = 16 locks at the corner
* (the deck tells the corners by vdd: 0.665 V ss_hot, 0.735 V ff_cold, else tt; the oscillator bench's
* lock points, as cp_lock_op.sp), and each one's least and largest move from its vlock value over
* 0.15 V .. vdd - 0.15 V (%), with the move at the two ends.
.include corner.spice
.include $ROOT/build/netlists/bias_cgm.spice
.include $ROOT/build/netlists/charge_pump.spice
.param vlock={vdd < 0.68 ? 0.2926 : (vdd > 0.72 ? 0.4041 : 0.3209)}
.options method=trap reltol=1e-5
Vdd vdd 0 {vdd}
XB vdd vbn vbp vmid vcm vdd 0 bias_cgm
Vhi hi 0 {vdd}
Vlo lo 0 0
* up held: up=1 upb=0 dn=0 dnb=1
XU hi lo lo hi vbn vbp ou vdd 0 charge_pump
* dn held: up=0 upb=1 dn=1 dnb=0
XD lo hi hi lo vbn vbp od vdd 0 charge_pump
* both off: up=0 upb=1 dn=0 dnb=1
XO lo hi lo hi vbn vbp oo vdd 0 charge_pump
Vo o 0 0.35
Vau o ou 0
Vad od o 0
Vao o oo 0
Vlk lk 0 {vlock}
.control
op
let vddv = v(vdd)
let swhi = vddv - 0.05
dc vo 0.05 $&swhi 0.005
let vddv = v(vdd)[0]
let vlo = 0.15
let vmid_ = vddv/2
let vhi = vddv - 0.15
let vlk = v(lk)[0]
let iup = -i(vau)
let idn = -i(vad)
let ioff = i(vao)
let mm = 100*(iup - idn)/((iup + idn)/2)
meas dc icp_up_lo find iup at=$&vlo
meas dc icp_up_mid find iup at=$&vmid_
meas dc icp_up_hi find iup at=$&vhi
meas dc icp_dn_lo find idn at=$&vlo
meas dc icp_dn_mid find idn at=$&vmid_
meas dc icp_dn_hi find idn at=$&vhi
meas dc mm_lo find mm at=$&vlo
meas dc mm_mid find mm at=$&vmid_
meas dc mm_hi find mm at=$&vhi
meas dc ioff_mid find ioff at=$&vmid_
let dmo = 1e3*(v(xo.dmy) - v(o))
meas dc dmo_lo find dmo at=$&vlo
meas dc dmo_mid find dmo at=$&vmid_
meas dc dmo_hi find dmo at=$&vhi
meas dc iup_lk find iup at=$&vlk
meas dc idn_lk find idn at=$&vlk
let dup = 100*(iup/iup_lk - 1)
let ddn = 100*(idn/idn_lk - 1)
meas dc dup_lo find dup at=$&vlo
meas dc dup_hi find dup at=$&vhi
meas dc ddn_lo find ddn at=$&vlo
meas dc ddn_hi find ddn at=$&vhi
let inrange = (v(o) ge 0.1499) and (v(o) le vhi + 1e-4)
let amm = abs(mm)*inrange
let worst = vecmax(amm)
* the extremes over the range: outside it a sample is set to the in-range value at 0.15 V
let outr = 1 - inrange
let dmo_r = dmo*inrange + dmo_lo*outr
let dup_r = dup*inrange + dup_lo*outr
let ddn_r = ddn*inrange + ddn_lo*outr
let dmo_min = vecmin(dmo_r)
let dmo_max = vecmax(dmo_r)
let dup_min = vecmin(dup_r)
let dup_max = vecmax(dup_r)
let ddn_min = vecmin(ddn_r)
let ddn_max = vecmax(ddn_r)
let a6 = iup_lk*1e6
let a7 = idn_lk*1e6
let icpmid = (icp_up_mid + icp_dn_mid)/2*1e6
let a1 = icp_up_lo*1e6
let a2 = icp_up_hi*1e6
let a3 = icp_dn_lo*1e6
let a4 = icp_dn_hi*1e6
let a5 = ioff_mid*1e9
echo "vbn_v = $&v(vbn)"
echo "icp_mid_ua = $&icpmid"
echo "iup_015_ua = $&a1"
echo "iup_vddm015_ua = $&a2"
echo "idn_015_ua = $&a3"
echo "idn_vddm015_ua = $&a4"
echo "mismatch_015_pct = $&mm_lo"
echo "mismatch_mid_pct = $&mm_mid"
echo "mismatch_vddm015_pct = $&mm_hi"
echo "mismatch_worst_pct = $&worst"
echo "ioff_mid_na = $&a5"
echo "dmy_out_015_mv = $&dmo_lo"
echo "dmy_out_mid_mv = $&dmo_mid"
echo "dmy_out_vddm015_mv = $&dmo_hi"
echo "dmy_out_min_mv = $&dmo_min"
echo "dmy_out_max_mv = $&dmo_max"
echo "vlock_v = $&vlk"
echo "iup_lock_ua = $&a6"
echo "idn_lock_ua = $&a7"
echo "iup_move_015_pct = $&dup_lo"
echo "iup_move_vddm015_pct = $&dup_hi"
echo "idn_move_015_pct = $&ddn_lo"
echo "idn_move_vddm015_pct = $&ddn_hi"
echo "iup_move_min_pct = $&dup_min"
echo "iup_move_max_pct = $&dup_max"
echo "idn_move_min_pct = $&ddn_min"
echo "idn_move_max_pct = $&ddn_max"
wrdata cp_dc v(o) iup idn mm dmo
.endc
.end
