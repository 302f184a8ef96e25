# The model beside the transistors: 4.3 to 6.0 % off the step, from the PFD's reset charge, the pump's switches and the curve at vpre

## Seen
The loop bench on 7c4bcf3 (`signoff sim signoff/avrin.toml loop --corner C`, 2026-12-22, the three
corners side by side) gave model_error_pct 4.30 / 5.33 / 6.00 % at tt / ss_hot / ff_cold, the largest
gap 76 / 76 / 116 ns after the first reference edge at the PFD (the `.ci/run` of 4859de0 gave the same
figures). Read on the two responses (loop_phase.csv, transistors; loop_phase_model.csv, model):
- **tt:** from 120 ns the transistors sat at -0.1 to -0.6 ps, the model at +2.3 to +3.0 ps, both flat; the
  largest gap, 4.2 ps at 72 to 80 ns, was that offset and a slower approach to it.
- **ss_hot:** transistors +1.06 ps, model +3.96 ps from 130 ns; the largest gap 5.3 ps at 76 ns.
- **ff_cold:** transistors near +1.5 ps from 110 ns, the model 6.6 ps at 112 ns and still falling by
  about 0.3 ps every 16 ns at the run's end (5.5 ps); the model's vctrl sat 0.25 mV above vpre from
  150 ns (+0.255 mV at 240 ns), the transistors' at vpre (+0.018 mV).

## Cause
Each found by running the model's step again on copies of those runs' folders (the bench's own
procedures apart from the bench, `step_run` with the start the bench printed, then `response_gap`
against the run's loop_phase.csv; 3 to 4 CPU-s a run, the figures reproduced to the digit), and by
block runs of the transistor PFD and pump on copies of the runs' netlists:
- **The reset charge was measured on a deck unlike the loop.** The model's static phase error is its
  charge balance, -q_rst / i_up. The model bench's PFD deck (deck_pfd) drives ref and fb alike (edge
  sources through 500 Ohm), holds the pump's pin at vmid and runs at a 2 ps step: q_rst -0.0964 fC at tt,
  a balance at +1.89 ps. The same PFD and pump driven as the loop drives them (ref through the loop
  bench's reference chain, fb from the divider on 4 GHz sines with the logic's inverter on it, the pin
  at vpre) balance at +0.88 ps at a 2 ps step and at +0.73 ps at the loop bench's 5 ps step; the
  transistor loop's own charge balance over its judged cycles was +0.27 ps. At 5 ps that deck's delays,
  ref to up 44.15 ps and fb to dn 42.41 ps, are the loop's own in lock (44.15 and 42.35 ps over its last
  32 cycles, from its record); at 2 ps ref to up is 43.18 ps. The pin's level alone moved little
  (deck_pfd at tt: -0.0964 fC at vmid 0.3464 V, -0.0947 fC at vpre 0.3252 V). The two paths differ: fb
  to dn is 1.6 ps faster than ref to up, so the pulses rise together at e = +1.6 ps.
- **The model's pump switches were sampled by the time step.** The switch s = (1 + tanh((v - vdd/2) /
  20 mV)) / 2 on the PFD model's 10 ps edges is a step within about 0.6 ps, and the 5 ps step's time
  points fell on it anywhere: on the tt folder with q_rst set to the loop-drive deck's -0.0102 fC of a
  first trial (a balance at +0.20 ps) the model settled at +1.74 ps, at a 1 ps step at +0.45 ps.
- **ff_cold: the curve at vpre.** held_correction made the band's ramp curve right at the preset's four
  held runs (0.2826, 0.3826, 0.4057, 0.4826 V), but not at the Newton step's run at 0.40397 V (-25 ppm),
  the nearest to vpre (0.40400 V); there the corrected curve, linear between ramp rows 25 mV apart on a
  bending curve (the parabola's root at 0.40574 V had read +1250 ppm), lay 180 ppm under the held run.
  The model's loop needed vctrl 0.25 mV higher, and C1 took that charge through R1 C1: the slow tail.

## Fix
- **The pump's switches** (benches/lib/bhv_loop.tcl, 521d286): linear in up and dn over their edges, s =
  v / vdd within 0 .. 1, so that a pulse's charge is its width at vdd/2 times the current at any time
  step; the switching charge put in while both are on, min(s(up), s(dn)), exactly their overlap at vdd/2.
  The same folder settled at +0.14 ps (5 ps step) and +0.10 ps (1 ps step) against its +0.20 ps.
  tests/test_bhv_loop.tcl runs a case started at a known balance (+3.969 ps) that must stay there within
  0.3 ps: +3.937 ps; 7c4bcf3's deck +4.480 ps.
- **The curve through the held runs** (benches/lib/model_blocks.tcl held_insert, a1d3557): after
  held_correction a row at each held point, its frequency the held one, the ramp's rows within 1 mV of
  it left out, held points within 0.5 mV one point; the loop bench passes the preset's Newton-step run
  too. Between the two held runs nearest vpre the model's slope is then their secant, the bench's
  kvco_ghz_per_v.
- **The PFD and pump as the loop drives them** (model_blocks.tcl job_pfd_loop, 1878505 and a09d157):
  the deck above at the loop bench's TMAX, the PFD held clear until half a period before a first,
  clearing cycle (as hold holds it), then six cycles with ref ahead of fb by -8 .. +8 ps; each cycle's
  phase error, delays, pulse widths and net charge (pfd_cycles), the charge fitted against e with its
  kink where the pulses rise together (pfd_balance); loop_params takes t_pfd_dly, t_pfd_rst, q_rst and
  q_rst_v (the pin's level, vpre) from it, about 75 to 100 CPU-s a corner. The model's q_x takes the
  pump's DC currents at q_rst_v. The model bench keeps deck_pfd (its folder has no q_rst_v: vmid).
  The fit's figures on 7c4bcf3's netlists at the loop bench's vpre: q_rst -0.0403 / -0.0958 / -0.0129
  fC, balance +0.75 / +1.50 / +0.28 ps at tt / ss_hot / ff_cold (the transistor loop's charge balance
  +0.27 / +1.59 / +0.99 ps), the cycles' scatter about the fit 0.005 / 0.008 / 0.016 fC.

## Result
The loop bench (`signoff sim signoff/avrin.toml loop --corner C`, 2026-12-22, clones of this tree at
1e0833f (tt), 61f3d8d (ss_hot) and a09d157 (ff_cold), whose code is the same but for 61f3d8d's
refactor, which leaves the decks' text as it was): model_error_pct **1.776 / 1.610 / 1.864 %** at tt /
ss_hot / ff_cold, the largest gap 1.78 / 1.61 / 1.86 ps at 36 / 72 / 36 ns after the first reference
edge at the PFD, against 4.30 / 5.33 / 6.00 % on 7c4bcf3. Every other figure that the bench prints (band,
vpre, settle_ns, wander, static phase, fout, spur, power, duty, the charge balance, the starts) is the
7c4bcf3 run's to the digit at every corner; only CPU times differ. The model's block runs took 123 /
114 / 137 CPU-s (50 / 41 / 53 before: job_pfd_loop's two runs), the bench 1185 / 1123 / 1647 CPU-s
(1184 / 1120 / 1535; its fixture and main runs vary from run to run with the machine's load).
Before those runs, the model's step run again on the three runs of 7c4bcf3 (their transistor records
and starts) with its folder measured again by the new loop_params on copies of the runs' netlists
(scratch runs) gave 1.75 / 1.61 / 1.92 %.

## What is left (the loop bench's runs above)
- **Static:** over 200 ns on the model sits at +0.66 / +1.86 / +0.93 ps, the transistors at -0.53 / +1.05
  / +1.45 ps. Of that, the loop-drive deck's balance lies +0.48 / -0.09 / -0.71 ps from the transistor
  loop's own: within what the 5 ps step leaves uncertain (a first scratch deck of the same PFD at tt,
  its cycles in another order after a 7 ns first pulse, read 0.031 fC, 0.6 ps of the pump's current,
  off the fit at e = -0.27 ps, its other cycles within 0.007 fC); the rest is the transistors' own tail, their mean
  less their charge balance, -0.76 / -0.61 / +0.53 ps, C1 drifting -0.12 / -0.10 / +0.09 mV/us, which the
  model, started the same way, does not follow.
- **The pulses' gain near lock** (the loop-drive deck, scratch runs): the charge's slope against e over -8 .. +8 ps is 54.0 / 64.1 / 45.5 uA
  (up the longer pulse) where the pump's DC current, which the model uses, is 51.1 / 60.0 / 46.2 uA; over
  0 .. 100 ps at tt it is 51.0 uA (5.09 fC at e = +100 ps). The transistors' loop closes faster than the
  model's in the last part of the step at tt and ss_hot (the gap -0.7 to -1.4 ps from 32 to 96 ns) and
  more slowly at ff_cold. Not modelled: the model's pump has no charge that grows with a pulse's width
  other than its DC current.
- **The transistors' own scatter:** about a smooth response (a quadratic over 7 cycles) their phase error
  departs by up to 0.28 / 0.18 / 1.12 ps from cycle to cycle (7c4bcf3's records, the same to the digit in
  the runs above); at ff_cold that is most of the largest gap.
