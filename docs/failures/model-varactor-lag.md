# Model: the varactor's cm-biased gates lag vctrl inside the loop's range, and the gain's slope

## Seen
The model's loop gain took kvco as a constant, the local slope of the ramp's tuning curve. Two things
were left out:
- The varactor's cm-biased slices (cells/varactor.md) take their gates' DC from the node cm, 2 x 200
  kOhm (times rscale) from the stage's outputs. vctrl reaches cm and the gates through the channels'
  capacitance, so a fast change of vctrl moves those gates' Vgs only in part. .ac of one varactor cell
  at ss_hot, vctrl 0.170 V, outputs at their DC (a scratch deck on the cells of 5a5886f): Vgs / vctrl of
  a cm slice 0.978 at -3.45 deg at 10 MHz, 0.899 at -5.36 deg at 31.6 MHz, 0.84 above 100 MHz; the
  vdd-biased slices 0.9998 at -0.49 deg at 10 MHz (their lag is near 0.3 to 1 GHz). A doublet near 10
  to 30 MHz, inside the loop's range.
- The gain at the worst case of jitter_peaking (ss_hot, N = 16, band 14) sits 20 mV above the control's
  lowest point, where the ramp's curve bends: a +-15 mV chord of the curve gave 2.210 GHz/V, a +-30 mV
  chord 2.038, the local parabola 2.195 (model bench at ss_hot, CI run of 5a5886f).

## Cause
At low vctrl the cm-biased slices carry most of the gain (their C-V steps sit at Vgs 0.51 and 0.59 V,
the lower part of the range): 74 % at 0.17 V, ss_hot, by the capacitance's change at 4 GHz with the
outputs' DC moved (the cm slices alone) against vctrl moved (every slice). There the gain's lag adds
2.7 degrees at 10 MHz. The curve's slope near the range's end comes from the ramp's first and last
points, where one pass meets the hold; the two passes' average cancels the ring's lag only between them.

## Fix
The model bench measures both at the corner (benches/lib/model_blocks.tcl):
- job_kac: kvco_ac.csv, D(f) = Kvco(f) / Kvco(0) on a 25 mV grid of vctrl in every band, from .ac of one
  stage's varactor and cap_bank on the ring's balanced output level (a ring_stage's with bias_cgm):
  D = (1 - w_cm) T_fast + w_cm T_cm, T the gates' Vgs transfer, w_cm the cm slices' share. One ngspice
  run a corner (16 bands, 16 to 19 points each; 80 to 160 s); each point's operating point straight by
  gmin stepping (`.options noopiter`): ngspice's first Newton try failed at every point and met a
  singular matrix at a bank switch's node at some, at tt, which the runner takes as a failure.
- job_kvsteps: kvco_steps.csv, the gain at every lock point by held steps: the oscillator held at the
  lock point -10 mV and +10 mV, each in a run of its own from its own operating point (the oscillator
  bench's plan_level with no supply step), one operating-point setting for both, kvco the chord. At
  ss_hot, N = 16, band 14 (lock point 0.1696 V on the curve): 2.001 GHz/V (3.9722 GHz at 0.1596 V,
  4.0122 at 0.1796; holds' drift 4.9e-5 and 2.0e-5; 43 CPU-s; a scratch run on 5a5886f's cells).
- model/small_signal.py multiplies each case's open loop by D at its lock point and takes the held
  steps' kvco (the curve's local slope where a folder has neither file, and it says so).

Effect, on the folders of the CI run of 5a5886f with kvco_ac.csv measured on those cells (the curve's
local slope still the gain; model, calculated): the filter of that tree (R1 4.2k, C1 87p, C2 3.5p) rose
from 1.279 to 1.436 dB at ss_hot, N = 16, band 14 (D at 10 MHz 0.983 at -2.70 deg there), 1.278 to 1.302 at
ff_cold; bandwidth least 4.72 to 4.76 MHz, most 9.32 to 9.61. The model bench's figures with both
measurements and the retuned filter: docs/failures/loop-filter-retune.md.

The model bench at ss_hot on 9944378 (`signoff sim signoff/avrin.toml model --corner ss_hot` in a clean
clone, build/w_model/m1; the ring of cb525b7; transistor block runs, model): the held steps and the
curve's local slope agree within 2 to 6 % inside the range and differ by 10 % at its ends: N = 12, band
10 at 0.1565 V (6.5 mV above v_lo) 1.075 GHz/V held against 1.199; N = 18, band 13 at 0.4998 V (15 mV
below v_hi) 1.757 against 1.962; the lag's weight w_cm 0.65 at 0.157 V, 0.34 at 0.222 V, under 0.01
above 0.36 V. The nine held pairs' holds drifted 8e-6 to 1.6e-4 between their halves; the 18 runs and
the AC run took 275 and 116 CPU-s of the bench's 1320.7.

Not in the model: the lag in the behavioural loop's transient (cold start, the loop bench's model
step), which integrates the ramp's curve; the noise budget's closed loop (random jitter, dj) keeps its
own lock point and chord. D is small-signal at the operating point, not averaged over the ring's swing:
the weight w_cm is an estimate, the gates' transfers are the cells'.
