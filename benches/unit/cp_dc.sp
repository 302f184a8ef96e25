* charge_pump DC bench: up and dn currents against the output voltage, their mismatch, the pump's
* supply current, at each ratio M = 5..9 (m3..m0 = M in binary, as the divider's ratio pins carry it)
* vbn and vbp come from a bias_cgm at the same corner (en high). Copy XU has up held high (source
* current into out), copy XD has dn held high (sink current from out), copy XO has both off (leakage;
* it sits on a supply of its own, Vddo, whose current is the pump's supply current, bias excluded).
* The three outputs sit on one swept source Vo through 0 V ammeters; the currents are read from those.
* The ratio pins of all three copies come from the ideal sources Vm0..Vm3, set for each M in turn
* (M = 8 first: the other ratios are given against it).
* Figures, each with the suffix _mM for ratio M:
*   icp_mid_ua       Icp at mid rail, the mean of up and dn
*   icp_m_ratio      Icp(M) x M / (Icp(8) x 8) at mid rail: 1 where the pump follows 1/M exactly
*   iup_015_ua, iup_vddm015_ua, idn_015_ua, idn_vddm015_ua   up and dn currents at 0.15 V and vdd - 0.15 V
*   up_headroom_pct  the up current at vdd - 0.15 V against mid rail (the source's headroom)
*   dn_headroom_pct  the dn current at 0.15 V against mid rail
*   mismatch_015_pct, mismatch_mid_pct, mismatch_vddm015_pct   (Iup - Idn) / ((Iup + Idn)/2), in %
*   mismatch_worst_pct   its largest magnitude over 0.15 V .. vdd - 0.15 V
*   isup_mid_ua      supply current of XO (both switches off) with its output at mid rail
*   ioff_mid_na      output leakage of XO at mid rail
* rshunt=1e10 (0.07 nA at most a node): at ff_cold the sweep at M = 5 stopped at vo = 0.44 V, the
* bias_cgm's node na not converging from the previous point, with the default options and with
* itl2=200 (docs/failures/cp_dc_ff_cold_sweep.md). The shunts add about 0.1 nA to ioff at mid rail
* (0.11 nA with them, 0.004 nA without at tt, M = 8; the currents and mismatches agree to 0.01 %).
.include corner.spice
.include $ROOT/build/netlists/bias_cgm.spice
.include $ROOT/build/netlists/charge_pump.spice
.options method=trap reltol=1e-5 rshunt=1e10
Vdd vdd 0 {vdd}
Vddo vddo 0 {vdd}
XB vdd vbn vbp vmid vdd 0 bias_cgm
Vhi hi 0 {vdd}
Vlo lo 0 0
* ratio pins, M = 8 to start (m3 m2 m1 m0 = 1000)
Vm0 m0 0 0
Vm1 m1 0 0
Vm2 m2 0 0
Vm3 m3 0 {vdd}
* up held: up=1 upb=0 dn=0 dnb=1
XU hi lo lo hi vbn vbp ou m0 m1 m2 m3 vdd 0 charge_pump
* dn held: up=0 upb=1 dn=1 dnb=0
XD lo hi hi lo vbn vbp od m0 m1 m2 m3 vdd 0 charge_pump
* both off: up=0 upb=1 dn=0 dnb=1
XO lo hi lo hi vbn vbp oo m0 m1 m2 m3 vddo 0 charge_pump
Vo o 0 0.35
Vau o ou 0
Vad od o 0
Vao o oo 0
.control
op
let vddv = v(vdd)
echo "vbn_v = $&v(vbn)"
set vddt = "$&vddv"
set icp8 = 0
foreach mm 8 5 6 7 9
  * the bits of M at the rails
  let mr = $mm
  let v0 = (mr - 2*floor(mr/2)) * $vddt
  let v1 = (floor(mr/2) - 2*floor(mr/4)) * $vddt
  let v2 = (floor(mr/4) - 2*floor(mr/8)) * $vddt
  let v3 = floor(mr/8) * $vddt
  alter vm0 dc = $&v0
  alter vm1 dc = $&v1
  alter vm2 dc = $&v2
  alter vm3 dc = $&v3
  let swhi = $vddt - 0.05
  dc vo 0.05 $&swhi 0.005
  * vectors made before the sweep belong to the plot before it: everything below is made afresh
  let vlo = 0.15
  let vmid_ = $vddt/2
  let vhi = $vddt - 0.15
  let iup = -i(vau)
  let idn = -i(vad)
  let ioff = i(vao)
  let isup = -i(vddo)
  let mm_ = 100*(iup - idn)/((iup + idn)/2)
  meas dc iul find iup at=$&vlo > /dev/null
  meas dc ium find iup at=$&vmid_ > /dev/null
  meas dc iuh find iup at=$&vhi > /dev/null
  meas dc idl find idn at=$&vlo > /dev/null
  meas dc idm find idn at=$&vmid_ > /dev/null
  meas dc idh find idn at=$&vhi > /dev/null
  meas dc mml find mm_ at=$&vlo > /dev/null
  meas dc mmm find mm_ at=$&vmid_ > /dev/null
  meas dc mmh find mm_ at=$&vhi > /dev/null
  meas dc iom find ioff at=$&vmid_ > /dev/null
  meas dc ism find isup at=$&vmid_ > /dev/null
  let inrange = (v(o) ge 0.1499) and (v(o) le vhi + 1e-4)
  let amm = abs(mm_)*inrange
  let worst = vecmax(amm)
  let icpmid = (ium + idm)/2*1e6
  if $mm = 8
    set icp8 = "$&icpmid"
  end
  let ratio = icpmid*$mm/(8*$icp8)
  let hu = 100*iuh/ium
  let hd = 100*idl/idm
  let a1 = iul*1e6
  let a2 = iuh*1e6
  let a3 = idl*1e6
  let a4 = idh*1e6
  let a5 = iom*1e9
  let a6 = ism*1e6
  echo "icp_mid_ua_m$mm = $&icpmid"
  echo "icp_m_ratio_m$mm = $&ratio"
  echo "iup_015_ua_m$mm = $&a1"
  echo "iup_vddm015_ua_m$mm = $&a2"
  echo "idn_015_ua_m$mm = $&a3"
  echo "idn_vddm015_ua_m$mm = $&a4"
  echo "up_headroom_pct_m$mm = $&hu"
  echo "dn_headroom_pct_m$mm = $&hd"
  echo "mismatch_015_pct_m$mm = $&mml"
  echo "mismatch_mid_pct_m$mm = $&mmm"
  echo "mismatch_vddm015_pct_m$mm = $&mmh"
  echo "mismatch_worst_pct_m$mm = $&worst"
  echo "isup_mid_ua_m$mm = $&a6"
  echo "ioff_mid_na_m$mm = $&a5"
  wrdata cp_dc_m$mm v(o) iup idn mm_
end
.endc
.end
