* pfd unit bench: ref and fb at 250 MHz with fb delayed by off = 0, +-10, +-100, +-200, +-300 ps
* (off > 0: fb lags, up is the longer pulse). Both inputs are 0-to-vdd pulses with 20 ps edges
* through 500 ohm (a CMOS gate's output resistance, about). Loads: 2 fF on up, upb, dn, dnb (the
* charge pump's steering gates and wire), 1 fF on wide.
* Measured at the second reference edge (5 ns; the first, at 1 ns, clears the power-up state):
* up and dn widths at vdd/2, their peaks, the
* up-dn width difference (must follow off: no dead zone), the skews up-rise to upb-fall and
* up-fall to upb-rise (same for dn), and wide: its level (0..1 of vdd) 10 ps before and 200 ps
* after that edge and at 6.3 ns, and when it first rose after 4.5 ns, relative to the edge
* (1350 ps: it did not rise; a forced step at 6.35 ns stands for none).
* clr (hold in the pll) is driven through 1 kOhm (a logic output) with 20 ps edges; in the sweep it
* falls at 0.5 ns, before the first edge, so the PFD starts clear, as in the pll.
* Then the clear itself, at off = 300 ps (fb lags: up the long pulse), clr falling at tclr:
*   tclr = 7 ns (held high past the run's end): clr_up_max, clr_dn_max, the largest up and dn from
*            0.2 ns to the end (0..1 of vdd): clr holds both low through two edges of each input;
*   tclr = 2 ns (ref and fb high when it falls) and 3.1 ns (ref low, fb high): rel_up_max,
*            rel_dn_max, the largest up and dn from 0.1 ns after the fall to 4.9 ns (no false edge
*            from the release), then up_ps and dn_ps at the 5 ns edge (the pulses as in the sweep).
.include corner.spice
.include $ROOT/build/netlists/pfd.spice
.options method=trap
.param off=0 tedge=20p rs=500 tref=4n tclr=0.5n
Vdd vdd 0 {vdd}
Vr rs 0 pulse(0 {vdd} 1n {tedge} {tedge} {tref/2-tedge} {tref})
Vf fs 0 pulse(0 {vdd} {1n+off} {tedge} {tedge} {tref/2-tedge} {tref})
Rr rs ref {rs*rscale}
Rf fs fb {rs*rscale}
Vc cs 0 pwl(0 {vdd} {tclr} {vdd} {tclr+tedge} 0)
Rc cs clr {1k*rscale}
X1 ref fb clr up upb dn dnb wide vdd 0 pfd
Cup up 0 {2f*cscale}
Cupb upb 0 {2f*cscale}
Cdn dn 0 {2f*cscale}
Cdnb dnb 0 {2f*cscale}
Cw wide 0 {1f*cscale}
.control
foreach o 0 10e-12 -10e-12 100e-12 -100e-12 200e-12 -200e-12 300e-12 -300e-12
  alterparam off = $o
  reset
  tran 1p 6.4n 0 1p
  let vh = v(vdd)[0]/2
  meas tran ur when v(up)=$&vh rise=2
  meas tran uf when v(up)=$&vh fall=2
  meas tran ubf when v(upb)=$&vh fall=2
  meas tran ubr when v(upb)=$&vh rise=2
  meas tran dr when v(dn)=$&vh rise=2
  meas tran df when v(dn)=$&vh fall=2
  meas tran dbf when v(dnb)=$&vh fall=2
  meas tran dbr when v(dnb)=$&vh rise=2
  meas tran upk max v(up) from=4.5n to=5.9n
  meas tran dpk max v(dn) from=4.5n to=5.9n
  meas tran ubmin min v(upb) from=4.5n to=5.9n
  meas tran dbmin min v(dnb) from=4.5n to=5.9n
  meas tran wpre find v(wide) at=4.99n
  meas tran wpost find v(wide) at=5.2n
  meas tran wend find v(wide) at=6.3n
  let off_ps = $o*1e12
  let up_ps = (uf-ur)*1e12
  let dn_ps = (df-dr)*1e12
  let updn_diff_ps = up_ps-dn_ps
  let skew_up_r_ps = (ubf-ur)*1e12
  let skew_up_f_ps = (ubr-uf)*1e12
  let skew_dn_r_ps = (dbf-dr)*1e12
  let skew_dn_f_ps = (dbr-df)*1e12
  let up_peak = upk/v(vdd)[0]
  let dn_peak = dpk/v(vdd)[0]
  let upb_min = ubmin/v(vdd)[0]
  let dnb_min = dbmin/v(vdd)[0]
  let wide_before = wpre/v(vdd)[0]
  let wide_after = wpost/v(vdd)[0]
  let wide_end = wend/v(vdd)[0]
  print off_ps up_ps dn_ps updn_diff_ps skew_up_r_ps skew_up_f_ps skew_dn_r_ps skew_dn_f_ps up_peak dn_peak upb_min dnb_min wide_before wide_after wide_end
  let wsig = v(wide) + (time gt 6.35e-9)*v(vdd)
  meas tran wr when wsig=$&vh rise=1 from=4.5e-9
  let wide_rise_ps = (wr-5e-9)*1e12
  print wide_rise_ps
end
alterparam off = 300e-12
alterparam tclr = 7e-9
reset
tran 1p 6.4n 0 1p
meas tran cuk max v(up) from=0.2n to=6.4n
meas tran cdk max v(dn) from=0.2n to=6.4n
let clr_up_max = cuk/v(vdd)[0]
let clr_dn_max = cdk/v(vdd)[0]
print clr_up_max clr_dn_max
foreach tc 2e-9 3.1e-9
  alterparam tclr = $tc
  reset
  tran 1p 6.4n 0 1p
  let vh = v(vdd)[0]/2
  let tfrom = $tc + 0.1e-9
  meas tran ruk max v(up) from=$&tfrom to=4.9n
  meas tran rdk max v(dn) from=$&tfrom to=4.9n
  meas tran ur when v(up)=$&vh rise=1 from=4.9n
  meas tran uf when v(up)=$&vh fall=1 from=4.9n
  meas tran dr when v(dn)=$&vh rise=1 from=4.9n
  meas tran df when v(dn)=$&vh fall=1 from=4.9n
  let tclr_ns = $tc*1e9
  let rel_up_max = ruk/v(vdd)[0]
  let rel_dn_max = rdk/v(vdd)[0]
  let up_ps = (uf-ur)*1e12
  let dn_ps = (df-dr)*1e12
  print tclr_ns rel_up_max rel_dn_max up_ps dn_ps
end
.endc
.end
