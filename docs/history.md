# Avrin: history of the README's records

What the README said of earlier runs, attempts and costs, moved here from README.md as it stood at
commit f349d4f so that the README keeps to what a user needs first. Each paragraph is as the README
gave it: its figures name the run that made them (commit, bench, corner; transistors or model), and
many of them are of circuits before the present ones (the commit named says which). The present
figures are in the README (the last `.ci/run` it names) and in the cell notes (cells/*.md).

## State, as the README's opening gave it

- The oscillator's fine tuning: Kvco/f within about +-33 % of 61 %/V wherever a band holds a target, at
  every corner; it spanned 2.4 to 161 %/V with the first varactor (one DC-coupled pair), and the loop
  filter and pump were retuned to it (cells/varactor.md).
- The pump's current under mismatch (the one row missed in the `.ci/run` of 96bf676): the bias and the
  pump's reference mirror share the error about equally, and three attempts are recorded
  (docs/failures/mismatch-bias-core.md).
- A 1 GOhm node shunt stays in the noise estimate's frozen .noise points; the loop's and the oscillator's
  transient runs carry none.

## The model's worst cases and the gain spread (older runs)

**The model's worst cases** (the model bench in the CI run of be10c37, on the single-device pump and
bias; not read again from the later run):
- **Least bandwidth**: N = 10, band 3 at tt; N = 10, band 7 at ss_hot; N = 12, band 5 at ff_cold.
- **Most bandwidth**: N = 18, band 12 at tt; N = 16, band 14 at ss_hot; N = 18, band 10 at ff_cold.
- **Most peaking**: N = 10, band 6 at tt; N = 16, band 14 at ss_hot (vctrl 0.170 V); N = 12, band 5 at
  ff_cold.
- **Random jitter**, at tt (model, an estimate): 3.45 ps. The ring is 73.6 % of the variance, the bias
  23.5 %, the loop filter 2.2 %, the pump 0.35 %. The ring's own noise is 12.0 dB above the ring bound
  7.33 kT/P.

**Gain spread**: icp kvco / N, over every corner, ratio and band that holds N x 250 MHz, spans 1.38
times at tt (the model bench on commit cc0d10d, before the retune). Over the three corners the
bandwidth spans 4.69 to 8.29 MHz, where an earlier estimate on the first varactor (one DC-coupled pair,
cells/varactor.md; the run it was made from is not recorded) gave about 1.2 to 35 MHz.

## Costs of earlier runs

The `.ci/run` of 96bf676 (5584 s, 34099 CPU-s) against earlier ones: against the `.ci/run` of 5a5886f
(6025 s and 28490 CPU-s) the wall is under and the CPU 5609 s over. Against the `.ci/run` of
d69e777 (5186 s, 28997 CPU-s) there are two differences:
- that run's loop bench at ff_cold stopped early, where 96bf676's ran whole (3050 s);
- its halved-diode fault could not be judged, where 96bf676's four faults all ran.

The mismatch bench's seeds cost about twice the nominal's: their decks hold every array as its units, 799
in the ring deck against the nominal's multiplicity-m instances. A seed's ring deck ran 95 CPU-s against
the nominal's 50 (seed 5 and seed 0 of the run of d69e777, rerun alone).

The `.ci/run` on a clean clone of 4859de0 (2026-12-22, an empty HOME, CI=true; its first 40 minutes
beside the faults group of another run): SIGNOFF PASS, 5181 s of wall and 27,688 CPU-s; spec group 3958 s,
faults 1095 s. The benches' own CPU: vco 1352 / 1263 / 1632 s (tt / ss_hot / ff_cold), loop 2328 / 2222 /
3039 s (the loop at ff_cold 66 minutes of wall), mismatch 7578 s (56 minutes, 4 seed processes), model
1490 / 1066 / 1976 s, flow 573 s. The run of c3fefe6 (the same code but signoff/pending): 5814 s of wall,
29,222 CPU-s. In that run the model's agreement was 4.30 / 5.33 / 6.00 % and cold_start 2.963 / 3.459 /
3.579 us, before the model's PFD and pump were measured as the loop drives them
(docs/failures/model-agreement-pfd-drive.md) and before the filter's third hold switch
(docs/failures/filter-preset-into-search.md).

The `.ci/run` on a clean clone of 9894128 (2026-12-22, an empty HOME, CI=true, alone on the machine, at a
load of 11 to 14 from the benches' own counts of ngspice processes): SIGNOFF PASS, 2708 s of wall and
14,524 CPU-s; tests 1609 passed, spec group 1972 s, faults 670 s. The benches' own CPU: vco 692 / 629 /
868 s, loop 1343 / 1328 / 1662 s (main runs 816 / 809 / 1079, fixtures 340 / 320 / 388), mismatch 3687 s
(balance runs 2675), model 825 / 556 / 974 s, flow 258 s; the loop at ff_cold 1825 s of wall. The run of
3815e78 (docs only changed): 2478 s, 13,558 CPU-s, the same values.csv. These are the record before the
cuts of docs/failures/ci-time.md ("The sign-off's cost cut by a quarter").

## The `.ci/run` of d4e15a0 (the record before dc6e5b3's)

As the README gave it before the `.ci/run` of dc6e5b3 (this tree's circuits less the pump buffer's
64-fin mirrors, band 0's own pair and the band rule by the margin left; the oscillator bench's lock
points from its ramp's curves). The benches' CPU (9894128's in brackets):

| bench | what one corner runs | CPU-s |
|---|---|---|
| vco | 16 bands, every deck warm-started (the ring from its balanced operating point kicked by 1 fC, vbn and vcm held at their operating point until 1.5 ns, the cap bank's off-bit nodes where the band's step run found them: docs/failures/vco-cold-start-kick.md, docs/vco-ramp-check.md) at reltol 1e-3 with the band and en pins damped (docs/failures/vco-ff-cold-b01-step.md): a run with the control held at its low end, stepped in 50 ps to its top and held (f_lo, f_hi), then mid control at vdd -1 % and +1 %, each held after a 2 ns settle (5.5 ns where a bank bit is off for the first time); then at each ratio's lock point (N = 10..18: the band the logic's rule picks and the control where f = N x 250 MHz) vdd -1 % and +1 % | 434 / 414 / 496 (692 / 629 / 868) at tt / ss_hot / ff_cold |
| loop | the fixture's band search and preset (up to three runs side by side; the oscillator with the divider's input stage and the counter's clock load, not the counter: docs/failures/fixture-counter-cut.md; the preset's last two runs read the frequency over 48 cycles from four edges and end in a second, secant step; vbn and vcm started where the running ring holds them: docs/failures/loop-ff-cold-vbn-creep.md), the bias's vmid, the reference path, two pre-runs of the whole PLL to the divided clock's first edge, the main run from the second pre-run's start in steps until settled and 32 cycles more, then the model's block runs at its band and the model's run on the same step | 1121 / 1053 / 1402 (1343 / 1328 / 1662): main runs 754 / 691 / 979 (816 / 809 / 1079), fixture 211 / 196 / 242 (340 / 320 / 388), pre-runs 46 / 54 / 59 (58 / 64 / 66), model 108 / 111 / 121 (128 / 133 / 128) |
| mismatch | at tt: the lock point on the nominal fixture, then 21 seeds (0 nominal, 1..20), as many seed processes as the machine has cores: the PFD and pump's zero-charge offset with their bias, the reference path and the divider's edge (the reference and the divider's clock as current sources with their source resistance, the kit cells on vdd: docs/failures/mismatch-balance-newton.md); the ring's start at the lock point, its buffer loaded by div2_tspc and the counter's clock load; the pump's DC currents; each seed prints its decks' CPU and the shunt each ran with | 2397 (3687): balance runs 1476 (2675), rings 733 (763), lock point 129 (208) |
| model | the block runs (the oscillator's curves in every band that can hold a target, 2 ns settles; held pairs read over 8 whole periods, an even count: docs/failures/model-held-odd-periods.md; the pump, PFD, divider, filter, vmid port, pushing; the control path's AC run over the measured bands), the small-signal figures, five cold starts, and at tt the noise runs | 744 / 427 / 721 (825 / 556 / 974) |
| logic | the loop model's own test, 20 cases around it, the reset test (Icarus) | 12 (no corners) |
| flow | the stock ORFS asap7 flow on avrin_ctrl, then OpenSTA at the slow and at the fast corner | 250 (258; no corners) |


The faults rerun their rows' benches (the `.ci/run` of d4e15a0, each bench's own CPU-s; the same catches
at the same figures as in that of 9894128 but the mirror's bandwidth, 16.49 MHz there): the crossed pump
(`pump_up_dn_crossed`) the loop bench at tt, whose divided clock slipped a cycle 108 ns after the step,
caught by lock_tt at 4000 ps of wander (563 CPU-s, 784 in 9894128's; no model run beside a lost loop);
the doubled mirror (`pump_mirror_doubled`: the pump's source N1 and its replica NR1 drawn with twice
their units, 74 and 148, on bias_cgm's vbp) the model bench at tt, whose pump run gave 101.43 µA against
51.14 clean (N = 16, band 11) and bw_mhz 16.535 MHz against 7.2 to 8.8, caught by bandwidth_typical (685
CPU-s, 828 before; it stands where the halved mirror diode stood before the pump's source took its gate
from vbp); the logic fault (`logic_lock_after_six`) the logic bench, caught by logic_bench (1 check
failed); and the layout fault (flow/config.mk's hold margin written -20 ps, `flow_hold_margin_sign`) the
flow, caught by flow_hold_fast at -0.0127 ns against 0.0191 ns clean (253 CPU-s), as in a configuration
cut to the flow bench and that fault (a clone of 9e7a4ac, not committed; flow/README.md). It replaced a
fault that left the SDC's early derate out, which moved only the derate's read-back and no layout row.

**`.ci/run` on a clean clone of d4e15a0** (this machine, 8 cores, 2026-12-22, an empty HOME, CI=true,
nothing else running on the machine): **2045 s of wall time and 10,810 CPU-s** (/usr/bin/time's user and
system time of .ci/run and its children; .ci/run's own line gives the same), SIGNOFF PASS (Results). The
tests took about 80 s, the spec group 1470 s, and the faults, all four caught, 496 s. The longest bench
by wall was the loop at ff_cold, 1470 s (the spec group's whole length); the benches' own CPU is in the
table above: vco 1344, loop 3576, mismatch 2397, model 1892, flow 250, faults 1501 CPU-s (the loop,
over its three corners, the most; the mismatch bench the most of one bench run). Against the
`.ci/run` of 9894128 (the same circuits before the cuts, 2708 s and 14,524 CPU-s) that is 75 % of the
wall and 74 % of the CPU: the cuts reach 26 % of the 40 % that was aimed at (what each cut saved, what
was tried and not kept: docs/failures/ci-time.md, "The sign-off's cost cut by a quarter"). Both aims,
60 minutes and 17,000 CPU-s, are met (earlier runs' costs: docs/history.md). The `.ci/run` of 55f5f63
(the same benches and circuits; README, docs and comments changed), on a clean clone under the same
conditions: SIGNOFF PASS, 2221 s and 12,166 CPU-s, every value of its values.csv identical to
d4e15a0's; every bench's CPU 12 to 17 % above d4e15a0's at the same load (8 ngspice processes at most,
a median load of 9.2), so this machine's own speed varies by that much between runs.

On a 2-core machine (an estimate from these runs' figures, not run there): their 10,810 and 12,166
CPU-s over two cores are about 90 and 101 minutes; the critical path is far shorter (the longest bench, the loop at ff_cold,
1402 CPU-s, is 23 minutes on one core, and the tests' 80 s run on one), so the CPU total sets the wall:
about 90 to 101 minutes, inside CI's 120, above the aim of 60. Every ngspice run holds one of the
machine's slots, so such a machine runs two at once, not the benches' own counts.


## Known issues as the README gave them at f349d4f

The items below are the README's Known issues before the split, in full, with the history that each
carried (attempts, reverted commits, earlier runs). Some figures in them were stale at f349d4f: the
stretch row of random jitter was met (2.793 ps, the `.ci/run` of 96bf676), the CI cost quoted was that of
d69e777 (96bf676's: 5584 s, 34099 CPU-s), the reference spur at tt read -82.2 dBc in 96bf676's run, and
the pump's and bias's units are 86 and 283 (their netlists), not 83 and 101. The README now says so.

- **Random jitter is met by an estimate only.** rj_ps is the model's estimate (the ring's ISF and
  .noise on the transistors, combined through the model's closed loop), not a transistor transient.
  It is met since bias_cgm's vbn leaves through a 50 kOhm / 10 pF filter (318 kHz at tt) with a
  start-up bypass; the bias draws 23.9 uA more for the filter's follower (cells/bias_cgm.md). The
  first filter, 500 kOhm / 2 pF, was withdrawn: its DC drop from the users' gate leakage moved the
  ring's bias (docs/failures/bias_vbn_filter.md). The stretch row (3 ps) is missed.
- **Only the loop bench's model corrects its curve.** The loop bench corrects its band's ramp curve
  to the fixture's held runs; the ramp's averaged passes lay up to 0.57 % under held runs at ff_cold.
  The model bench's curves of every band keep the ramp's shape. Both benches drive vmid from the
  bias's measured port (docs/failures/model-agreement-vmid-ramp.md).
- **The loop's zero is low** (R1 C1 = 403 ns at tt with R1 5.1k, C1 79p). A start off in
  frequency, or a phase step, leaves a slow tail that the loop works off only over hundreds of ns:
  with a 300 ps step, the judged window held about -10 ps of tail at every corner and C1 still fell
  1.3 to 1.7 mV/us there. The loop bench now starts C1 where the loop will end (the slow mode's
  offset, -0.50 / -0.43 / -0.61 mV for the 100 ps step at tt / ss_hot / ff_cold, from the bench's own
  pump current, oscillator gain and filter: benches/lib/pll_run.tcl, slow_mode_start), steps the
  reference by 100 ps, and calls the loop settled after 16 cycles within 10 ps with C1 drifting at most
  0.3 mV/us over them; it prints the charge-balance static phase beside the measured one
  (docs/failures/loop-step-tail.md). The test can still fire while C1's drift crosses zero on the way
  back from the undershoot: the judged window of the loop bench's own runs held -0.8 ps (tt) and
  +1.6 ps (ff_cold) of tail against the charge balance. A test on the whole filter's charge balance
  (commit 22d70dc, reverted in b6af6c8) settles later (about 340 ns of run at tt against 272) and has
  not run whole.
- **CI is over its aims**: 5186 s and 28997 CPU-s in the `.ci/run` of d69e777 (see the costs above). On a
  2-core machine the CPU total would take longer than CI's 120 minutes (an estimate from the CPU
  total, not run there).
- **The cold start's model** drives vmid from the bias's measured port (a DC sweep). It leaves out
  the bias's own start (the model's en is an edge, the bias a DC port), which the logic's BIAS_WAIT
  (1 us) covers in the transistor runs of bias_start.sp: vbn within 2 mV 129 to 232 ns after en.
- The operating point of decks holding the divider and the whole PLL is found with a node shunt, in
  a one-step finding run; the run itself then carries no shunt, the divider's, PFD's and kit cells'
  nodes started from the finding run (.ic) and the analog nodes solved afresh (.nodeset). A shunt left
  in the runs had drawn about 170 nA from vctrl's nodes in lock (2.2 nA without one: benches/unit/
  vctrl_draw.sp), about 12 ps of static phase at tt from the bench alone
  (docs/failures/node-shunt-current.md). Where that start does not serve, the fallbacks (every node
  held, ngspice's own operating point, then a shunt in the run) each print a note.
- The oscillator bench loads the divider's out_buffer with the divider's input stage (div2_tspc) and
  a capacitor for the counter's clock input, not the whole divider (docs/vco-ramp-check.md).
- The logic's bench closes its loops around a real-number model whose filter and pump numbers are
  written in tb/loop_model.sv; tb/run_logic.tcl stops when they differ from cells/loop_filter.sch and
  model/bhv_charge_pump.sp, so a change of the filter or the pump must update them in the same commit.
  Its model keeps the PFD's tt times at every corner, and vmid at vdd - 0.35 V (tb/README.md).
- The logic's lock detector counts its seven clean cycles from 64 cycles after hold falls
  (PULL_IN_WAIT): without that wait the logic's bench saw a false lock during the pull-in at ss_hot
  (docs/failures/logic-false-lock.md). A register write in the first two reference edges after reset
  is lost (rtl/README.md).
- The flow's route figure is the detailed router's own marker count; the kit's DRC deck and LVS were
  not run on the logic's GDS (flow/README.md). Hold at the fast corner is met by about the flow's
  20 ps hold margin.
- The filter's unit bench was not rerun at the retuned values (cells/loop_filter.md); the pump's DC and
  pulse benches were rerun on its unit-array form at the three corners (cells/charge_pump.md); the loop
  bench's and the model bench's runs are of the present cells.
- The design flow's swap runs (docs/swap.md) found, in the benches, and left open: with the
  behavioural vco the fixture and reference-path decks run their transient twice (their .meas lines
  and a .control run), and the second pass prints "failed" measures that the runner does not flag;
  nothing checks that no divided edge reaches the PFD before the first reference edge. None of these
  is on the sign-off's path (AVRIN_BHV is empty there).
- settle_ns is the first cycle of the first 16 in a row within 10 ps peak to peak with C1 drifting at
  most 0.3 mV/us over them, found as the run goes (benches/lib/pll_run.tcl), not the loop design's
  "stays within to the end"; the two are not comparable.
- The loop bench's pre-run (the whole PLL with the reference low, until the divided clock's first
  edge, about 7.3 ns) is a run of its own, not folded into the main run: folding it would keep hold
  high until that edge, and hold's switch then drags vctrl toward vmid (-37 mV from the preset at tt
  when hold fell late) before the first comparison (docs/failures/loop-hold-kick.md).
- The reference spur reads about -74.5 dBc at tt on the loop bench's present start (-89.5 in the CI run
  of be10c37 on the old start and a 300 ps step), far inside -35; the cause of the move was not looked
  into.
- **The short mismatch run misses one row.** Bench `mismatch` (benches/mismatch.tcl, at tt, 20 fixed
  seeds, 15 mV sigma on every transistor instance, the arrays as their units) meets the static phase
  error under mismatch (23.47 ps worst on 1ed66ed, 18.98 ps in the `.ci/run` of d69e777, against 40)
  and the ring's start (0 of 20 seeds, both runs), since the bias core holds 8 times the units
  (1ed66ed) and the ring's tails are units at half the density (cb525b7). The pump's current is off
  its value without offsets by up to 39.81 % (1ed66ed; 41.06 % in the `.ci/run`, 6 of 20 seeds beyond
  25 %), against 25 %: seeds 5, 12 and 17 move up and down together (the bias's or the pump's
  reference mirror, not split), seed 10 is the pump's own up/down imbalance. The row stands in
  signoff/pending with its three attempts (docs/failures/mismatch-bias-core.md).
- The pump's and the bias core's matched devices are arrays of unit devices drawn as one instance of
  multiplicity m (cells/charge_pump.md, cells/bias_cgm.md); only the mismatch writer
  (benches/lib/mismatch.tcl) expands an instance of m = n into n units, each with its own offset, so
  the nominal benches simulate 40 and 43 instances where the units are 83 and 101 (both forms give the
  same currents within 2e-4 %: benches/unit/cp_mform.tcl at tt).
- **The whole loop under mismatch (`make loop_mc`) ran once on this tree, and one seed of five ran
  with a node shunt.** `make loop_mc` on a clean clone of a1ab20f (2026-12-21, tt, transistors, 15 mV
  sigma on every transistor unit, 1020 units a seed; benches/loop_mc.tcl): each seed found its own band
  and preset on fixture decks run on its own devices, then ran the whole loop from there with no phase
  step, as the loop bench settles it. The nominal: band 11, preset 0.3211 V.

  | seed | band | preset (V) | from nominal (mV) | static phase (ps) | wander (ps) | spur (dBc) | fout (ppm) | end |
  |---|---|---|---|---|---|---|---|---|
  | 1 | 11 | 0.3706 | +49.5 | 1.41 | 2.08 | -67.4 | 11.5 | not settled by 400 ns (C1 -1.33 mV/us) |
  | 2 | 11 | 0.3270 | +5.9 | 15.69 | 0.03 | -74.5 | 2.0 | settled at 52 ns |
  | 3 | 10 | 0.3626 | +41.5 | **38.81** | 1.40 | -52.4 | 14.3 | not settled; a 0.3 GOhm node shunt in the run |
  | 4 | 11 | 0.3563 | +35.3 | 8.47 | 2.00 | -75.9 | 13.0 | "settled at 4 ns", but still falling (below) |
  | 5 | 11 | 0.2768 | -44.3 | 10.34 | 0.22 | -69.4 | 1.6 | not settled (C1 -0.31 mV/us) |

  The worst, 38.81 ps at seed 3, is not that seed's own figure: no operating point of its decks was
  found without a shunt (its source stepping stalls at 0.30 V of supply with the divider's out_buffer's
  offsets; docs/failures/loop-mc-seed-op.md), so its loop ran with 0.3 GOhm on every node, and that
  shunt's current on the control nodes is of the order of the figure itself: 1 GOhm drew 171 nA there
  at tt, +12.4 ps of static phase (docs/failures/node-shunt-current.md), so 0.3 GOhm would give about
  +41 ps (an estimate, scaled, not run). Its fixture runs too had a shunt, and picked band 10 where a
  shunt-free start of the same die picked 11. Seeds 1 and 5 had not settled by the 400 ns limit; their
  figures are their last 32 cycles. The phase error read every 8 cycles (loop_phase.csv):
  - seed 2 is flat at 15.7 ps from 64 ns on;
  - seed 5 is within 0.5 ps of -10.5 ps from 100 ns on;
  - seed 1 rises by about 0.5 ps every 32 ns to the end (-4.6 ps at 32 ns, +2.5 ps at 533 ns);
  - seed 4 peaks at 10.0 ps and falls by about 0.5 ps every 32 ns to 7.5 ps at its end. Its settling
    test fired at 4 ns because its whole swing stays within the test's 10 ps: for a run with no phase
    step, whose offset to settle to is under 10 ps, that test does not tell a settled loop from a
    moving one. So seed 4's 8.47 ps, like seed 1's, is not where the loop ends. The seeds' draws are not the short mismatch bench's seeds of the
  same numbers (each deck draws in its own order), so the two runs are not compared seed by seed. Cost:
  24,828 CPU-s (seeds 2,950 to 6,872; their fixture runs 602 to 959), about 116 minutes of wall with five
  seed processes and the nominal's. The row static_phase_error_mismatch is judged in CI on the short
  mismatch bench.
- **The cap bank's off bits sit at vss, and swing about 0.1 V below the off switches' gates** each cycle
  at ss_hot, so the off switches conduct a little: 1.3 uA at the peak against the ring's 492 uA tail,
  with no drift or noise measurable from it (benches/unit/capbank_off.sp). Biasing them at vdd (commit
  dc02563, reverted in c4abe12) stops that, but puts 0.83 V across the off devices at ff_cold, 13 %
  over the highest supply, and moved the high bands enough that the loop's peaking at ss_hot read
  1.5225 dB against 1.5 (the model bench on that bank); so the bank stays at vss
  (docs/failures/capbank-off-bias.md).
- **Supply pushing where the loop locks** is met at every corner since the ring's tail stack runs at
  half the current density (cb525b7): 0.1487 %/% at ss_hot at the lock points (0.2687 before), 0.0139
  at tt. With the replica at 6 units it read 0.0526 at ss_hot, but the loop's typical bandwidth then
  left its window (docs/failures/bandwidth-typical-ring-bias.md), so the ring runs at 5 units
  (docs/failures/vco-pushing-lock-ss.md has the attempts).
- **The model's agreement with the transistors has less margin at ss_hot**: 13.06 % there in the
  `.ci/run` of 96bf676, against 20 %; 4.33 % at tt and 3.09 % at ff_cold (17.09 % at ff_cold on the 6u
  ring of 7a3b409, whose replica ran the ring at 6 units). Not looked into: the filter's C2 pole near 39
  MHz and the held-step gains are the changes that the model's loop took with it.
- **The model's divider block in the loop bench ran with a node shunt** of 1 GOhm at tt in the
  `.ci/run` of d69e777: the deck guessed its counter's state while the rest of the divider was held.
  Since b3455d3 a held node that the deck guesses is held at the finding run's value, and the block
  started without a shunt at every corner in the `.ci/run` of 96bf676
  (docs/failures/model-divider-start.md).
- Not built: the doubled-wire-load report (`make wire2x`, not run yet); the datasheet (docs/datasheet.md)
  is written on the CI run of be10c37 and waits for that report's column (signoff/pending).
