# Loop bench: the step's slow tail in the judged window

## Seen
The records of the CI run of b1a8d1b (the loop bench's pll_main.dat at each corner, transistors, the
300 ps step): the step's slow mode (time constant 333 / 452 / 232 ns at tt / ss_hot / ff_cold, about
R1 C1) still moved the last 32 cycles. C1 fell 1.3 to 1.7 mV/us there, and the window held about -10 ps
of tail at every corner. The charge balance of those records (C1 and vctrl against the pump's net
charge) put the settled static phase at +15.7 / +5.6 / +14.6 ps against the printed static_phase_ps of
5.58 / 3.67 / 4.73 (at ss_hot the window's mean had the other sign). Wander and fout mostly read the
tail's drift (the window's wander less its straight-line drift: 0.4 to 1.0 ps). "32 cycles in a row
within 10 ps" tested flatness, not arrival: a window 10 ps flat can still be 10 ps from where the loop
ends.

## Cause
The bench started C1 at the preset, where the loop ends. For a step of the reference's phase the pump
must deliver the charge that lets the divided clock gain the step back, about Q = step / (k R1)
(k = Kvco / f, the proportional path R1 doing most of it), and at the end all of that charge sits in C1:
C2 and C3 start and end at the lock point. Started at the lock point, C1 is left Q / C1 high and gives
it back through R1 at the slow pole near 1 / (R1 C1). In the averaged linear loop (benches/lib/
pll_run.tcl, slow_mode_start's comment) the slow mode's share of the response is about step |s2| /
(|s1| - |s2|), 4 % of the step at tt: 13 ps for 300 ps, decaying over 333 ns, flat within 10 ps over
any 32 cycles.

## Fix (benches/lib/pll_run.tcl, benches/loop.tcl; benches/lib/bhv_loop.tcl for the model beside it)
- The start: C1 at vpre + c1_start_mv, the offset at which the step excites no slow mode (the slow
  mode's left eigenvector orthogonal to the start), from the bench's own pump current at vpre (a DC
  run of the pump, icp_ua), the oscillator's gain at vpre (the preset's parabola, kvco_ghz_per_v) and
  the filter as built (its values from the netlist). To first order -step / (k R1 C1); the exact form
  is 9 % larger at tt and insensitive to C3 and the varactor (0.3 % from 0.2 to 1 pF) and to the pump
  (2 % for 15 %). In the linear loop at tt it leaves under 0.1 ps at 300 ns where the start at the lock
  point leaves 4.3 ps (tests/test_pll_run.tcl). A preset error of 50 ppm, about 0.08 mV at 2.4 GHz/V,
  leaves a tail of about k dv / |s1|, under 1 ps.
- Settled: 16 cycles in a row within 10 ps and C1's drift over them within 0.3 mV/us (DRIFT_TOL; at tt
  that is 2 ps of phase still moving: |drift| C1 tref / Icp), then the 32 judged cycles. The drift test
  is the arrival test, so the flatness run is 16 cycles again (32 before, for the tails it could not
  see: docs/failures/loop-settle-tail.md).
- Printed beside the measured figures, over the judged window: c1_drift_mv_per_us, and the
  charge-balance static phase static_phase_balance_ps: the window's mean error less the filter's net
  charge a cycle (C1, C2, C3 times their drifts) over the pump's current, where the loop would sit at
  rest; tail_ps is the difference.
- The step is 100 ps (PHASE_STEP): the run settles sooner, and model_agreement still resolves (its gaps
  were 12 to 17 ps of the 300 ps step).

## Result
`signoff sim signoff/avrin.toml loop --corner tt` (build/w_h3/tt1, transistors, 2026-12-20; the tree of
2e41d50 with the shunt-free operating points and the pump and bias as m-arrays that were then in the
checkout, committed since as f7814a0 and e576a33): band 11, vpre 0.38153 V, kvco 2.414 GHz/V, icp
52.02 uA, c1_start_mv -0.496 (first order -0.454; slow mode 332 ns). Hold fell at 0.3 ns, the first
divided edge came at 7.289 ns, first_error_ps 100.61, start_vctrl_mv -1.01, start_charge_mv -0.011. The
error fell through zero at 83 ns to -5.5 ps at 105 ns and came back to +0.5 to +1.2 ps from 165 ns on;
settled at 72 ns after the step (the 16 cycles from 79 ns), judged 143 to 271 ns; sim_ns 272 (424 in
the CI run of b1a8d1b with the 300 ps step), main run 1885 CPU-s. Over the judged window: wander_ps 2.38
(3.94 before), static_phase_ps 0.73 (mean +0.73), static_phase_balance_ps 1.53 (+1.53), tail_ps -0.80,
c1_drift_mv_per_us -0.17, fout_ppm 15.0, spur_dbc -75.6, power_mw 1.911. C1 ended 0.454 mV above its
start, 0.04 mV under vpre, still falling 0.1 mV/us (a slow tail of about 0.7 ps left: the start's 9 %
over the first-order value, and the static phase of +1.5 ps, which makes the step the loop corrects
99 ps, not 100). The model beside it (its run fixed afterwards: docs/failures/loop-model-early-hold.md)
gave model_error_pct 4.66 on these records.

The same bench on a72a865 (build/w_h3/tt2, transistors, 2026-12-20, the model's fix in): every row met
at tt: wander_ps 2.20, static_phase_ps 1.52, static_phase_balance_ps 1.22 (tail_ps +0.29,
c1_drift_mv_per_us -0.009), fout_ppm 15.7, spur_dbc -74.4, power_mw 1.911, model_error_pct 3.09 (at 64
ns); first_error_ps 100.09, start_vctrl_mv -1.01, c1_start_mv -0.495, settle_ns 72, sim_ns 272; main
run 2037 CPU-s, fixture 498 CPU-s in 5.1 min of wall, pre-run 62 CPU-s, the whole bench 2715 CPU-s and
45.5 min of wall (this machine at a load of about 10).

## Left
C1's drift alone passed its test too soon: over the 16 cycles from 79 ns the mean error was -3.5 ps and
C1's drift crossed zero (-0.05 mV/us) on the way back from the undershoot, while the pump's node and
vctrl still moved at -19 mV/us (C2's charge, about as large as C1's): the window's charge balance, not
C1 alone, said it was still 5.9 ps from rest. The judged window then held the last of that return
(tail_ps -0.80; over 16-cycle windows of the record the mean lay 6.3 ps from the balance in the window
ending at 143 ns, 1.0 ps in the one ending at 207 ns, 0.5 to 0.8 ps after). A test on the whole
filter's charge (|mean - balance| over the 16 cycles within 1 ps) would have settled this record at
the 16 cycles from 147 ns and made the run about 68 ns longer (340 ns): commit 22d70dc, held back
(reverted in b6af6c8) until a whole run of it at the three corners; its run_verdict on this record
gives index 35 against 18. ss_hot and ff_cold were not run whole on this change (their
fixtures and starts, ss_hot: band 13, vpre from kvco 2.083 GHz/V and icp 49.5 uA, c1_start_mv -0.426,
slow mode 449 ns; first cycles 100.5 to 103.2 ps; the runs were stopped for the machine's load).
