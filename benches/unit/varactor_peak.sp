* varactor_peak unit bench: the peak voltages across the varactor's and the cap bank's devices in the
* running oscillator, against the supply's highest value (transistors)
* Run: make netlists; make unit DECK=benches/unit/varactor_peak.sp CORNER=ff_cold   (also tt, ss_hot)
* Circuit: as benches/unit/vco_lock_op.sp: bias_cgm (en high), the vco (four ring_stage, cap_bank,
* varactor), both out_buffers on the ring's outputs as in spice/pll.spice, the divider's one loaded by
* div2_tspc (its q on 1 fF for the counter's clock input), clk_out's on 20 fF. vctrl is an ideal source
* at a fixed voltage: 0.15 V, vdd/2 or vdd - 0.15 V, the ends and the middle of the control range.
* Operating point: source stepping (noopiter, gminsteps=0) with a 1 GOhm shunt on every node, which
* stays in the runs (as vco_lock_op.sp: about 0.7 nA a node, under 40 uV across a gate's bias resistor).
* Each case: band code and control, 12 ns from the ring's start (the kick of .ic), trap, 5 ps largest
* step; every figure over 7 to 12 ns (the bias settles after the ring's start). vctrl is held below vdd
* by a source from vdd, as the loop filter holds it; the operating point is found with vctrl at vdd/2
* (where that failed, at the case's control, then at 0.15 V), and vctrl moves to the case's control
* from 0.1 to 0.5 ns (the gates follow within 0.33 ns: cells/varactor.md).
* Cases (case number 10 x band + sel, name b<band>_<lo|hi|vlo|vhi>): bands 15 (every bank bit off), 8,
* 7 and 0 (every bit on) at the bottom (lo, 0.15 V) and the top (hi, vdd - 0.15 V) of the control
* range; then band 8 at mid control (vdd/2 below vdd) with vdd at -1 % (vlo) and +1 % (vhi), each
* from its own operating point: the supply pushing there, signed.
* What it reads, on all four stages (xvco.xv1..xv4 and xvco.xb1..xb4), both sides, every device whose gate
* is AC-coupled or sits on a bank bit:
*   the varactor's vdd-biased slices N1..N4, N7..N10 (gate gpK / gnK, straps dK, sK, body vss);
*   its cm-biased slices N5, N6, N11, N12;
*   the bank's slices (gate v<p|n><bit>_<0 slvt|1 sram>, straps dv.., sv..), biased from the bit's gk;
*   the bank's switches and pull-downs (gate gk, drain and source xpk, xnk or vss).
* For each gate: Vgb, the gate against the body (vss), its largest and least value; and the largest
* |Vgs| and |Vgd| (gate against the device's own drain and source strap nodes).
* Prints, for each case C:
*   C_start_sel: the start that served (1: vdd/2, 0: the case's control, 2: 0.15 V)
*   C_vdd_v, C_vctrl_v, C_f_ghz (4 periods of the ring's outputs' differential crossing from 7 ns);
*     for vlo and vhi also C_f12_ghz (12 periods), and after vhi b8_push_pct_pct: (f_vhi - f_vlo) /
*     their mean / 0.02, %/%, positive when the frequency rises with vdd
*   C_outp_max_v, C_outp_min_v (stage 4's output), C_r1p_max_v (stage 1's)
*   C_gp4_mean_v: stage 4's N4 gate, its mean (the bias less any shift by the gate's nonlinearity)
*   C_vdd_gb_max_v and _at: the vdd-biased slices' largest Vgb and where; C_vdd_nF_gb_max_v for the
*     flavours F = 1 slvt, 2 lvt, 3 rvt, 4 sram (N1/N7 .. N4/N10, over both sides and four stages)
*   C_vdd_gc_max_v and _at: their largest |Vgs| or |Vgd|
*   C_cm_gb_max_v, C_cm_gc_max_v (cm-biased slices, with _at)
*   C_bank_gb_max_v, C_bank_gb_min_v, C_bank_gc_max_v (the bank's slices, with _at)
*   C_sw_gc_max_v (the switches' and pull-downs' largest |gk - xpk| or |gk - xnk|, with _at)
*   C_over_n: how many of these devices have any of the peaks above vlim (0.735 V, the supply's highest;
*     a switch's gate at vdd counts once it is above 0.735 V by any amount), C_over_vdd_n of them among
*     the varactor's vdd-biased slices (32: eight on each of four stages)
.include corner.spice
.include $ROOT/build/netlists/bias_cgm.spice
.include $ROOT/build/netlists/ring_stage.spice
.include $ROOT/build/netlists/cap_bank.spice
.include $ROOT/build/netlists/varactor.spice
.include $ROOT/build/netlists/out_buffer.spice
.include $ROOT/build/netlists/div2_tspc.spice
.include $ROOT/spice/vco.spice
.options method=trap noopiter gminsteps=0 rshunt=1e9
.param code=15 sel=1 rpin=1k
* sel 0: vctrl 0.15 V; 1: vdd - 0.15 V; 2: vdd/2; 3 and 4: vdd/2 below vdd at vdd -1 % and +1 %
.param vfix={sel==0 ? 0.15 : (sel==1 ? vdd-0.15 : vdd/2)}
.param scale={sel==3 ? 0.99 : (sel==4 ? 1.01 : 1)}
vsup vdd 0 {vdd*scale}
ren vdd en {1k*rscale}
xbias en vbn vbp vmid vcm vdd 0 bias_cgm
* vctrl, held below vdd as the loop filter holds it: the operating point at vst, then vfix from 0.5 ns
* on (at nominal vdd; ssel picks the start, below)
.param ssel=1
.param vst={ssel==0 ? vfix : (ssel==1 ? vdd/2 : 0.15)}
vvc vdd vctrl PWL(0 {vdd-vst} 0.1n {vdd-vst} 0.5n {vdd-vfix})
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
cw2 vbp 0 {cwire}
cw3 vmid 0 {cwire}
cw3b vcm 0 {cwire}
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
let vlim = 0.735
* case = 10 x band code + sel
foreach c 151 150 81 80 71 70 1 0 83 84
  let cc = floor($c/10)
  let ss = $c - 10*cc
  set cs = "$&cc"
  set sels = "$&ss"
  if $sels = 0
    set cn = "b{$cs}_lo"
  end
  if $sels = 1
    set cn = "b{$cs}_hi"
  end
  if $sels = 2
    set cn = "b{$cs}_mid"
  end
  if $sels = 3
    set cn = "b{$cs}_vlo"
  end
  if $sels = 4
    set cn = "b{$cs}_vhi"
  end
  alterparam code = $cs
  alterparam sel = $sels
  * the operating point at vctrl's start: at vdd/2, else at the case's control, else at 0.15 V, vctrl
  * then moved to the case's control in 0.5 ns (C_start_sel: 1, 0 or 2, the start that served)
  set done = 0
  foreach st 1 0 2
    if $done = 0
      alterparam ssel = $st
      reset
      tran 1p 12n 0 5p
      if length(time) > 10
        let tend = time[length(time)-1]
        if tend > 11.9e-9
          set done = 1
          echo "{$cn}_start_sel = $st"
        end
      end
    end
  end
  if $done = 0
    echo "{$cn}: no operating point at any start; stopping"
    quit 1
  end
  meas tran ta when v(outp)=v(outn) rise=2 from=7n
  meas tran tb when v(outp)=v(outn) rise=6 from=7n
  meas tran gp4m avg v(xvco.xv4.gp4) from=7n
  * the supply pair: 12 periods, and the pushing once both have run
  if $sels > 2
    meas tran tc when v(outp)=v(outn) rise=2 from=7n
    meas tran td when v(outp)=v(outn) rise=14 from=7n
    let fp = 12/(td-tc)
    let fpg = fp/1e9
    echo "{$cn}_f12_ghz = $&fpg"
    if $sels = 3
      set fvlo = "$&fp"
    else
      let push = (fp - $fvlo)/((fp + $fvlo)/2)/0.02
      echo "b{$cs}_push_pct_pct = $&push"
    end
  end
  * the judged window: 1 from 7 ns on
  let w = time ge 7e-9
  let fg = 4/(tb-ta)/1e9
  let vddv = v(vdd)[0]
  let vcv = v(vctrl)[length(v(vctrl))-1]
  let omx = vecmax(v(outp)*w - 10*(1-w))
  let omn = -vecmax(-v(outp)*w - 10*(1-w))
  let r1mx = vecmax(v(xvco.r1p)*w - 10*(1-w))
  echo "{$cn}_vdd_v = $&vddv"
  echo "{$cn}_vctrl_v = $&vcv"
  echo "{$cn}_f_ghz = $&fg"
  echo "{$cn}_outp_max_v = $&omx"
  echo "{$cn}_outp_min_v = $&omn"
  echo "{$cn}_r1p_max_v = $&r1mx"
  echo "{$cn}_gp4_mean_v = $&gp4m"
  * running worsts: index 0 all, 1..4 the flavours (vdd-biased slices)
  let fl = vector(5)*0
  let vgc = 0
  let cgb = 0
  let cgc = 0
  let bgb = 0
  let bgl = 0
  let bgc = 0
  let swc = 0
  let nover = 0
  let nover_v = 0
  set at_vgb = none
  set at_vgc = none
  set at_cgb = none
  set at_cgc = none
  set at_bgb = none
  set at_bgl = none
  set at_bgc = none
  set at_swc = none
  foreach s 1 2 3 4
    * the varactor's slices
    foreach k 1 2 3 4 5 6 7 8 9 10 11 12
      if $k < 7
        set gn = "xvco.xv{$s}.gp{$k}"
      else
        set gn = "xvco.xv{$s}.gn{$k}"
      end
      let vg = v({$gn})
      let hg = vecmax(vg*w - 10*(1-w))
      let lg = -vecmax(-vg*w - 10*(1-w))
      let hs = vecmax(abs(vg - v(xvco.xv{$s}.s{$k}))*w)
      let hd = vecmax(abs(vg - v(xvco.xv{$s}.d{$k}))*w)
      let hc = hs
      if hd > hc
        let hc = hd
      end
      let fi = $k - 6*floor(($k - 1)/6)
      if hg > vlim or -lg > vlim or hc > vlim
        let nover = nover + 1
        if fi < 5
          let nover_v = nover_v + 1
        end
      end
      set fs = "$&fi"
      if $fs < 5
        if hg > fl[$fs]
          let fl[$fs] = hg
        end
        if hg > fl[0]
          let fl[0] = hg
          set at_vgb = $gn
        end
        if hc > vgc
          let vgc = hc
          set at_vgc = $gn
        end
      else
        if hg > cgb
          let cgb = hg
          set at_cgb = $gn
        end
        if hc > cgc
          let cgc = hc
          set at_cgc = $gn
        end
      end
    end
    * the bank's slices and switches
    foreach b 0 1 2 3
      foreach sd p n
        foreach j 0 1
          set gn = "xvco.xb{$s}.v{$sd}{$b}_{$j}"
          let vg = v({$gn})
          let hg = vecmax(vg*w - 10*(1-w))
          let lg = -vecmax(-vg*w - 10*(1-w))
          let hs = vecmax(abs(vg - v(xvco.xb{$s}.sv{$sd}{$b}_{$j}))*w)
          let hd = vecmax(abs(vg - v(xvco.xb{$s}.dv{$sd}{$b}_{$j}))*w)
          let hc = hs
          if hd > hc
            let hc = hd
          end
          if hg > vlim or -lg > vlim or hc > vlim
            let nover = nover + 1
          end
          if hg > bgb
            let bgb = hg
            set at_bgb = $gn
          end
          if lg < bgl
            let bgl = lg
            set at_bgl = $gn
          end
          if hc > bgc
            let bgc = hc
            set at_bgc = $gn
          end
        end
      end
      let vg = v(xvco.xb{$s}.g{$b})
      let hp = vecmax(abs(vg - v(xvco.xb{$s}.xp{$b}))*w)
      let hn = vecmax(abs(vg - v(xvco.xb{$s}.xn{$b}))*w)
      let hg = vecmax(abs(vg)*w)
      if hn > hp
        let hp = hn
      end
      if hp > vlim or hg > vlim
        let nover = nover + 1
      end
      if hp > swc
        let swc = hp
        set at_swc = "xvco.xb{$s}.g{$b}"
      end
    end
  end
  let f1 = fl[1]
  let f2 = fl[2]
  let f3 = fl[3]
  let f4 = fl[4]
  let f0 = fl[0]
  echo "{$cn}_vdd_gb_max_v = $&f0"
  echo "{$cn}_vdd_gb_max_at = $at_vgb"
  echo "{$cn}_vdd_n1_gb_max_v = $&f1"
  echo "{$cn}_vdd_n2_gb_max_v = $&f2"
  echo "{$cn}_vdd_n3_gb_max_v = $&f3"
  echo "{$cn}_vdd_n4_gb_max_v = $&f4"
  echo "{$cn}_vdd_gc_max_v = $&vgc"
  echo "{$cn}_vdd_gc_max_at = $at_vgc"
  echo "{$cn}_cm_gb_max_v = $&cgb"
  echo "{$cn}_cm_gb_max_at = $at_cgb"
  echo "{$cn}_cm_gc_max_v = $&cgc"
  echo "{$cn}_cm_gc_max_at = $at_cgc"
  echo "{$cn}_bank_gb_max_v = $&bgb"
  echo "{$cn}_bank_gb_max_at = $at_bgb"
  echo "{$cn}_bank_gb_min_v = $&bgl"
  echo "{$cn}_bank_gb_min_at = $at_bgl"
  echo "{$cn}_bank_gc_max_v = $&bgc"
  echo "{$cn}_bank_gc_max_at = $at_bgc"
  echo "{$cn}_sw_gc_max_v = $&swc"
  echo "{$cn}_sw_gc_max_at = $at_swc"
  echo "{$cn}_over_n = $&nover"
  echo "{$cn}_over_vdd_n = $&nover_v"
end
quit
.endc
.end
