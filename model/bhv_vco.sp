* bhv_vco: behavioural oscillator, the ports of the transistor vco (four ring_stage, cap_bank, varactor).
*
*   f(band, vctrl) = f0[band] + kvco[band] * xlim*tanh(x/xlim),   x = vctrl - (vdd - vmid_drop)
*   dphi/dt = f                      (phi in cycles; Verilog-A phase integrator bhv_vco_core)
*   outp, outn = vdd - vcm_drop +- vswing/2 * tanh(sharp*sin(2 pi phi))/tanh(sharp)
*   band = 8*b3 + 4*b2 + 2*b1 + b0; vbn below vbn_on stops the ring (bias off)
*
* f0_B (Hz, at the middle of the control range, vctrl = vdd - 0.35 V) and kv_B (Hz/V) are the band
* table; the defaults are a first cut (f0 = 2.5 GHz * 1.04^B, kv = 3 GHz/V * f0/4 GHz, so band 12 is
* 4.003 GHz), until the oscillator bench measures them per band at the corner. kpush is the supply
* pushing (df/f)/(dV/V). phi0 is the starting phase in cycles.
* Needs the compiled core: pre_osdi build/model/bhv_vco.osdi (openvaf model/bhv_vco.va -o ...).
.subckt bhv_vco vctrl b0 b1 b2 b3 vbn outp outn vdd vss
+ f0_0=2.5000e9  f0_1=2.6000e9  f0_2=2.7040e9  f0_3=2.8122e9  f0_4=2.9246e9  f0_5=3.0416e9
+ f0_6=3.1633e9  f0_7=3.2898e9  f0_8=3.4214e9  f0_9=3.5583e9  f0_10=3.7006e9 f0_11=3.8486e9
+ f0_12=4.0026e9 f0_13=4.1627e9 f0_14=4.3292e9 f0_15=4.5024e9
+ kv_0=1.8750e9  kv_1=1.9500e9  kv_2=2.0280e9  kv_3=2.1091e9  kv_4=2.1935e9  kv_5=2.2812e9
+ kv_6=2.3725e9  kv_7=2.4674e9  kv_8=2.5661e9  kv_9=2.6687e9  kv_10=2.7755e9 kv_11=2.8865e9
+ kv_12=3.0019e9 kv_13=3.1220e9 kv_14=3.2469e9 kv_15=3.3768e9
+ vmid_drop=0.35 xlim=0.25 kpush=0 vdd_nom=0.7 phi0=0
N1 vctrl b0 b1 b2 b3 vbn outp outn vdd vss bhv_vco_m
.model bhv_vco_m bhv_vco_core
+ f0_0={f0_0} f0_1={f0_1} f0_2={f0_2} f0_3={f0_3} f0_4={f0_4} f0_5={f0_5} f0_6={f0_6} f0_7={f0_7}
+ f0_8={f0_8} f0_9={f0_9} f0_10={f0_10} f0_11={f0_11} f0_12={f0_12} f0_13={f0_13} f0_14={f0_14}
+ f0_15={f0_15}
+ kv_0={kv_0} kv_1={kv_1} kv_2={kv_2} kv_3={kv_3} kv_4={kv_4} kv_5={kv_5} kv_6={kv_6} kv_7={kv_7}
+ kv_8={kv_8} kv_9={kv_9} kv_10={kv_10} kv_11={kv_11} kv_12={kv_12} kv_13={kv_13} kv_14={kv_14}
+ kv_15={kv_15}
+ vmid_drop={vmid_drop} xlim={xlim} kpush={kpush} vdd_nom={vdd_nom} phi0={phi0}
.ends bhv_vco
