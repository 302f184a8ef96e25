* capbank_off unit bench: the off bits of the cap bank in the running oscillator
* Run: make build/netlists/ring_stage.spice build/netlists/cap_bank.spice build/netlists/varactor.spice
*      build/netlists/bias_cgm.spice
*      make unit DECK=benches/unit/capbank_off.sp CORNER=ss_hot   (also tt, ff_cold)
* The vco (spice/vco.spice) on bias_cgm (en high through 1 kOhm), vctrl held at VC (0.345 V, the
* ss_hot fixture's control of docs/failures/loop-ss-hot-drift.md) by a source from vdd as the loop
* filter holds it, band pins from the rails through 1 kOhm, the ring kicked by .ic and run 40 ns from
* the operating point, as the oscillator fixture of benches/lib/fixture.tcl runs it (there 15 ns and
* with the out_buffers and divider; here longer, to see a drift, and read at the ring's outputs).
* Bands 15 (every bit off), 13 (bits 3, 2, 0 off) and 8 (bit 3 off). About 11 minutes at ss_hot.
* Figures of its runs: docs/failures/capbank-off-bias.md.
* Prints, for each band N:
*   f_a_bN, f_b_bN, f_c_bN, f_d_bN  frequency over 8 periods from 3, 12, 22 and 31 ns (GHz), the
*                                   rising crossings of outp = outn; drift_bN = f_d/f_a - 1 (%)
*   On stage 1's bank (xvco.xb1, on r1p r1n), bit 3 (off in all three bands), over 30..40 ns:
*   xp_min_bN, xp_max_bN, xp_avg_bN  the off node xp3 (mV from vss); xn likewise
*   swing_frac_bN                    xp3's peak to peak over r1p's
*   vgs_max_bN                       the largest gate drive of bit 3's off devices at xp3: g3 - min(xp3)
*                                    (mV; positive: the node below the gate, the device turning on)
*   ioff_pd_bN, ioff_sw_bN           the largest |drain current| of the pull-down N31 and of the
*                                    series switch N30 (uA)
*   ires_avg_bN                      the mean current in Rbp3, xp3's bias resistor (uA, into the
*                                    resistor from xp3): in the steady state the caps carry no mean
*                                    current, so this is the mean current the off devices put into xp3
.include corner.spice
.include $ROOT/build/netlists/ring_stage.spice
.include $ROOT/build/netlists/cap_bank.spice
.include $ROOT/build/netlists/varactor.spice
.include $ROOT/build/netlists/bias_cgm.spice
.include $ROOT/spice/vco.spice
.options method=trap rshunt=1e9
.param code=15 vc=0.345 rpin=1k
vsup vdd 0 {vdd}
vtie vdd_b 0 {vdd}
vctl vdd vctrl {vdd-vc}
ren vdd_b en {rpin*rscale}
xbias en vbn vbp vmid vcm vdd 0 bias_cgm
vb0 b0s 0 {vdd*(floor(code/1)-2*floor(code/2))}
vb1 b1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 b3s 0 {vdd*(floor(code/8)-2*floor(code/16))}
rb0 b0s b0 {rpin*rscale}
rb1 b1s b1 {rpin*rscale}
rb2 b2s b2 {rpin*rscale}
rb3 b3s b3 {rpin*rscale}
xvco vctrl b0 b1 b2 b3 vbn vcm outp outn vdd 0 vco
cw1 outp 0 {cwire}
cw2 outn 0 {cwire}
cw3 vbn 0 {cwire}
cwvcm vcm 0 {cwire}
cw4 vbp 0 {cwire}
cw5 vmid 0 {cwire}
cw6 vctrl 0 {cwire}
.ic v(outp)={vdd} v(outn)={vdd-0.3}
.control
set wr_singlescale
foreach c 15 13 8
  alterparam code = $c
  reset
  save outp outn xvco.r1p xvco.xb1.xp3 xvco.xb1.xn3 xvco.xb1.g3 @n.xvco.xb1.n31[ids] @n.xvco.xb1.n30[ids] @r.xvco.xb1.rbp3[i]
  tran 1p 40n 0 2p
  meas tran ta1 when v(outp)=v(outn) rise=1 from=3n
  meas tran tb1 when v(outp)=v(outn) rise=9 from=3n
  meas tran ta2 when v(outp)=v(outn) rise=1 from=12n
  meas tran tb2 when v(outp)=v(outn) rise=9 from=12n
  meas tran ta3 when v(outp)=v(outn) rise=1 from=22n
  meas tran tb3 when v(outp)=v(outn) rise=9 from=22n
  meas tran ta4 when v(outp)=v(outn) rise=1 from=31n
  meas tran tb4 when v(outp)=v(outn) rise=9 from=31n
  meas tran xpmx max v(xvco.xb1.xp3) from=30n to=40n
  meas tran xpmn min v(xvco.xb1.xp3) from=30n to=40n
  meas tran xpav avg v(xvco.xb1.xp3) from=30n to=40n
  meas tran xnmx max v(xvco.xb1.xn3) from=30n to=40n
  meas tran xnmn min v(xvco.xb1.xn3) from=30n to=40n
  meas tran xnav avg v(xvco.xb1.xn3) from=30n to=40n
  meas tran rmx max v(xvco.r1p) from=30n to=40n
  meas tran rmn min v(xvco.r1p) from=30n to=40n
  meas tran gav avg v(xvco.xb1.g3) from=30n to=40n
  let ipd = abs(@n.xvco.xb1.n31[ids])
  let isw = abs(@n.xvco.xb1.n30[ids])
  meas tran ipdmx max ipd from=30n to=40n
  meas tran iswmx max isw from=30n to=40n
  meas tran irav avg @r.xvco.xb1.rbp3[i] from=30n to=40n
  let fa = 8/(tb1-ta1)/1e9
  let fb = 8/(tb2-ta2)/1e9
  let fc = 8/(tb3-ta3)/1e9
  let fd = 8/(tb4-ta4)/1e9
  let dr = 100*(fd/fa-1)
  let xmx = 1e3*xpmx
  let xmn = 1e3*xpmn
  let xav = 1e3*xpav
  let ymx = 1e3*xnmx
  let ymn = 1e3*xnmn
  let yav = 1e3*xnav
  let sf = (xpmx-xpmn)/(rmx-rmn)
  let gsm = 1e3*(gav-xpmn)
  let ip = 1e6*ipdmx
  let is = 1e6*iswmx
  let ir = 1e6*irav
  echo "f_a_b$c = $&fa"
  echo "f_b_b$c = $&fb"
  echo "f_c_b$c = $&fc"
  echo "f_d_b$c = $&fd"
  echo "drift_b$c = $&dr"
  echo "xp_min_b$c = $&xmn"
  echo "xp_max_b$c = $&xmx"
  echo "xp_avg_b$c = $&xav"
  echo "xn_min_b$c = $&ymn"
  echo "xn_max_b$c = $&ymx"
  echo "xn_avg_b$c = $&yav"
  echo "swing_frac_b$c = $&sf"
  echo "vgs_max_b$c = $&gsm"
  echo "ioff_pd_b$c = $&ip"
  echo "ioff_sw_b$c = $&is"
  echo "ires_avg_b$c = $&ir"
end
.endc
.end
