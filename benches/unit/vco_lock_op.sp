* vco_lock_op unit bench: the oscillator's lock point at N = 16 (4 GHz) by the logic's band rule, and the
* varactor slices' gate voltages there and at the two ends of the range (transistors)
* Run: make netlists; make unit DECK=benches/unit/vco_lock_op.sp CORNER=ff_cold   (also tt, ss_hot)
* Circuit: bias_cgm (en high), the vco (four ring_stage, cap_bank, varactor), both out_buffers on the
* ring's outputs as in spice/pll.spice, the divider's one loaded by div2_tspc (its q on 1 fF for the
* counter's clock input), clk_out's on 20 fF. vctrl is an ideal source: at the bias's vmid for the band
* search, then at the value the search below finds.
* Operating point: source stepping (noopiter, gminsteps=0) with a 1 GOhm shunt on every node, which
* stays in the runs: about 0.7 nA a node, 17 uV across bias_cgm's 50 kOhm RF, 2e-5 of a varactor gate's
* bias resistor's current (ngspice's own start failed at ff_cold in band 6 without them).
* Frequency: the ring's outputs' differential crossing, 8 cycles from the 3rd rising one after 7 ns (the
* bias settles after the ring's start, as in the oscillator fixture, benches/lib/fixture.tcl), trap, 5 ps
* largest step (the fixture's TMAX_DEFAULT).
* The band: the logic's rule (rtl/avrin_params.svh; benches/lib/fixture.tcl, band_choice, has it in
* words), its numbers read from that file when the deck starts (benches/unit/band_rule.tcl, through
* ngspice's shell and source; a missing file or number stops the deck), never copied here. The count at
* vmid is C = floor(W f / 4 GHz), W = SEARCH_WINDOW; successive approximation over the four bits keeps a
* trial code that is slow (C < W), giving k_s; code 0 is counted when no trial was slow. The candidates
* k_lo = k_s and k_hi = k_s + 1 (k_hi = 0 alone where code 0 is fast, k_lo = 15 alone where every code
* is slow), with e_hi = C_hi - W and e_lo = W - C_lo: k_hi iff
* (e_lo - e_hi - 1) x 100 >= (BAND_REACH_UP_PCT - BAND_REACH_DOWN_PCT) x W. The choice must hold the
* target, e_hi x 100 < BAND_DOWN_PCT x W (k_hi) or e_lo x 100 < BAND_UP_PCT x W (k_lo), else the deck
* stops ("calibration failed"). The counts are the deck's own runs (its load, above), not the loop
* fixture's held runs, so a count at a step's boundary may differ by one from the loop bench's.
* The lock control: secant steps on f(vctrl) = 4 GHz from vmid, four runs.
* Prints: vmid_v, f_vmid_bK (GHz, each band tried at vmid), k_lo, c_lo, k_hi, c_hi (-1 where none), band, vlock_v, f_lock_ghz (the last run's f),
* then at the lock point (lock_*), stage 4's varactor: the peak gate voltage against the body (vss) of
* the vdd-biased slices N1..N4 (gpK, outp's side) and N7, N10 (outn's side), N1's least, the cm-biased
* slices N5, N6 (bias from bias_cgm's vcm, the outputs' common mode's replica), outp's peak and least, vcm's
* mean, stage 4's pair source t and tail drain m (means); then band 0 at vctrl 0.15 V (b0_*: every
* switched slice of the bank is then vdd-biased, its bit low; three of stage 4's) and band 15 at
* vdd - 0.15 V (b15_*). Each run: 12 ns, the figures from 7 ns on.
.include corner.spice
.include $ROOT/build/netlists/bias_cgm.spice
.include $ROOT/build/netlists/ring_stage.spice
.include $ROOT/build/netlists/cap_bank.spice
.include $ROOT/build/netlists/varactor.spice
.include $ROOT/build/netlists/out_buffer.spice
.include $ROOT/build/netlists/div2_tspc.spice
.include $ROOT/spice/vco.spice
.options method=trap noopiter gminsteps=0 rshunt=1e9
.param code=0 vsel=1 vfix=0.35 rpin=1k
vsup vdd 0 {vdd}
ren vdd en {1k*rscale}
xbias en vbn vbp vmid vcm vdd 0 bias_cgm
* vctrl: at vmid when vsel = 1 (a unity VCVS on vmid, no current drawn), else at vfix (a B source with
* {param} terms read 0.95 V for 0.3 V in ngspice 45: not used)
evc vctrl xvc vmid 0 {vsel}
vvc xvc 0 {(1-vsel)*vfix}
vb0 b0s 0 {vdd*(floor(code/1)-2*floor(code/2))}
vb1 b1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 b3s 0 {vdd*(floor(code/8)-2*floor(code/16))}
rb0 b0s b0 {rpin*rscale}
rb1 b1s b1 {rpin*rscale}
rb2 b2s b2 {rpin*rscale}
rb3 b3s b3 {rpin*rscale}
xvco vctrl b0 b1 b2 b3 vbn vcm outp outn vdd 0 vco
xbo outp outn clk_out vbn vdd 0 out_buffer
xbd outp outn divclk vbn vdd 0 out_buffer
xd2 divclk q2 q2b vdd 0 div2_tspc
cq2 q2 0 {1f*cscale}
croot clk_out 0 {20f*cscale}
cw1 vbn 0 {cwire}
cwvcm vcm 0 {cwire}
cw2 vbp 0 {cwire}
cw3 vmid 0 {cwire}
cw4 outp 0 {cwire}
cw5 outn 0 {cwire}
cw6 clk_out 0 {cwire}
cw7 divclk 0 {cwire}
cw8 vctrl 0 {cwire}
cw9 q2 0 {cwire}
cw10 q2b 0 {cwire}
* the kick: outputs held apart in the operating point, released at the start
.ic v(outp)={vdd} v(outn)={vdd-0.3}
.control
set wr_singlescale
* the logic's rule numbers (rtl/avrin_params.svh), as let lines in rule.ctl; source makes a circuit of
* that file, which remcirc removes, leaving this deck's circuit the current one
shell rm -f rule.ctl
shell tclsh $ROOT/benches/unit/band_rule.tcl $ROOT rule.ctl
source rule.ctl
remcirc
let ftarget = 4e9
* ---- the band search at vmid ----
alterparam vsel = 1
let code = 0
let fks = 0
foreach bit 8 4 2 1
  let trial = code + $bit
  alterparam code = $&trial
  reset
  tran 1p 12n 0 5p
  meas tran ta when v(outp)=v(outn) rise=3 from=7n
  meas tran tb when v(outp)=v(outn) rise=11 from=7n
  let fv = 8/(tb-ta)
  let fg = fv/1e9
  let vm = v(vmid)[length(v(vmid))-1]
  let vcl = v(vctrl)[length(v(vctrl))-1]
  echo "f_vmid_b$&trial = $&fg"
  echo "vctrl_b$&trial = $&vcl"
  set fvs = "$&fv"
  set vms = "$&vm"
  set trs = "$&trial"
  setplot const
  if $fvs < 4e9
    let code = $trs
    let fks = $fvs
  end
  let vmid_v = $vms
end
echo "vmid_v = $&vmid_v"
let klo = -1
let khi = -1
let clo = -1
let chi = -1
if code = 0
* no trial was slow: code 0 was never counted
  alterparam code = 0
  reset
  tran 1p 12n 0 5p
  meas tran ta when v(outp)=v(outn) rise=3 from=7n
  meas tran tb when v(outp)=v(outn) rise=11 from=7n
  let fv = 8/(tb-ta)
  let fg = fv/1e9
  echo "f_vmid_b0 = $&fg"
  set f0s = "$&fv"
  setplot const
  let c0 = floor(search_window*$f0s/ftarget)
  if c0 >= search_window
    let khi = 0
    let chi = c0
    let fkhi = $f0s
  else
    let klo = 0
    let clo = c0
    let fks = $f0s
  end
else
  let klo = code
  let clo = floor(search_window*fks/ftarget)
end
if klo >= 0
  if klo < 15
    let khi = klo + 1
    alterparam code = $&khi
    reset
    tran 1p 12n 0 5p
    meas tran ta when v(outp)=v(outn) rise=3 from=7n
    meas tran tb when v(outp)=v(outn) rise=11 from=7n
    let fv = 8/(tb-ta)
    let fg = fv/1e9
    echo "f_vmid_b$&khi = $&fg"
    set fhs = "$&fv"
    setplot const
    let fkhi = $fhs
    let chi = floor(search_window*fkhi/ftarget)
  end
end
echo "k_lo = $&klo"
echo "c_lo = $&clo"
echo "k_hi = $&khi"
echo "c_hi = $&chi"
let elo = search_window - clo
let ehi = chi - search_window
let ishi = 0
if khi < 0
  let ishi = 0
else
  if klo < 0
    let ishi = 1
  else
    if (elo - ehi - 1)*100 >= (band_reach_up_pct - band_reach_down_pct)*search_window
      let ishi = 1
    end
  end
end
if ishi = 1
  let band = khi
  let f0 = fkhi
  if ehi*100 >= band_down_pct*search_window
    echo "calibration failed: band $&khi counts $&chi of $&search_window at vmid (fast; BAND_DOWN_PCT $&band_down_pct %)"
    quit 1
  end
else
  let band = klo
  let f0 = fks
  if elo*100 >= band_up_pct*search_window
    echo "calibration failed: band $&klo counts $&clo of $&search_window at vmid (slow; BAND_UP_PCT $&band_up_pct %)"
    quit 1
  end
end
echo "band = $&band"
* ---- the lock control: secant on f(vctrl) = 4 GHz, from vmid ----
let v0 = vmid_v
let v1 = v0 + (ftarget - f0)/2.4e9
alterparam code = $&band
alterparam vsel = 0
foreach step 1 2 3 4
  alterparam vfix = $&v1
  reset
  tran 1p 12n 0 5p
  meas tran ta when v(outp)=v(outn) rise=3 from=7n
  meas tran tb when v(outp)=v(outn) rise=11 from=7n
  let fv = 8/(tb-ta)
  let vcl = v(vctrl)[length(v(vctrl))-1]
  echo "vctrl_applied_$step = $&vcl"
  set f1s = "$&fv"
  setplot const
  let f1 = $f1s
  let fg = f1/1e9
  echo "secant_$step: vctrl $&v1 f_ghz $&fg"
  let vlock_v = v1
  let f_lock_ghz = fg
  if abs(f1 - f0) > 1e3
    let v2 = v1 + (ftarget - f1)*(v1 - v0)/(f1 - f0)
  else
    let v2 = v1
  end
  let v0 = v1
  let f0 = f1
  let v1 = v2
end
echo "vlock_v = $&vlock_v"
echo "f_lock_ghz = $&f_lock_ghz"
* ---- gate voltages at the lock point ----
alterparam vfix = $&vlock_v
reset
tran 1p 12n 0 5p
meas tran lock_gp1_max_v max v(xvco.xv4.gp1) from=7n
meas tran lock_gp2_max_v max v(xvco.xv4.gp2) from=7n
meas tran lock_gp3_max_v max v(xvco.xv4.gp3) from=7n
meas tran lock_gp4_max_v max v(xvco.xv4.gp4) from=7n
meas tran lock_gn7_max_v max v(xvco.xv4.gn7) from=7n
meas tran lock_gn10_max_v max v(xvco.xv4.gn10) from=7n
meas tran lock_gp1_min_v min v(xvco.xv4.gp1) from=7n
meas tran lock_gp5_max_v max v(xvco.xv4.gp5) from=7n
meas tran lock_gp6_max_v max v(xvco.xv4.gp6) from=7n
meas tran lock_outp_max_v max v(outp) from=7n
meas tran lock_outp_min_v min v(outp) from=7n
meas tran lock_cm_mean_v avg v(vcm) from=7n
meas tran lock_t_mean_v avg v(xvco.xs4.t) from=7n
meas tran lock_m_mean_v avg v(xvco.xs4.m) from=7n
let vdd_v = v(vdd)[0]
echo "vdd_v = $&vdd_v"
echo "lock_gp1_max_v = $&lock_gp1_max_v"
echo "lock_gp2_max_v = $&lock_gp2_max_v"
echo "lock_gp3_max_v = $&lock_gp3_max_v"
echo "lock_gp4_max_v = $&lock_gp4_max_v"
echo "lock_gn7_max_v = $&lock_gn7_max_v"
echo "lock_gn10_max_v = $&lock_gn10_max_v"
echo "lock_gp1_min_v = $&lock_gp1_min_v"
echo "lock_gp5_max_v = $&lock_gp5_max_v"
echo "lock_gp6_max_v = $&lock_gp6_max_v"
echo "lock_outp_max_v = $&lock_outp_max_v"
echo "lock_outp_min_v = $&lock_outp_min_v"
echo "lock_cm_mean_v = $&lock_cm_mean_v"
echo "lock_t_mean_v = $&lock_t_mean_v"
echo "lock_m_mean_v = $&lock_m_mean_v"
set vhs = "$&vdd_v"
setplot const
let vhi = $vhs - 0.15
* ---- band 0 at vctrl 0.15 V: every bank slice's gate is at vdd (its bit low) ----
alterparam code = 0
alterparam vfix = 0.15
reset
tran 1p 12n 0 5p
meas tran b0_gp1_max_v max v(xvco.xv4.gp1) from=7n
meas tran b0_gp4_max_v max v(xvco.xv4.gp4) from=7n
meas tran b0_bank_vp0_0_max_v max v(xvco.xb4.vp0_0) from=7n
meas tran b0_bank_vp3_0_max_v max v(xvco.xb4.vp3_0) from=7n
meas tran b0_bank_vp3_1_max_v max v(xvco.xb4.vp3_1) from=7n
meas tran b0_outp_max_v max v(outp) from=7n
echo "b0_gp1_max_v = $&b0_gp1_max_v"
echo "b0_gp4_max_v = $&b0_gp4_max_v"
echo "b0_bank_vp0_0_max_v = $&b0_bank_vp0_0_max_v"
echo "b0_bank_vp3_0_max_v = $&b0_bank_vp3_0_max_v"
echo "b0_bank_vp3_1_max_v = $&b0_bank_vp3_1_max_v"
echo "b0_outp_max_v = $&b0_outp_max_v"
* ---- band 15 at vdd - 0.15 V ----
alterparam code = 15
alterparam vfix = $&vhi
reset
tran 1p 12n 0 5p
meas tran b15_gp1_max_v max v(xvco.xv4.gp1) from=7n
meas tran b15_gp4_max_v max v(xvco.xv4.gp4) from=7n
meas tran b15_outp_max_v max v(outp) from=7n
echo "b15_gp1_max_v = $&b15_gp1_max_v"
echo "b15_gp4_max_v = $&b15_gp4_max_v"
echo "b15_outp_max_v = $&b15_outp_max_v"
quit
.endc
.end
