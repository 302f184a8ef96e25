# The model beside the transistors: model_agreement set by where the ramp's rows fell near the lock point

## Seen
The loop bench at ss_hot gave model_error_pct 1.642 % on 356d916 and 2.242 % on ed2abe2, whose
oscillator decks are warm-started (benches/lib/vco_ramp.tcl at 8370343 and 0cd089d: the ring started
from its balanced operating point, reltol 1e-3, damped pins). That is +0.60 points. The transistor
records (loop_phase.csv) of the two runs are the same to the digit at all three corners, and so are the
model's blocks.txt, pump_dc.csv and vmid_iv.csv. Only osc_curves.csv differs. At tt and ff_cold the
figure went 1.477 to 1.431 % and 2.403 to 2.153 %. The .ci/run of 9894128 gave 1.444 / 1.520 / 2.364 %
(tt / ss_hot / ff_cold).

## Cause
Each figure below comes from running the model's step again on copies of those runs' folders: the
bench's own `::avrin::bhv::step_run`, with the start taken from the run's model/step.sp (the reference's
first edge, hold's and the PFD clear's falls, vpre and C1's start) and the transistor record's first
error, then `response_gap` against the run's loop_phase.csv (PHASE_STEP 100 ps, tref 4 ns). Each run
took 2.6 to 3.5 CPU-s. The saved folders gave 2.2417 % and 1.6420 % again, to the digit.
- **The curve's slope near the lock point came from rows a few mV apart.** At ss_hot (band 13) the held
  runs are at 0.20349, 0.29654 (the preset's two runs at 0.29644 and 0.29663 V, merged), 0.30349 and
  0.40349 V. vpre is 0.29641 V, and on the step the model's vctrl spans 0.29637 to 0.30293 V. On
  356d916 no ramp row lay between 0.29654 and 0.30349 V, so the slope there was the two held runs'
  secant, 1.624 GHz/V. On ed2abe2 the ramp's rows fell at 0.30032 and 0.30822 V. They gave 1.577 and
  1.682 GHz/V on the two sides of 0.30032 V, with 1.538 below 0.29654 V. The curves' levels agree
  within about 40 ppm (the row at 0.30032 V lies 45 ppm under the held secant), but 40 ppm over a 3 mV
  segment is a slope 6 % off. The held runs' frequencies come in steps of 10 kHz, so their secant over
  7 mV holds the gain within 0.1 %.
- **The figure follows the gain closely.** Scaling the curve's slope about vpre by -1 / +1 % moved the
  figure from 2.242 to 2.617 / 1.951 % (ss_hot), from 1.431 to 1.667 / 1.352 % (tt) and from 2.153 to
  2.119 / 2.522 % (ff_cold) on ed2abe2's folders: up to 0.4 points for each % of gain.
- **ss_hot, the held secant in place of the ramp's rows** (the rows between the two held points left
  out): ed2abe2's folder gave 1.596 % and 356d916's stayed at 1.642 %. The remaining 0.046 comes wholly
  from the capacitance column. ed2abe2's frequencies with 356d916's capacitance gave 1.6420 %, and the
  reverse gave 1.5957 %. Scaling that column by 1 +- 1e-4 moved ed2abe2's figure to 1.623 / 1.642 %. So
  this is the model's own numerical step at that corner, not the curve.
- **ff_cold:** the held pair at the lock, 0.40399 and 0.40498 V, is 1 mV apart, and its secant is
  2.859 GHz/V. On the step the loop's vctrl runs from 0.4016 to 0.4083 V, mostly above the pair, into a
  span where the next held run is at 0.48262 V. There the ramp's rows set the gain: 2.878 GHz/V to
  356d916's row at 0.40985 V, and 2.843 GHz/V to ed2abe2's at 0.43418 V. Leaving out only the rows
  between held points gave 2.400 / 2.130 %, still 0.27 apart.

## Fix
benches/lib/model_blocks.tcl held_insert (7e75643) adds one rule. Two held points no more than
HELD_SWING (10 mV) apart give the curve between them: their secant, and the ramp's rows between them
give way. That secant also goes on 10 mV beyond each end of such a run of held points: the rows there
give way to one point on the secant at that distance, whose capacitance is the rows' there. Where the
curve's end row or another held point lies within 10 mV beyond that point, no point is put in, and the
rows up to it give way, so no segment of a few mV is left between two measured points.

10 mV is the loop's swing on its step. In the transistor loop on ed2abe2, vctrl spanned -0.07 .. +5.2,
-0.12 .. +6.4 and -2.0 .. +4.2 mV about vpre at tt / ss_hot / ff_cold (quarter-period samples).

Where no two held points lie within 10 mV of each other the curve is as before, and that is the case at
tt: the preset's two runs there are 0.03 mV apart (one point), and the next held run is 21 mV away.

Tests in tests/test_model_blocks.tcl: a pair 6 mV apart on a ramp whose row between them is 0.5 MHz off
(the rows between and within 10 mV beyond leave, and the secant's points at 0.290 and 0.316 V take
1.288 and 1.3192 GHz and their capacitance); a pair 15 mV apart (no change); a third held point 6 mV past
the secant's point (no point); a pair near the curve's end; both orders; garbled, short and descending
rows. tests/test_model_blocks.tcl: 185 passed, 0 failed.

## Result (model_error_pct, %; model runs on the saved records of the loop bench, transistors unchanged)

| corner | 9894128 (.ci/run) | 356d916 as run | ed2abe2 as run | 356d916, new rule | ed2abe2, new rule |
|--------|------|-------|-------|-------|-------|
| tt     | 1.444 | 1.477 | 1.431 | 1.477 | 1.431 |
| ss_hot | 1.520 | 1.642 | 2.242 | 1.642 | 1.596 |
| ff_cold| 2.364 | 2.403 | 2.153 | 2.230 | 2.230 |

With the rule, the two trees' figures lie within 0.05 points of each other, and every figure is within
0.3 points of 9894128's.
- **ss_hot:** +0.12 / +0.08 against 9894128. On 356d916's curve the rule changes only what lies outside
  the loop's swing (its row at 0.28904 V gives way to the secant's point at 0.28654 V), and the figure
  stays at 1.642. The 0.12 that 356d916 already showed comes with its preset's held runs (0.29644 and
  0.29663 V, 4.00018 GHz at their mean, where 9894128 had 0.29647 and 0.29662 V, 4.000145 GHz), not
  with this rule.
- **ff_cold:** -0.13. The gain over the swing is now the preset's two transistor runs at the lock point
  (2.859 GHz/V), where 9894128 and 356d916 had the ramp's 2.878 GHz/V from their row at 0.40985 V.
- **tt:** 1.477 / 1.431 as before. The 0.046 between the trees is still the ramp's rows (356d916's 2.9 mV
  below and 7.0 mV above the held point at the lock, slopes 2.247 / 2.220 GHz/V; ed2abe2's 6.7 and
  14.7 mV, 2.231 / 2.231 GHz/V). The fixture has no second held run within the swing there.
- **The loop bench at ss_hot on this tree** (`signoff sim signoff/avrin.toml loop --corner ss_hot` on
  7e75643, one fixture run at a time, transistors and model): model_error_pct **1.596 %** (the gap 1.60
  ps, 72 ns after the first reference edge at the PFD). The offline run on ed2abe2's record gave 1.5957 %.
  Every other figure the bench prints is ed2abe2's run to the digit (band 13, vpre 0.29641 V, settle
  60.06 ns, wander 0.403 ps, static phase 1.220 ps, fout 0.325 ppm, spur -78.32 dBc, power 2.0218 mW),
  and only CPU times differ: bench 995 CPU-s, of which the model's blocks took 116 and its step run 2.7.

## Tried and not kept (the same offline runs)
- **The rows between held points up to 25 mV apart give way:** 1.246 % at tt on both trees. The 21 mV
  secant there, 2.277 GHz/V, lies 2 % above the curve's slope at the lock point (the ramp's 2.22 to 2.25
  GHz/V, the preset's parabola 2.228 GHz/V), because of the curve's bend (2.1 GHz/V^2).
- **The rows within 5, 10 or 15 mV of vpre left out, with no point on a secant:** at ff_cold the trees
  stayed 0.13 to 0.26 apart (the segment to the next row took their places).
- **A least-squares parabola through the held point at the lock and the rows within 30 mV, put in at
  +-5 and +-10 mV:** 1.456 / 1.451, 1.642 / 1.596 and 2.529 / 2.455 %. Its slope at ff_cold, 2.885 to
  2.891 GHz/V, lies above the held pair's 2.859.
