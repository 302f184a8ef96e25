* div_counter unit bench: divide by M = 5..9 at a 2.5 GHz clock, and start-up from set states
* Clock: a 0-to-vdd pulse with 20 ps edges through 500 ohm (a div2_tspc output's edges and
* resistance, about). m3..m0 from static sources. Load: 1 fF on out (a PFD input and wire).
* Part 1: for M = 5..9 from the all-low state, at 2.5 and 3.5 GHz, and at half of fring_top and of
* fring_margin (4.65 and 5 GHz: the div2_tspc's output when the ring runs at 9.3 GHz, the top band's
* frequency at ff_cold, band_high 9.309 GHz in the vco bench of the CI run of commit 2211996, and at
* 10 GHz for margin), prints ratio = (out period)/(clk period) measured between the 3rd and 5th rising
* edges of out; it must equal M.
* Part 2: start-up. The four state flip-flops' nodes are set by .ic to a state s (3 values a ratio,
* drawn by a fixed-seed generator and typed here) for M = 5, 8, 9; prints the time of out's first
* rising edge and the ratio over out's 2nd to 4th rising edges.
.include corner.spice
.include $ROOT/build/netlists/div_counter.spice
.options method=trap
.param fclk=2.5e9 tedge=20p rs=500
.param fring_top=9.3e9 fring_margin=10e9
.csparam fctop={fring_top/2}
.csparam fcmar={fring_margin/2}
.param b0=0 b1=0 b2=1 b3=0
.param s0=0 s1=0 s2=0 s3=0 useic=0
Vdd vdd 0 {vdd}
Vck cks 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
Rck cks clk {rs*rscale}
Vm0 m0 0 {b0*vdd}
Vm1 m1 0 {b1*vdd}
Vm2 m2 0 {b2*vdd}
Vm3 m3 0 {b3*vdd}
X1 clk m0 m1 m2 m3 out vdd 0 div_counter
Cl out 0 {1f*cscale}
.ic v(x1.c0)={s0*vdd} v(x1.c0b)={(1-s0)*vdd} v(x1.f0_sa)={(1-s0)*vdd}
.ic v(x1.c1)={s1*vdd} v(x1.c1b)={(1-s1)*vdd} v(x1.f1_sa)={(1-s1)*vdd}
.ic v(x1.c2)={s2*vdd} v(x1.c2b)={(1-s2)*vdd} v(x1.f2_sa)={(1-s2)*vdd}
.ic v(x1.c3)={s3*vdd} v(x1.c3b)={(1-s3)*vdd} v(x1.f3_sa)={(1-s3)*vdd}
.control
* part 1: ratios, at 2.5 GHz (5 GHz / 2), 3.5 GHz, and the counter's clock at the ring's top and margin
foreach fc 2.5e9 3.5e9 $&fctop $&fcmar
alterparam fclk = $fc
foreach mm 5 6 7 8 9
  let mv = $mm
  let bb0 = mv%2
  let bb1 = floor(mv/2)%2
  let bb2 = floor(mv/4)%2
  let bb3 = floor(mv/8)%2
  alterparam b0 = $&bb0
  alterparam b1 = $&bb1
  alterparam b2 = $&bb2
  alterparam b3 = $&bb3
  reset
  tran 2p 30n 0 2p
  let vh = v(vdd)[0]/2
  meas tran ta when v(out)=$&vh rise=3
  meas tran tb when v(out)=$&vh rise=5
  meas tran tfa when v(out)=$&vh fall=3
  let m_set = $mm
  let ratio = (tb-ta)/2*$fc
  let high_ps = (tfa-ta)*1e12
  if high_ps < 0
    let high_ps = high_ps + $mm/$fc*1e12
  end
  let fclk_ghz = $fc/1e9
  print fclk_ghz m_set ratio high_ps
end
end
* part 2 at 2.5 GHz
alterparam fclk = 2.5e9
* part 2: start-up from set states (M, s3..s0 as a number)
foreach case 0 1 2 3 4 5 6 7 8
  let mtab = vector(9)
  let stab = vector(9)
  compose mtab values 5 5 5 8 8 8 9 9 9
  compose stab values 13 2 6 0 15 11 14 7 10
  let mv = mtab[$case]
  let sv = stab[$case]
  set mvs = "$&mv"
  set svs = "$&sv"
  let bb0 = mv%2
  let bb1 = floor(mv/2)%2
  let bb2 = floor(mv/4)%2
  let bb3 = floor(mv/8)%2
  let ss0 = sv%2
  let ss1 = floor(sv/2)%2
  let ss2 = floor(sv/4)%2
  let ss3 = floor(sv/8)%2
  alterparam b0 = $&bb0
  alterparam b1 = $&bb1
  alterparam b2 = $&bb2
  alterparam b3 = $&bb3
  alterparam s0 = $&ss0
  alterparam s1 = $&ss1
  alterparam s2 = $&ss2
  alterparam s3 = $&ss3
  reset
  tran 2p 30n 0 2p
  let vh = v(vdd)[0]/2
  meas tran t1 when v(out)=$&vh rise=1
  meas tran ta when v(out)=$&vh rise=2
  meas tran tb when v(out)=$&vh rise=4
  let m_set = $mvs
  let s_init = $svs
  let first_edge_ns = t1*1e9
  let ratio = (tb-ta)/2*2.5e9
  meas tran q0 find v(x1.c0) at=4p
  meas tran q1 find v(x1.c1) at=4p
  meas tran q2 find v(x1.c2) at=4p
  meas tran q3 find v(x1.c3) at=4p
  let c_at_4ps = (q0 + 2*q1 + 4*q2 + 8*q3)/(2*vh)
  print m_set s_init c_at_4ps first_edge_ns ratio
end
.endc
.end
