* bhv_vco: behavioural oscillator, the ports of the transistor vco (four ring_stage, cap_bank, varactor).
*
*   x  = vctrl - (vdd - vmid_drop)      the control voltage referenced to vdd, as the loop filter's
*                                       capacitors and the oscillator bench's control source hold it
*                                       (at vdd = 0.7 V: x = vctrl - 0.35 V)
*   xs = xlim (tanh((x - xc)/xlim) - tanh(-xc/xlim))      the varactor's tanh, centred at x = xc
*   f(band, vctrl) = (f0[band] + kvco[band] xs) (1 + kpush (vdd/vdd_nom - 1))
*   dphi/dt = f                      (phi in cycles; Verilog-A phase integrator bhv_vco_core)
*   outp, outn = vdd - vcm_drop +- vswing/2 * tanh(sharp*sin(2 pi phi))/tanh(sharp), each through rout
*   band = 8*b3 + 4*b2 + 2*b1 + b0; vbn below vbn_on stops the ring (bias off)
*
* f0_B is the frequency at x = 0 (vctrl = 0.35 V at vdd = 0.7 V); kv_B is the gain at x = xc, the
* steepest point; the gain at x is kv_B / cosh^2((x - xc)/xlim).
* Where the defaults come from (transistor vco, tt, the oscillator bench benches/vco.tcl, run before
* the cap bank's off bits got their bias resistors; not refitted since, see the last lines of this list):
* - f0_0..f0_4: its band table at vctrl 0.35 V (1.830 / 1.922 / 2.027 / 2.139 / 2.275 GHz);
*   f0_8, f0_10, f0_11, f0_12, f0_14: 3.00, 3.55, 3.90, 4.36, 5.56 GHz at 0.35 V; bands 5..7, 9 and 13
*   interpolated geometrically between those; band 15 (not measured) extrapolated with the ratio of
*   bands 12 to 14.
* - xc = -72 mV and xlim = 0.15 V: one shape for every band, fitted through band 11's 3.31 / 3.90 /
*   4.16 GHz at 0.15 / 0.35 / 0.55 V; it holds bands 0..4's three points (0.15 / 0.35 / 0.55 V)
*   within 0.4 %. The curve is steeper below the middle than above it (band 11: 2.95 GHz/V from
*   0.15 to 0.35 V, 1.3 GHz/V from 0.35 to 0.55 V), which the tanh centred below the middle gives.
* - kv_B: fitted per band for bands 0..4 and 11 (three points each) and 14 (5.56 / 6.09 GHz at
*   0.35 / 0.55 V); kv_B/f0_B interpolated geometrically between those bands for the others and
*   extrapolated for band 15. Band 11 here: 4.05 GHz and 1.57 GHz/V at 0.42 V; 4.00 GHz at 0.39 V,
*   where the gain is 2.04 GHz/V. (Then the loop bench's fixture, transistors, measured 3.527 / 3.877 /
*   4.093 GHz at 0.25 / 0.35 / 0.45 V, 23 MHz under the oscillator bench's 3.90 GHz at 0.35 V, and
*   first preset 0.417 V for 4 GHz; the loop filter was designed for 1.5 GHz/V there.)
* - Since the cap-bank fix the transistor vco is faster and these defaults no longer match it: the loop
*   at tt locks in band 11 from a preset of 0.359 V (CI, `.ci/run` on a clean clone of commit 2211996:
*   band 11, preset 0.359 V). Band 11 at tt, transistors (the oscillator bench's deck form, a deck made
*   for it and not kept, tree of commit b555894): 3.609 / 3.973 / 4.002 / 4.194 GHz at 0.25 / 0.35 /
*   0.359 / 0.45 V, and 3.2 GHz/V at 0.359 V (over 0.339 to 0.379 V; the loop bench's parabola through
*   0.25 / 0.35 / 0.45 V gives 2.8 there). This model's band 11 gives 3.924 GHz and 2.61 GHz/V at
*   0.359 V, 2 % slow, and reaches 4 GHz only at 0.39 V. The gain at the lock point is about twice the
*   1.5 GHz/V that the loop filter was designed for (cells/loop_filter.md).
* - kpush = 0.045: bands 0..4 at vdd +- 1 % with vctrl held vdd - 0.35 V (0.039 .. 0.051).
* - vcm_drop 0.18 V, vswing 0.266 V: the ring's outputs (ring_stage.md, tt, with the stand-in bias; with
*   bias_cgm at band 11, 0.359 V, they are 0.198 V and 0.277 V, not refitted).
* - rout = 750 Ohm (x rscale): the ring stage's load resistors, the source resistance of its outputs.
*   With ideal outputs the operating point of a deck with the transistor out_buffers on them failed
*   at every node shunt (docs/failures/swap-vco-outputs.md).
* Needs the compiled core: pre_osdi build/model/bhv_vco.osdi (make model).
* vcm: the transistor vco's port for the varactor's cm-biased slices' gate level (bias_cgm's vcm); the model
* takes it and does not use it (its gain law is fitted with that level in place).
.subckt bhv_vco vctrl b0 b1 b2 b3 vbn vcm outp outn vdd vss
+ f0_0=1.8296e9  f0_1=1.9224e9  f0_2=2.0268e9  f0_3=2.1394e9  f0_4=2.2749e9  f0_5=2.4378e9
+ f0_6=2.6124e9  f0_7=2.7995e9  f0_8=3.0000e9  f0_9=3.2634e9  f0_10=3.5500e9 f0_11=3.9000e9
+ f0_12=4.3600e9 f0_13=4.9236e9 f0_14=5.5600e9 f0_15=6.2787e9
+ kv_0=0.8107e9  kv_1=0.8947e9  kv_2=0.9948e9  kv_3=1.1020e9  kv_4=1.2378e9  kv_5=1.4220e9
+ kv_6=1.6336e9  kv_7=1.8767e9  kv_8=2.1559e9  kv_9=2.5142e9  kv_10=2.9320e9 kv_11=3.4531e9
+ kv_12=4.3491e9 kv_13=5.5332e9 kv_14=7.0396e9 kv_15=8.9560e9
+ vmid_drop=0.35 xlim=0.15 xc=-0.072 kpush=0.045 vdd_nom=0.7 vcm_drop=0.18 vswing=0.266 phi0=0
+ rout=750
N1 vctrl b0 b1 b2 b3 vbn outp_src outn_src vdd vss bhv_vco_m
Routp outp_src outp {rout*rscale}
Routn outn_src outn {rout*rscale}
.model bhv_vco_m bhv_vco_core
+ f0_0={f0_0} f0_1={f0_1} f0_2={f0_2} f0_3={f0_3} f0_4={f0_4} f0_5={f0_5} f0_6={f0_6} f0_7={f0_7}
+ f0_8={f0_8} f0_9={f0_9} f0_10={f0_10} f0_11={f0_11} f0_12={f0_12} f0_13={f0_13} f0_14={f0_14}
+ f0_15={f0_15}
+ kv_0={kv_0} kv_1={kv_1} kv_2={kv_2} kv_3={kv_3} kv_4={kv_4} kv_5={kv_5} kv_6={kv_6} kv_7={kv_7}
+ kv_8={kv_8} kv_9={kv_9} kv_10={kv_10} kv_11={kv_11} kv_12={kv_12} kv_13={kv_13} kv_14={kv_14}
+ kv_15={kv_15}
+ vmid_drop={vmid_drop} xlim={xlim} xc={xc} kpush={kpush} vdd_nom={vdd_nom} vcm_drop={vcm_drop}
+ vswing={vswing} phi0={phi0}
.ends bhv_vco
