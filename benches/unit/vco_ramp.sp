* vco_ramp unit bench: the gain of the fine tuning, Kvco/f, over the control range in a few bands.
* Run: make all; make unit DECK=benches/unit/vco_ramp.sp CORNER=tt   (also ss_hot, ff_cold)
* The vco with bias_cgm (en high through 1 kOhm) and the divider's out_buffer on its outputs, as in the
* oscillator bench (benches/vco.tcl, which runs all 16 bands with the divider stage; this deck is the
* quick one for design). vctrl is held to vdd (a source from vdd, as the loop filter holds it) and
* steps through 9 points, V_END = 0.15 V to vdd - 0.15 V in 8 equal slices; each point is held T_STEP
* (4 ns): 1 ns for the ring and the varactor gates' bias (time constant 0.3 ns or less) to follow, then
* the mean of 4 periods of the ring's own output (rising crossings of outp = outn). The first point is
* held 5.5 ns more, for the start and the bias (as the oscillator bench does).
* Prints, for each band in the list: f_bN_P (GHz, point P = 0..8) and kf_bN_S (Kvco/f in %/V of slice
* S = 0..7, ln(f[S+1]/f[S]) / slice width, slice 0 at the low end of vctrl).
.include corner.spice
.include $ROOT/build/netlists/ring_stage.spice
.include $ROOT/build/netlists/cap_bank.spice
.include $ROOT/build/netlists/varactor.spice
.include $ROOT/build/netlists/bias_cgm.spice
.include $ROOT/build/netlists/out_buffer.spice
.include $ROOT/spice/vco.spice
.options method=trap
.param code=0 vend=0.15 tstep=4n tfirst=9.5n
.param span={vdd-2*vend}
* vctrl = vdd - vctl: a staircase from vend up to vdd - vend in 8 steps
vctl vdd vctrl PWL(0 {vdd-vend} {tfirst} {vdd-vend} {tfirst+20p} {vdd-vend-span/8} {tfirst+tstep} {vdd-vend-span/8}
+ {tfirst+tstep+20p} {vdd-vend-2*span/8} {tfirst+2*tstep} {vdd-vend-2*span/8}
+ {tfirst+2*tstep+20p} {vdd-vend-3*span/8} {tfirst+3*tstep} {vdd-vend-3*span/8}
+ {tfirst+3*tstep+20p} {vdd-vend-4*span/8} {tfirst+4*tstep} {vdd-vend-4*span/8}
+ {tfirst+4*tstep+20p} {vdd-vend-5*span/8} {tfirst+5*tstep} {vdd-vend-5*span/8}
+ {tfirst+5*tstep+20p} {vdd-vend-6*span/8} {tfirst+6*tstep} {vdd-vend-6*span/8}
+ {tfirst+6*tstep+20p} {vdd-vend-7*span/8} {tfirst+7*tstep} {vdd-vend-7*span/8}
+ {tfirst+7*tstep+20p} {vdd-vend-8*span/8})
vsup vdd 0 {vdd}
ren vdd en {1k*rscale}
vb0 b0s 0 {vdd*(floor(code/1)-2*floor(code/2))}
vb1 b1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 b3s 0 {vdd*(floor(code/8)-2*floor(code/16))}
rb0 b0s b0 {1k*rscale}
rb1 b1s b1 {1k*rscale}
rb2 b2s b2 {1k*rscale}
rb3 b3s b3 {1k*rscale}
xbias en vbn vbp vmid vcm vdd 0 bias_cgm
xvco vctrl b0 b1 b2 b3 vbn vcm outp outn vdd 0 vco
xbd outp outn divclk vbn vdd 0 out_buffer
* wire loads of this deck's nets
cw1 outp 0 {cwire}
cw2 outn 0 {cwire}
cw3 vbn 0 {cwire}
cwvcm vcm 0 {cwire}
cw4 vctrl 0 {cwire}
cw5 b0 0 {cwire}
cw6 b1 0 {cwire}
cw7 b2 0 {cwire}
cw8 b3 0 {cwire}
cw9 en 0 {cwire}
cw10 vbp 0 {cwire}
cw11 vmid 0 {cwire}
cw12 divclk 0 {cwire}
.ic v(outp)={vdd} v(outn)={vdd-0.3}
.control
set wr_singlescale
foreach c 2 8 14
  alterparam code = $c
  reset
  tran 4p 41.5n 0 4p
  let span = v(vdd)[0] - 0.3
  let fv = vector(9)
  let p = 0
  while p < 9
    let t0 = 5.5e-9 + p*4e-9 + 1e-9
    if p = 0
      let t0 = 5.5e-9
    end
    set t0s = "$&t0"
    meas tran ta when v(outp)=v(outn) rise=1 from=$t0s
    meas tran tb when v(outp)=v(outn) rise=5 from=$t0s
    let fv[p] = 4/(tb-ta)/1e9
    let fp = fv[p]
    echo "f_b{$c}_{$&p} = $&fp"
    let p = p + 1
  end
  let s = 0
  while s < 8
    let kf = 100*ln(fv[s+1]/fv[s])/(span/8)
    echo "kf_b{$c}_{$&s} = $&kf"
    let s = s + 1
  end
end
.endc
.end
