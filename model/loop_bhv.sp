* Avrin behavioural loop at N = 16 (M = 8), 250 MHz reference: preset vctrl, then a 300 ps phase step
*
* Every block is its behavioural model (model/bhv_*.sp), with the ports of the transistor blocks.
* The loop starts with hold high (vctrl preset to vmid, the oscillator's band 12 set to fpre there,
* near 4 GHz), hold falls at thold, and at tstep the reference is delayed by tphase. The run goes on
* for tstop; the deck measures, on each reference cycle, the phase error e = t(fb rising) - t(ref
* rising) at the PFD inputs (crossings of half the supply), writes the edges to edges.txt, and prints
*   settle_ns       time from the stepped reference edge to the first edge from which e stays within
*                   10 ps peak to peak to the end of the run (at least 32 cycles must follow it)
*   static_phase_ps mean e over the last 32 reference cycles (the settled phase error)
*   wander_ps       e peak to peak over the last 32 reference cycles
*   fout_ppm        mean oscillator frequency over the last 32 cycles against 16 x 250 MHz
* Max step 0.8 ps: at 1 ps this deck stalled (see docs/failures/model-xspice-stall.md).
* Run: make model-osdi (build/model/bhv_vco.osdi), then make unit DECK=model/loop_bhv.sp CORNER=tt
.include corner.spice

.param tref=4n         $ reference period, 250 MHz
.param tref0=0.219n    $ first reference edge (start of its 20 ps ramp), where the first fb edge falls in lock
.param tphase=300p     $ the phase step: reference delayed by this much from tstep on
.param tstep={tref0 + 25*tref + 3n}   $ between two reference pulses, while both copies are low
.param thold=1n        $ hold released here
.param tstop={tstep + 560n}
.param fpre=4.0004e9   $ band 12 at the preset vctrl: 100 ppm above 16 x 250 MHz (near lock)

.include $ROOT/model/bhv_pfd.sp
.include $ROOT/model/bhv_charge_pump.sp
.include $ROOT/model/bhv_loop_filter.sp
.include $ROOT/model/bhv_vco.sp
.include $ROOT/model/bhv_out_buffer.sp
.include $ROOT/model/bhv_divider.sp
.include $ROOT/model/bhv_bias_cgm.sp

* supplies and controls
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vhold hold 0 pwl(0 {vdd} {thold} {vdd} {thold+20p} 0)
* band 12 (b3 b2 b1 b0 = 1100), M = 8 (m3 m2 m1 m0 = 1000)
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 {vdd}
Vb3 b3 0 {vdd}
Vm0 m0 0 0
Vm1 m1 0 0
Vm2 m2 0 0
Vm3 m3 0 {vdd}
* reference: refa until tstep, then refb, tphase later; 20 ps edges
Varef refa 0 pulse(0 {vdd} {tref0} 20p 20p {tref/2-20p} {tref})
Vbref refb 0 pulse(0 {vdd} {tref0+tphase} 20p 20p {tref/2-20p} {tref})
Bref ref 0 V = V(refa) * (1 - u(time - tstep)) + V(refb) * u(time - tstep)

* the loop
* This deck is the loop design's proposal (icp 70 uA, its filter, kvco 3 GHz/V in band 12 with the
* first-cut symmetric tuning curve, the divider starting at count 0, whose first fb edge tref0 meets),
* written out here so that it keeps the figures in model/README.md;
* the blocks' defaults are now the transistor blocks' figures (used by the loop bench's swap runs).
Xbias en vbn vbp vmid vcm vdd vss bhv_bias_cgm vbn_level=0.3 vbp_level=0.3 vmid_drop=0.35
Xpfd ref fb 0 up upb dn dnb wide vdd vss bhv_pfd
Xcp up upb dn dnb vbn vbp cpout vdd vss bhv_charge_pump icp=70u
Xlf cpout vctrl hold vmid vdd vss bhv_loop_filter r1=2.8k c1=90p c2=1.8p r3=3.3k c3=0.3p r4=1e15
Xvco vctrl b0 b1 b2 b3 vbn vcm outp outn vdd vss bhv_vco f0_12={fpre} kv_12=3.0019e9 xc=0 xlim=0.25
+ kpush=0 vcm_drop=0.15 vswing=0.275 phi0=0.25
Xbuf outp outn clkdiv vbn vdd vss bhv_out_buffer
Xdiv clkdiv m0 m1 m2 m3 fb vdd vss bhv_divider c3_start=0

.options method=trap
.save v(ref) v(fb) v(vctrl) v(outp) v(vdd)
.tran 1p {tstop} 0 0.8p

.control
pre_osdi $ROOT/build/model/bhv_vco.osdi
run
let half = v(vdd)[0] / 2
let t_ref0 = 0.219e-9
let t_per = 4e-9
let t_step = t_ref0 + 25 * t_per + 3e-9
let t_end = t_step + 560e-9
* cycles that fit in the run, the last one's edge well inside it
let ncyc = floor((t_end - t_ref0 - 0.5e-9) / t_per)
let tr = vector(ncyc)
let tf = vector(ncyc)
let e = vector(ncyc)
let k = 0
let ks = -1
let bad = 0
echo "# cycle t_ref_s t_fb_s e_s" > edges.txt
while k < ncyc
  let kk = k + 1
  meas tran xr when v(ref)=$&half rise=$&kk > /dev/null
  meas tran xf when v(fb)=$&half rise=$&kk > /dev/null
  let tr[k] = xr
  let tf[k] = xf
  let e[k] = xf - xr
  if abs(xf - xr) > 1e-9
    let bad = bad + 1
  end
  if ks < 0
    if xr > t_step
      let ks = k
    end
  end
  let ek = xf - xr
  echo "$&k $&xr $&xf $&ek" >> edges.txt
  let k = k + 1
end
if bad > 0
  echo "ERROR: $&bad cycles with a phase error over 1 ns (a missing or slipped edge)"
  quit 1
end
* settle: the first cycle from which e stays within 10 ps peak to peak to the end
let emax = e[ncyc - 1]
let emin = e[ncyc - 1]
let kset = ncyc - 1
let k = ncyc - 1
while k >= ks
  let ek = e[k]
  if ek > emax
    let emax = ek
  end
  if ek < emin
    let emin = ek
  end
  if emax - emin <= 10e-12
    let kset = k
  end
  if emax - emin > 10e-12
    let k = ks
  end
  let k = k - 1
end
let settle_ns = (tr[kset] - tr[ks]) * 1e9
let after = ncyc - kset
let sum = 0
let wmax = e[ncyc - 1]
let wmin = e[ncyc - 1]
let k = ncyc - 32
while k < ncyc
  let ek = e[k]
  let sum = sum + ek
  if ek > wmax
    let wmax = ek
  end
  if ek < wmin
    let wmin = ek
  end
  let k = k + 1
end
let static_phase_ps = sum / 32 * 1e12
let wander_ps = (wmax - wmin) * 1e12
let step_ps = e[ks] * 1e12
let k32 = ncyc - 33
let tsp = tf[ncyc - 1] - tf[k32]
let fout_ppm = ((16 * 32 / tsp) / 4e9 - 1) * 1e6
echo "step_ps = $&step_ps"
echo "settle_ns = $&settle_ns"
echo "cycles_after_settle = $&after"
echo "static_phase_ps = $&static_phase_ps"
echo "wander_ps = $&wander_ps"
echo "fout_ppm = $&fout_ppm"
if after < 32
  echo "ERROR: the run ends $&after cycles after settling; 32 are needed: lengthen tstop"
  quit 1
end
.endc
.end
