# The swap series: from the behavioural loop to the transistor loop, one block at a time

The design flow closes the loop on behavioural blocks first (model/bhv_NAME.sp, with the
transistor blocks' ports), then puts each block's transistors in its place, one at a time, and
runs the loop again after each swap. A run whose figures move at a swap points at that block.
The loop bench (benches/loop.tcl) takes the list of blocks that stand as their models from
AVRIN_BHV; the all-transistor run is the loop bench's own (AVRIN_BHV empty).

Every figure below is from **mixed decks**: the blocks named in the second column are the model
(model/bhv_*.sp, defaults brought to the transistor blocks' figures at tt, model/README.md), the
others are transistors (schematic netlists with junction areas and wire loads); the bench's
reference buffers, clock-root buffer and inverters are the kit's cells in every run. None of
these runs is a sign-off run, and none is the transistor loop's figure.

## Runs

Date: 2026-12-19, tt (0.7 V, 25 C), one thread a run, the bench's defaults: N = 16, 300 ps
phase step, AVRIN_SETTLE_NS not set (400 ns, then 32 reference cycles), largest step 5 ps.
Each run has its own configuration, build/swapK.toml (scratch, not committed: the loop bench of
signoff/avrin.toml with its cells, `[library]` as there, minutes = 90), and its folder
build/signoff/swapK.sim.loop/spec/loop/tt/; the figures are those its command.log printed. Each ran from
the project's root, in its working tree of 2026-12-19 (the series was committed at 9cb5f57; the
commit each run's tree stood at is not recorded):

    AVRIN_BHV="LIST" timeout 5400 signoff sim build/swapK.toml loop --corner tt > build/swapK.out 2>&1

| run | AVRIN_BHV (blocks behavioural) | swapped in at this run |
|---|---|---|
| 0 | pfd charge_pump loop_filter vco out_buffer divider bias_cgm | (all behavioural) |
| 1 | pfd charge_pump vco out_buffer divider bias_cgm | loop_filter |
| 2 | pfd vco out_buffer divider bias_cgm | charge_pump |
| 3 | vco out_buffer divider bias_cgm | pfd |
| 4 | vco out_buffer divider | bias_cgm |
| 5 | vco out_buffer | divider |
| 5b | vco out_buffer | (run 5 again, on run 6's bench) |
| 6 | vco | out_buffer |
| all transistors | (empty) | vco: the loop bench's own run |

The order is the one planned; no swap needed another block first.

## Figures

| run | blocks behavioural | band | vpre | in_lock | settle_ns | wander_ps | static_phase_ps | fout_ppm | power_mw | sim_ns | cpu_s_per_ns |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | pfd charge_pump loop_filter vco out_buffer divider bias_cgm | 11 | 0.3915 | 1 | 52 | 9 | 6.21 | 46.1 | 0.0007939 | 535.5 | 1.67 |
| 1 | pfd charge_pump vco out_buffer divider bias_cgm | 11 | 0.3915 | 1 | 92 | 6.76 | 6.08 | 50.8 | 0.0007991 | 535.2 | 1.44 |
| 2 | pfd vco out_buffer divider bias_cgm | 11 | 0.3915 | 1 | 52 | 4.94 | 5.44 | 45.2 | 0.1932 | 535.2 | 1.06 |
| 3 | vco out_buffer divider bias_cgm | 11 | 0.3915 | 1 | 164 | 3.89 | 3.99 | 32.6 | 0.1978 | 535.1 | 2.29 |
| 4 | vco out_buffer divider | 11 | 0.3915 | 1 | 172 | 6.07 | 3.91 | 30 | 0.2871 | 535.1 | 2.33 |
| 5 | vco out_buffer | 11 | 0.3918 | 1 | 200 | 3.85 | 4.71 | 31.2 | 0.3025 | 539.2 | 3.44 |
| 5b | vco out_buffer | 11 | 0.3919 | 1 | 52 | 2.18 | 2.64 | 18.6 | 0.3023 | 539.0 | 3.41 |
| 6 | vco | 11 | 0.3917 | 1 | 52 | 2.09 | 2.6 | 17.4 | 0.4365 | 539.0 | 3.88 |
| all transistors | none | 11 | 0.3892 | 1 | 348 | 8.34 | 16.9 | 67.9 | 1.907 | 538.9 | 5.17 |

The all-transistor row is the loop bench's run at tt in CI (`.ci/run` on a clean clone of commit
304652c, `signoff run signoff/avrin.toml`, 2026-12-19), transistors throughout. Its preset comes from
the oscillator fixture's transistor runs (0.389 V) while the behavioural vco of runs 0 to 6 was fitted to
the oscillator bench (the loop locks near 0.392 V in them); the transistor loop locks near 0.401 V, and
the 12 mV between its preset and its lock point is the slow tail that its larger settle_ns, wander and
static phase show (docs/failures/loop-ss-hot-drift.md: the oscillator slows for tens of ns after its
start, which the fixture's short runs do not see).

Since this series the cap bank got bias resistors on its off bits (the cause of that slowing,
docs/failures/loop-ss-hot-drift.md) and the loop bench's main run ends once settled and 32 cycles
more (docs/failures/ci-time.md). The transistor loop at tt then gave (CI: `.ci/run` on a clean clone
of commit 2211996, 2026-12-19): band 11, preset 0.359 V, settled from 56 ns, wander 0.54 ps, static
phase 3.9 ps, 6.3 ppm, 1.91 mW, in a 320 ns run. The behavioural blocks were not refitted and the
series was not run again, so runs 0 to 6 are not comparable with that figure.

Run 5b is run 5's deck again on the bench that run 6 used (see below), so that the out_buffer's
swap (5b to 6) compares like with like.

Reading the table:
- **power_mw** counts only the transistor blocks: the behavioural blocks draw (almost) nothing
  from the PLL's supply (their sources return to vss). It is not the PLL's power in any row.
- **wander_ps, static_phase_ps, fout_ppm in runs 0 to 4** carry the model's time-step floor:
  the behavioural divider reads its clock, and the behavioural PFD its inputs, through XSPICE
  adc_bridges, which see a crossing at the first time point after it, up to one step (5 ps) late.
  The phase error then sits on one of a few levels about 4.5-5 ps apart and jumps between them
  (run 0, last 32 cycles: -7.1 ps for 24 cycles, then -2.5 ps); one jump in the 32-cycle window
  is 4.5 ps / 128 ns = 35 ppm. These figures are not the loop's; they bound it.
- **settle_ns** is the bench's: the first cycle from which 32 cycles stay within 10 ps peak to
  peak, counted from the first reference edge.
- Runs 0, 1 and 2 follow the same phase-error path to within a few ps (+300, +199, +94, +24, -7,
  -19, -24 ps at every third cycle, then a slow return): the transistor loop filter and charge
  pump stand for their models. With the transistor PFD (run 3) the first cycles differ (+300,
  -27, -96, -77, -52 ps at every third cycle) and settling takes 164 ns instead of 52; the PFD
  came out of the operating point with up high (pfd_start_state = 1), whose charge the bench
  takes out of the preset (start_charge_mv = 1.18), while the behavioural PFD starts idle.
- With the transistor divider (run 5) the divided clock first rises at 7.57 ns instead of 3.5 ns,
  the PFD's power-up charge is larger (start_charge_mv 4.45 against 1.18), the first undershoot
  deeper (-150 ps against -95 ps) and settling longer (200 ns). Run 5 has no XSPICE block: its
  last 32 cycles are a smooth slow return from -6.8 to -3.0 ps (the filter zero's tail, R1 C1 =
  248 ns), so its wander and fout_ppm there are that tail still running at the end of the
  400 ns + 32 cycles, not the time-step floor.
- Run 6 (the transistor PFD started with both flip-flops clear by the bench, every block
  transistors but the vco) follows runs 0 to 2 to within 5 ps a cycle: +300, +197, +89, +22, -8,
  -21, -22 ps at every third cycle, and settles in 52 ns like them. Its last 32 cycles are the
  same smooth tail (-3.7 to -1.6 ps), without the time-step floor. Run 5b (run 5's deck on run
  6's bench) does the same (+300, +196, +88, +21, -10, -22, -23 ps; 52 ns; last 32 cycles -3.8 to
  -1.6 ps): the spread of runs 3 to 5 (first undershoot -95 to -150 ps, 164-200 ns) came from the
  PFD's power-up state on the earlier bench, not from the divider's or the PFD's transfer. From
  5b to 6 (out_buffer swapped) the figures move by 0.1 ps, 0.04 ps and 1.2 ppm; power_mw rises
  by 0.134 mW, the two transistor out_buffers.
- The preset (the bench's parabola through the fixture at 0.25 / 0.35 / 0.45 V and one check
  run): vpre 0.3915 V at band 11 in runs 0 to 4, 0.3918 V in run 5, 0.3919 V in run 5b, 0.3917 V
  in run 6; the check
  runs came within 825-1005 ppm of 4 GHz before the bench's last correction.

Other figures the runs printed (same command.logs): spur_dbc -66.4 / -65.1 / -67.8 / -68.0 /
-67.3 / -68.1 / -70.0 / -72.6 dBc (runs 0 to 5, 5b, 6); first_fb_ns 3.79 / 3.55 / 3.55 / 3.48 /
3.48 / 7.57 / 7.31 / 7.34; start_charge_mv -3.5e-5 / -4.8e-5 / -5.8e-5 / 1.18 / 1.18 / 4.45 /
-3.6e-5 / -2.0e-4; pfd_start_state 0 / 0 / 0 / 1 / 1 / 1 / 0 / 0; duty_error_pct 0.012 / 0.010 /
0.010 / 0.010 / 0.009 / 0.000006 / 0.004 / 0.071.

## What changed while the series ran, and the runs that do not count

- **Bench.** Runs 0 to 4 (started 00:38-00:54 UTC) ran the loop bench as committed in "Loop bench:
  node shunts and 5 ps step, parabola preset, PFD power-up charge taken out", with the oscillator
  fixture measuring over 8 cycles. Run 5 (started 00:59) ran the working copy of 00:56, which
  adds a .nodeset of 0 V on the reference chain to the PLL decks and tries the node shunts in the
  order 1e9, 1e10, 1e8, 3e9, 3e8 Ohm (before: 1e9, 1e8, 1e10). Run 6 (started 01:26) ran the
  working copy of 01:09, which also starts the transistor PFD with both flip-flops clear (.ic on
  its nodes yu and yd), where runs 3 to 5 let it come out of the operating point with up high and
  took that charge out of the preset. That working copy can no longer run a swap with the
  behavioural PFD (runs 0 to 2): the .ic names xpll.xpfd.yu, which the model has not, and ngspice
  stops with ".ic syntax error" (tried on run 0's pre-run deck, build/ictest, scratch).
  Run 5b (started 01:44) ran the same working copy as run 6; its three PLL decks' operating points
  needed the 1e10 shunt where run 5's converged at 1e9 (docs/failures/swap-pre-op.md).
- cpu_s_per_ns is CPU time of the main run per simulated ns; the machine ran 5 to 8 other ngspice
  runs beside these, so it is a planning figure only.
- **Model.** The behavioural divider's start (counter at 8, docs/failures/swap-divider-start.md)
  is in every run of the table. The oscillator's 750 Ohm output resistance
  (docs/failures/swap-vco-outputs.md) came after runs 0 to 5 and is in run 6 only; with the
  behavioural out_buffer as its load (no input current) it changes none of runs 0 to 5.
- **A first series** (00:04-00:40 UTC, the bench before that commit: linear preset between 0.25
  and 0.45 V, one pre-run; the divider starting at count 0) is not in the table. Its runs 0 to 3
  locked, but in runs 0, 1 and 2 the divider's first edge at 0.29 ns set the PFD's dn before the
  first reference edge and the loop slipped a cycle while acquiring (phase error +300 ps, +1.0 ns,
  +1.8 ns, -2.2 ns; vctrl from 0.415 V to 0.13 V), and its preset was about 1 % above 4 GHz; run
  3 (transistor PFD) had 24.5 ps of wander, 39.7 ps of static phase error and 193 ppm, the tail of
  that preset error still in its last 32 cycles. Runs 4 and 5 of that series were stopped when
  the divider's start was fixed; run 6 had not begun. Their logs are kept in build/swap_old/
  (scratch).
- **Failures met**: docs/failures/swap-divider-start.md (fixed in the model),
  docs/failures/swap-vco-outputs.md (run 6's operating point; fixed in the model),
  docs/failures/swap-pre-op.md (run 4's first pre-run and run 5b's decks needed another node shunt; open),
  docs/failures/swap-model-loop-stall.md (model/loop_bhv.sp stalls again at 0.8 ps; open).
