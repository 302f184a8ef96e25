* out_buffer unit bench: ring-like differential input -> CMOS output, at 2, 4 and 7 GHz
* Input: two antiphase sines of 0.28 V (then 0.2 V, the least) peak to peak per side about vdd-0.15 V (the ring's outputs),
* each through 1 kohm (about the ring's load resistor), so the buffer's input capacitance is seen.
* vbn from a diode-connected nmos_lvt l=40n fed 20 uA (as the constant-gm bias makes it: 10 uA a fin).
* Load: 5 fF (the divider's input or the clock root's kit buffer).
* Prints, per swing and frequency (2, 4, 5, 7, 8 GHz): delay (input crossing to output mid-rail, rising and falling), duty cycle,
* 10-90 % rise and fall time, mean supply current; and the input capacitance of each side (ac, 4 GHz).
.include corner.spice
.include $ROOT/build/netlists/out_buffer.spice
.options method=trap
.param fin=4e9 vamp=0.14 rs=1k cl=5f
.param vcm={vdd-0.15}
Vdd vdd 0 {vdd}
Vsp sp 0 dc {vcm} ac 1 sin({vcm} {vamp} {fin} 0 0 0)
Vsn sn 0 dc {vcm} sin({vcm} {vamp} {fin} 0 0 180)
Rp sp inp {rs*rscale}
Rn sn inn {rs*rscale}
Ib vdd vbn 20u
Nb vbn vbn 0 0 nmos_lvt l=40n nfin=2
X1 inp inn out vbn vdd 0 out_buffer
Cl out 0 {cl*cscale}
.control
set wr_singlescale
op
print i(vdd)
ac lin 1 4e9 4e9
let cin_ff = -1e15*imag(i(vsp))/(2*3.14159265*4e9)
print cin_ff
foreach a 0.14 0.1
alterparam vamp = $a
foreach f 2e9 4e9 5e9 7e9 8e9
  alterparam fin = $f
  reset
  let tstep = 1/$f/200
  let tstop = 12/$f
  tran $&tstep $&tstop 0 $&tstep
  let per = 1/$f
  let vh = v(vdd)[0]/2
  let vlo = v(vdd)[0]*0.1
  let vhi = v(vdd)[0]*0.9
  let vd = v(inp)-v(inn)
  let t0 = 6*per
  let t1 = 10*per
  meas tran tdr trig vd val=0 rise=4 targ v(out) val=$&vh rise=4
  meas tran tdf trig vd val=0 fall=4 targ v(out) val=$&vh fall=4
  meas tran tr1 when v(out)=$&vh rise=5
  meas tran tf1 when v(out)=$&vh fall=5
  meas tran tr2 when v(out)=$&vh rise=6
  meas tran t10 when v(out)=$&vlo rise=6
  meas tran t90 when v(out)=$&vhi rise=6
  meas tran t90f when v(out)=$&vhi fall=6
  meas tran t10f when v(out)=$&vlo fall=6
  meas tran iavg avg i(vdd) from=$&t0 to=$&t1
  let fghz = $f/1e9
  let duty = 100*(tf1-tr1)/(tr2-tr1)
  if tf1 < tr1
    let duty = 100*(tf1+tr2-tr1-tr1)/(tr2-tr1)
  end
  let trise = t90-t10
  let tfall = t10f-t90f
  let idd_ua = -iavg*1e6
  echo "f_ghz = $&fghz"
  let delay_rise_ps = tdr*1e12
  let delay_fall_ps = tdf*1e12
  let trise_ps = trise*1e12
  let tfall_ps = tfall*1e12
  print delay_rise_ps delay_fall_ps duty trise_ps tfall_ps idd_ua
end
end
.endc
.end
