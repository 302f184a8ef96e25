* div2_tspc unit bench: divide by 2 at input clocks from 1.8 to 12 GHz
* Clocks: 1.8, 4, 6, 8, 9 GHz, fring_top (9.3 GHz: the top band's frequency at ff_cold, the highest
* that the ring gives at any corner, band_high 9.309 GHz in the vco bench of the CI run of commit
* 2211996), 10 and 12 GHz (margin).
* Clock: a 0-to-vdd pulse with 15 ps edges (an out_buffer's edges) through 300 ohm (its output
* resistance, about). Load: q carries 1.5 fF (the counter's clock input and wire), qb 0.5 fF.
* Prints, per input frequency: the period of q over the last 4 output cycles divided by the input
* period (2 = dividing), q's duty cycle, clk-to-q delay (rising clk to q mid-rail) and supply current.
.include corner.spice
.include $ROOT/build/netlists/div2_tspc.spice
.options method=trap
.param fin=4e9 tedge=15p rs=300
.param fring_top=9.3e9
.csparam ftop={fring_top}
Vdd vdd 0 {vdd}
Vck cks 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fin-tedge} {1/fin})
Rck cks clk {rs*rscale}
X1 clk q qb vdd 0 div2_tspc
Cq q 0 {1.5f*cscale}
Cqb qb 0 {0.5f*cscale}
.control
foreach f 1.8e9 4e9 6e9 8e9 9e9 $&ftop 10e9 12e9
  alterparam fin = $f
  reset
  let tstep = 1/$f/100
  let tstop = 24/$f
  tran $&tstep $&tstop 0 $&tstep
  let vh = v(vdd)[0]/2
  meas tran ta when v(q)=$&vh rise=4
  meas tran tb when v(q)=$&vh rise=8
  meas tran tf when v(q)=$&vh fall=8
  meas tran tc when v(qb)=$&vh fall=8
  meas tran iavg avg i(vdd) from=$&ta to=$&tb
  let fghz = $f/1e9
  let ratio = (tb-ta)/4*$f
  let duty = 100*(tf-tb)*$f/2
  if duty < 0
    let duty = duty+100
  end
  let skew_ps = (tc-tb)*1e12
  let idd_ua = -iavg*1e6
  print fghz ratio duty skew_ps idd_ua
end
.endc
.end
