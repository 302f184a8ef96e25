* charge_pump DC bench: up and dn currents against the output voltage, and their mismatch
* vbn and vbp come from a bias_cgm at the same corner (en high). Copy XU has up held high (source
* current into out), copy XD has dn held high (sink current from out), copy XO has both off (leakage).
* The three outputs sit on one swept source Vo through 0 V ammeters; the currents are read from those.
* Mismatch = (Iup - Idn) / ((Iup + Idn)/2), in %, at 0.15 V, mid rail and vdd - 0.15 V, and its
* largest magnitude over 0.15 V .. vdd - 0.15 V.
.include corner.spice
.include $ROOT/build/netlists/bias_cgm.spice
.include $ROOT/build/netlists/charge_pump.spice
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
.control
op
let vddv = v(vdd)
let swhi = vddv - 0.05
dc vo 0.05 $&swhi 0.005
let vddv = v(vdd)[0]
let vlo = 0.15
let vmid_ = vddv/2
let vhi = vddv - 0.15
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
let inrange = (v(o) ge 0.1499) and (v(o) le vhi + 1e-4)
let amm = abs(mm)*inrange
let worst = vecmax(amm)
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
wrdata cp_dc v(o) iup idn mm
.endc
.end
