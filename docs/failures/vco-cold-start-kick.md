# The oscillator decks read the ring while its start's kick was still in the bias and the cap banks

## Seen
The oscillator bench's runs (and the model bench's, which use the same decks) waited 5.5 ns after the
ring's start (T_SETTLE) before their first hold, 319 of the 590 ns simulated at tt, and still read
frequencies that had not settled. On copies of the decks of the `.ci/run` of 9894128 (scratch, transistors,
one ngspice thread each, held at their first control and supply for 20 to 30 ns):

- tt, band 8, v_lo: the 4-period mean 2e-3 high at 0.9 ns, 1.1e-4 at 3 ns, 3e-5 at 5 ns; vbn 12.6 uV
  below the bias's vc (its level with no current in RF), vcm 0.50400 V and rising 4.7 uV/ns at 20 ns.
- ss_hot, band 15, v_lo: the 4-period mean from 5.5 ns (the bench's f_lo) 4.657128 GHz, 2.4e-4 above the
  warm start's settled 4.656006 GHz (below); the 16-period mean from 25 ns still 1.3e-4 above it and
  falling, vcm 330 uV below its operating point and rising 4.5 uV/ns.

## Cause
Three parts of the start, each read on those copies:

1. **The outputs held apart in the operating point** (`.ic v(outp)=vdd v(outn)=vdd-0.3`, the kick that
   started the ring): every AC-coupled node (the varactors' gates, the banks' capacitor nodes) took its
   capacitor's charge at those extremes, not at the outputs' mean, and worked it off over 0.3 to 2 ns.
2. **vbn and vcm kicked by the start.** The bias's slow outputs (RF CF, 500 ns; RV CV, 52 ns) take a
   charge from the tails' and the varactor slices' gates as the ring's swing grows. From the balanced
   operating point with a 1 fC kick into outp the ring settled within 1e-5 by 1.1 ns, but vbn rose
   53 uV and vcm fell 90 uV and stayed there (tt, band 8: f 1.5e-4 high, about 3e-3 of f a mV of vbn).
   Started at the operating point minus those kicks (`.ic`), both stayed flat to 0.1 uV and f read
   2.938876 GHz throughout (the old start's deck 2.938959 GHz at 20 ns, 2.8e-5 high and falling).
3. **The cap banks' floating nodes** (xp, xn of every bit that is off: the switches off, the node held
   to vss by 200k / 2^J alone). In the running ring each sits a few mV above vss and its capacitor holds
   less charge than at the balanced point; it comes there at 200k x (6 fF + the switch) a weight, 1.5
   to 2 ns. At ss_hot, band 12, mid control, vdd -1 %, with parts 1 and 2 mended: xb1.xp3 from 0 to
   2.6 mV, f 2.7e-4 high at 2 ns (f 3.70955 GHz against 3.70856 at 12 ns). For all 16 floating nodes of
   that run, mean(node) + output(operating point) - mean(output) lay within 6.03 to 6.20 mV: the node's
   value at the operating point's output level with its capacitor's running charge. Started at twice
   the node's mean (3.7 to 9.1 mV) the same run came within 2.7e-5 of its 12 ns value by 2 ns.
   At tt and ff_cold the nodes move far less (the off switches' conduction is a hot corner's).

## Fix (benches/lib/vco_ramp.tcl, benches/vco.tcl; tests/test_vco_start.tcl)
- warm_start: the ring from its own balanced operating point (no `.ic` on its outputs), started by
  Q_KICK (1 fC) into outp over 20 ps; vbn and vcm each clamped by 1 S to a 1 nF capacitor charged at the
  operating point, the conductance ramped to 0 at T_CLAMP (1.5 ns) over 50 ps, after which the bench
  adds nothing to either node. The operating point is where the running ring holds them (as the loop
  bench's start does from measured creep: docs/failures/loop-ff-cold-vbn-creep.md); the kick goes into
  the clamp's capacitors, not into CF and CV.
- The floating bank nodes: each band's step run reads their starts over its f_lo hold (bank_starts:
  mean(node) + output(t = 0) - mean(output)); the band's supply pair and lock points start there (WARM,
  `.ic`), and so do later bands' step runs for the bits they share; bands 1, 2, 4 and 8, where a bit is
  off for the first time, keep the old 5.5 ns (T_SETTLE_COLD) in their step runs.
- T_SETTLE 5.5 -> 2.0 ns; each hold's halves drift check (HOLD_TOL 3e-4) as before. The plans refuse a
  first hold before the clamp's release.

## Result
In docs/vco-ramp-check.md (the warm start against the 5.5 ns bench, every corner).
