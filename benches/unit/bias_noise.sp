* bias_cgm unit bench: vbn's noise at the port, its DC levels and their supply sensitivity
* One bias_cgm, en high (from vdd through 1 kOhm, as the noise estimate drives it), its outputs loaded by
* the real devices that use them in the PLL, on a supply of their own (vddu) so that only the bias's
* supply moves: the four ring_stage tails and cascodes of spice/vco.spice and the two out_buffers' tails
* (inputs held 0.2 V apart at the ring's common mode, so that each tail conducts as in the ring), and the
* charge pump's three vbn and two vbp gates (switches off, out held at vdd - 0.35 V);
* vmid into an ideal 62 pF to vdd (the loop filter's C1).
* Figures (DC operating point, then .noise with the Sparse solver, then .ac of vdd):
*   vbn_v, vc_v, vbn_drop_uv   the port, the core's unfiltered output (xbias.vc) and the drop across the
*                              filter's resistor (the users' gate current through it)
*   vbp_v, vmid_v, ibias_ua    the other outputs and the bias's own supply current
*   dvbn_up1_mv, dvbn_dn1_mv   vbn's move for vdd + 1 % and - 1 % (DC); likewise dvbp_*, dvmid_*
*   noise_<f>_nv               vbn's noise at the port, nV/sqrt(Hz), at 1 kHz, 100 kHz, 1, 8, 30, 100 MHz
*   noise_vc_8m_nv             the core's own output (before the filter) at 8 MHz
*   noise_slope_8m_30m_db_dec  the port's slope from 8 to 30 MHz (-20 for a first-order fall)
*   psr_1m_db, psr_100m_db     vbn's AC response to vdd at 1 and 100 MHz, dB
.include corner.spice
.include $ROOT/build/netlists/bias_cgm.spice
.include $ROOT/build/netlists/ring_stage.spice
.include $ROOT/build/netlists/out_buffer.spice
.include $ROOT/build/netlists/charge_pump.spice
.options sparse

vsup vdd 0 {vdd} ac 1
ren vdd en {1k*rscale}
cwen en 0 {cwire}
xbias en vbn vbp vmid vcm vdd 0 bias_cgm
* the users, on their own supply
vu vddu 0 {vdd}
vcp cp 0 {vdd-0.1}
vcn cn 0 {vdd-0.3}
XS1 cp cn r1p r1n vbn vddu 0 ring_stage
XS2 cp cn r2p r2n vbn vddu 0 ring_stage
XS3 cp cn r3p r3n vbn vddu 0 ring_stage
XS4 cp cn r4p r4n vbn vddu 0 ring_stage
xb1 cp cn o1 vbn vddu 0 out_buffer
xb2 cp cn o2 vbn vddu 0 out_buffer
xcp 0 vddu 0 vddu vbn vbp icp vddu 0 charge_pump
vo icp 0 {vdd-0.35}
cmid vmid vdd {62p*cscale}
cw1 vbn 0 {cwire}
cw2 vbp 0 {cwire}
cw3 vmid 0 {cwire}

.control
* ---- DC: levels, and their move with vdd +- 1 % ----
op
let v0 = v(vdd)
let vbn0 = v(vbn)
let vbp0 = v(vbp)
let vmid0 = v(vmid)
let vc0 = v(xbias.vc)
let drop = (vc0 - vbn0)*1e6
let ib = -i(vsup)*1e6
echo "vbn_v = $&vbn0"
echo "vc_v = $&vc0"
echo "vbn_drop_uv = $&drop"
echo "vbp_v = $&vbp0"
echo "vmid_v = $&vmid0"
echo "ibias_ua = $&ib"
* the references as variables: each analysis makes a new plot, where the vectors above are not seen
set v0s = $&v0
set vbn0s = $&vbn0
set vbp0s = $&vbp0
set vmid0s = $&vmid0
let vup = 1.01*$v0s
alter vsup dc = $&vup
op
let dn1 = (v(vbn) - $vbn0s)*1e3
let dp1 = (v(vbp) - $vbp0s)*1e3
let dm1 = (v(vmid) - $vmid0s)*1e3
echo "dvbn_up1_mv = $&dn1"
echo "dvbp_up1_mv = $&dp1"
echo "dvmid_up1_mv = $&dm1"
let vdn = 0.99*$v0s
alter vsup dc = $&vdn
op
let dn2 = (v(vbn) - $vbn0s)*1e3
let dp2 = (v(vbp) - $vbp0s)*1e3
let dm2 = (v(vmid) - $vmid0s)*1e3
echo "dvbn_dn1_mv = $&dn2"
echo "dvbp_dn1_mv = $&dp2"
echo "dvmid_dn1_mv = $&dm2"
alter vsup dc = $v0s
* ---- noise at the port, then at the core's output ----
* the value at a frequency ft is read by log-log interpolation between the two points around it
noise v(vbn) vsup dec 20 1e3 1e9
setplot previous
let sp = onoise_spectrum
let fr = real(frequency)
compose fts values 1e3 1e5 1e6 8e6 30e6 100e6
compose res values 0 0 0 0 0 0
let j = 0
while j < length(fts)
  let ft = fts[j]
  let k = 0
  while fr[k+1] < ft
    let k = k + 1
  end
  let a = (log10(ft) - log10(fr[k]))/(log10(fr[k+1]) - log10(fr[k]))
  let res[j] = 10^(log10(sp[k]) + a*(log10(sp[k+1]) - log10(sp[k])))*1e9
  let j = j + 1
end
let n1k = res[0]
let n100k = res[1]
let n1m = res[2]
let n8m = res[3]
let n30m = res[4]
let n100m = res[5]
let slope = 20*log10(n30m/n8m)/log10(30/8)
echo "noise_1k_nv = $&n1k"
echo "noise_100k_nv = $&n100k"
echo "noise_1m_nv = $&n1m"
echo "noise_8m_nv = $&n8m"
echo "noise_30m_nv = $&n30m"
echo "noise_100m_nv = $&n100m"
echo "noise_slope_8m_30m_db_dec = $&slope"
noise v(xbias.vc) vsup dec 20 1e3 1e9
setplot previous
let sc = onoise_spectrum
let fr = real(frequency)
let ft = 8e6
let k = 0
while fr[k+1] < ft
  let k = k + 1
end
let a = (log10(ft) - log10(fr[k]))/(log10(fr[k+1]) - log10(fr[k]))
let nc8m = 10^(log10(sc[k]) + a*(log10(sc[k+1]) - log10(sc[k])))*1e9
echo "noise_vc_8m_nv = $&nc8m"
* ---- vdd to vbn, AC ----
ac lin 1 1e6 1e6
let p1 = db(v(vbn))
echo "psr_1m_db = $&p1"
ac lin 1 100e6 100e6
let p2 = db(v(vbn))
echo "psr_100m_db = $&p2"
.endc
.end
