* vco_band unit bench: the vco alone (ring_stage, cap_bank, varactor) on a stand-in bias, ring outputs
* Run: make build/netlists/ring_stage.spice build/netlists/cap_bank.spice build/netlists/varactor.spice
*      make unit DECK=benches/unit/vco_band.sp CORNER=tt   (also ss_hot, ff_cold; WIRE=2)
* Stand-in for bias_cgm's vbn: a diode-connected nmos_lvt l=40n of 4 fins fed 40 uA, the 10 uA a fin
* that the bias promises. No out_buffer or divider: the frequency is read at the ring's outputs (the
* differential crossing outp = outn). benches/vco.tcl runs the whole oscillator with the real bias.
* Prints, for bands N = 0, 8 and 15: f_lo_bN, f_hi_bN (GHz, vctrl 0.15 V and vdd - 0.15 V), kvco_bN
* (GHz/V), f_mid_bN (vctrl vdd/2) and push_bN (%/%, mid control, vdd -1 % to +1 %, vctrl held to vdd); at
* band 8, mid control: i_vco_ma, swing_mv (peak to peak of outp), cm_mv (mean of outp), vtail_mv
* (stage 1's pair source).
.include corner.spice
.include $ROOT/build/netlists/ring_stage.spice
.include $ROOT/build/netlists/cap_bank.spice
.include $ROOT/build/netlists/varactor.spice
.include $ROOT/spice/vco.spice
.options method=trap
* ---- parameters (the control loop below alters code, sel and scale) ----
.param code=0 sel=0 scale=1 vend=0.15 rpin=1k
* sel 0: vctrl at vend; 1: at vdd - vend; 2: at vdd/2 (all at nominal vdd, held to vdd)
.param voff={sel==0 ? vdd-vend : (sel==1 ? vend : vdd/2)}
.param vsup={vdd*scale}
* ---- sources ----
vsup vdd 0 {vsup}
* vctrl held voff below vdd, as the loop filter holds it (vctrl = vsup - voff)
vctl vdd vctrl {voff}
ib vdd vbn 40u
nb vbn vbn 0 0 nmos_lvt l=40n nfin=4 asej='4*9.18e-16' adej='4*9.18e-16' psej='4*5.4e-08+6.8e-08' pdej='4*5.4e-08+6.8e-08'
* band pins from vdd or 0 through the source resistance: bit k of code
vb0 b0s 0 {vsup*(floor(code/1)-2*floor(code/2))}
vb1 b1s 0 {vsup*(floor(code/2)-2*floor(code/4))}
vb2 b2s 0 {vsup*(floor(code/4)-2*floor(code/8))}
vb3 b3s 0 {vsup*(floor(code/8)-2*floor(code/16))}
rb0 b0s b0 {rpin*rscale}
rb1 b1s b1 {rpin*rscale}
rb2 b2s b2 {rpin*rscale}
rb3 b3s b3 {rpin*rscale}
* ---- device under test ----
* the varactor's cm-biased slices' level: the ring's outputs' common mode at this stand-in's current, held to vdd
vcms vdd vcm 0.18
xvco vctrl b0 b1 b2 b3 vbn vcm outp outn vdd 0 vco
* wire loads of this deck's nets
cw1 outp 0 {cwire}
cw2 outn 0 {cwire}
cw3 vbn 0 {cwire}
cw4 vctrl 0 {cwire}
cw5 b0 0 {cwire}
cw6 b1 0 {cwire}
cw7 b2 0 {cwire}
cw8 b3 0 {cwire}
* the kick: outputs held apart in the operating point, released at the start
.ic v(outp)={vsup} v(outn)={vsup-0.3}
* ---- measures and control ----
.control
set wr_singlescale
foreach c 0 8 15
  alterparam code = $c
  alterparam scale = 1
  * the two ends of the control range at nominal vdd
  alterparam sel = 0
  reset
  tran 2p 12n 0 2p
  meas tran ta when v(outp)=v(outn) rise=3 from=0.5n
  meas tran tb when v(outp)=v(outn) rise=11 from=0.5n
  let flo = 8/(tb-ta)/1e9
  let vspan = v(vdd)[0] - 0.3
  * control variables outlive the plot (vectors belong to the run that made them)
  set flo = "$&flo"
  set vspan = "$&vspan"
  alterparam sel = 1
  reset
  tran 2p 12n 0 2p
  meas tran ta when v(outp)=v(outn) rise=3 from=0.5n
  meas tran tb when v(outp)=v(outn) rise=11 from=0.5n
  let fhi = 8/(tb-ta)/1e9
  let kv = (fhi-$flo)/$vspan
  echo "f_lo_b$c = $flo"
  echo "f_hi_b$c = $&fhi"
  echo "kvco_b$c = $&kv"
  * mid control at vdd, vdd -1 %, vdd +1 % (vctrl held vdd/2 below vdd)
  alterparam sel = 2
  reset
  tran 2p 12n 0 2p
  meas tran ta when v(outp)=v(outn) rise=3 from=0.5n
  meas tran tb when v(outp)=v(outn) rise=11 from=0.5n
  let fmid = 8/(tb-ta)/1e9
  echo "f_mid_b$c = $&fmid"
  set fmid = "$&fmid"
  if $c = 8
    meas tran vmx max v(outp) from=4n to=12n
    meas tran vmn min v(outp) from=4n to=12n
    meas tran vav avg v(outp) from=4n to=12n
    meas tran ivco avg i(vsup) from=4n to=12n
    meas tran vt avg v(xvco.xs1.t) from=4n to=12n
    let sw = 1e3*(vmx-vmn)
    let cm = 1e3*vav
    let iv = -1e3*ivco
    let vtl = 1e3*vt
    echo "swing_mv = $&sw"
    echo "cm_mv = $&cm"
    echo "i_vco_ma = $&iv"
    echo "vtail_mv = $&vtl"
  end
  alterparam scale = 0.99
  reset
  tran 2p 12n 0 2p
  meas tran ta when v(outp)=v(outn) rise=3 from=0.5n
  meas tran tb when v(outp)=v(outn) rise=11 from=0.5n
  let fvlo = 8/(tb-ta)/1e9
  set fvlo = "$&fvlo"
  alterparam scale = 1.01
  reset
  tran 2p 12n 0 2p
  meas tran ta when v(outp)=v(outn) rise=3 from=0.5n
  meas tran tb when v(outp)=v(outn) rise=11 from=0.5n
  let fvhi = 8/(tb-ta)/1e9
  let push = abs(fvhi-$fvlo)/$fmid/0.02
  echo "push_b$c = $&push"
end
.endc
.end
