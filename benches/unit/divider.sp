* divider unit bench: out_buffer -> divider, 4 GHz in, M = 8 -> 250 MHz out (and thirteen more cases)
* The divider is fed as in the loop: two antiphase sines of 0.28 V peak to peak about vdd-0.15 V
* through 1 kohm each (the ring's outputs) into an out_buffer, whose CMOS output is clk.
* vbn from a diode-connected nmos_lvt l=40n fed 20 uA. out carries 1 fF (a PFD input and wire).
* Cases (input GHz, M): (4, 8) the nominal 250 MHz; (4.5, 9) and (2.5, 5) the ends of the range;
* (5.5, 9) margin; then fring_top (9.3 GHz, the top band's frequency at ff_cold, the highest that the
* ring gives at any corner: band_high 9.309 GHz in the vco bench of the CI run of commit 2211996) and
* fring_margin (10 GHz) at every M = 5..9, for the band search, which runs the divider in every band.
* At tt and ss_hot the ring tops at 7.29 and 5.83 GHz (same run): there those cases are margin only.
* Prints the output period over the 2nd to 4th out rising edges, the ratio fin*period (must be 2*M),
* the output frequency and the divider's mean supply current.
.include corner.spice
.include $ROOT/build/netlists/out_buffer.spice
.include $ROOT/build/netlists/div2_tspc.spice
.include $ROOT/build/netlists/div_counter.spice
.include $ROOT/spice/divider.spice
* rshunt: 1 GOhm from every node to ground (0.7 nA a node at most), so that the TSPC stage's dynamic
* nodes have an operating point: without it the op failed at ff_cold in every case, with the
* counter's state set by .ic below (docs/failures/divider-op.md); the loop and oscillator benches shunt
* their nodes the same way.
.options method=trap rshunt=1e9
.param fin=4e9 vamp=0.14 rs=1k
.param fring_top=9.3e9 fring_margin=10e9
.param vcm={vdd-0.15}
.param b0=0 b1=0 b2=0 b3=1
Vdd vdd 0 {vdd}
Vdv vddd 0 {vdd}
Vsp sp 0 sin({vcm} {vamp} {fin} 0 0 0)
Vsn sn 0 sin({vcm} {vamp} {fin} 0 0 180)
Rp sp inp {rs*rscale}
Rn sn inn {rs*rscale}
Ib vdd vbn 20u
Nb vbn vbn 0 0 nmos_lvt l=40n nfin=2
X1 inp inn clk vbn vdd 0 out_buffer
Cck clk 0 {cwire}
Vm0 m0 0 {b0*vdd}
Vm1 m1 0 {b1*vdd}
Vm2 m2 0 {b2*vdd}
Vm3 m3 0 {b3*vdd}
X2 clk m0 m1 m2 m3 out vddd 0 divider
Cl out 0 {1f*cscale}
* a start state for the counter flip-flops (the op cannot settle them alone): state 8
.ic v(x2.x2.c3)={vdd} v(x2.x2.c3b)=0 v(x2.x2.c2)=0 v(x2.x2.c2b)={vdd} v(x2.x2.c1)=0 v(x2.x2.c1b)={vdd} v(x2.x2.c0)=0 v(x2.x2.c0b)={vdd}
* the two top frequencies as vectors for the case table below
.csparam ftop={fring_top}
.csparam fmar={fring_margin}
.control
foreach case 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  let ftab = vector(14)
  let mtab = vector(14)
  compose ftab values 4e9 4.5e9 2.5e9 5.5e9 $&ftop $&ftop $&ftop $&ftop $&ftop $&fmar $&fmar $&fmar $&fmar $&fmar
  compose mtab values 8 9 5 9 5 6 7 8 9 5 6 7 8 9
  let fv = ftab[$case]
  let mv = mtab[$case]
  set fs = "$&fv"
  set ms = "$&mv"
  let bb0 = mv%2
  let bb1 = floor(mv/2)%2
  let bb2 = floor(mv/4)%2
  let bb3 = floor(mv/8)%2
  alterparam fin = $fs
  alterparam b0 = $&bb0
  alterparam b1 = $&bb1
  alterparam b2 = $&bb2
  alterparam b3 = $&bb3
  reset
  let tstep = 1/fv/100
  let tstop = 2*mv/fv*5 + 8e-9
  tran $&tstep $&tstop 0 $&tstep
  let vh = v(vdd)[0]/2
  meas tran ta when v(out)=$&vh rise=2
  meas tran tb when v(out)=$&vh rise=4
  meas tran idiv avg i(vdv) from=$&ta to=$&tb
  let fin_ghz = $fs/1e9
  let m_set = $ms
  let ratio = (tb-ta)/2*$fs
  let fout_mhz = 2/(tb-ta)/1e6
  let idiv_ua = -idiv*1e6
  print fin_ghz m_set ratio fout_mhz idiv_ua
end
.endc
.end
