# CI did not finish within its time

Seen: the CI service stopped the run of `.ci/run` on the commits after 304652c at its limit of
7200 s, during the fault check. The same `.ci/run` on a clean clone here had taken about 2 h: the spec
group 3716 s (the loop bench at a corner up to 62 min of wall time), then the fault check 3585 s.

Cause: the loop bench ran a fixed 539 ns main run (400 ns of settling and 33 reference cycles) at
about 5 CPU s a simulated ns, at every corner; and a [[fault]] reruns its row's bench at every corner,
so the pump_up_dn_crossed fault ran three more loop benches of the same length, although the crossed
pump made the divided clock slip a cycle within about 50 ns and nothing after that could change the
verdict. Two short runs of the whole PLL before the main run had become one's work once the PFD
started clear (docs/failures/loop-preset.md).

Fix (benches/loop.tcl, benches/lib/ngspice.tcl, benches/lib/measure.tcl): the main run is one ngspice
transient run in steps of 4 reference cycles (ngspice's pipe mode: a breakpoint at the step's end,
then resume), and after each step ::avrin::meas::run_end reads the reference and divided edges so far:
once 32 cycles in a row lie within 10 ps peak to peak the run goes on 32 cycles more and ends, those
last 32 judged; at a cycle slip it ends once it holds 32 cycles, the last 32 (which hold the slip)
judged; 400 ns of settling and 33 cycles stay the longest run. One short run of the whole PLL remains,
for the divided clock's first edge (it still prints start_charge_mv as a check of the PFD's clear
start). The figures that these runs gave are in the README's table, from the CI run it names.

Result (CI: `.ci/run` on a clean clone of commit b5e835c, 2026-12-19, empty HOME, 8 cores): 3084 s in
all; the spec group 2180 s (main runs of 308 to 349 ns), the fault check 900 s (the crossed pump's run
slipped 36 ns after the step and ended at 140 ns). The run of commit 2211996 (the same figures): 3316 s,
the spec group 2360 s, the fault check 951 s. Still over the 30-minute aim.

Later (benches/loop.tcl, benches/lib/measure.tcl run_end): a run ends at the cycle slip itself, its
figures from the cycles it holds (judged_cycles, the slip among them, with a note line), and a run
counts as settled once 16 cycles in a row lie within 10 ps (8 were tried: docs/failures/
loop-settle-short.md), then runs the 32 judged cycles. Runs (transistors, `signoff sim ... loop`,
this machine shared with other runs): the crossed pump's run at tt slipped 36 ns after the step and
ended at 54 ns of simulated time (140 ns before), its bench 881 s of wall time in all; main runs
under the 8-cycle rule 223 ns (tt), 229 ns (ss_hot), 204 to 208 ns (ff_cold), and under the 16-cycle
rule, from the records of the 32-cycle runs, 255, 277 and 240 ns (320, 349 and 308 ns before).

## Where the CPU went in the CI run of be10c37

`.ci/run` on a clean clone of be10c37 (this machine, 8 cores, 2026-12-20): 5494 s of wall time, 23735
CPU-s. Each bench's share, from its run folders (build/signoff/avrin/spec/BENCH/CORNER and
build/signoff/avrin/faults/FAULT/run/spec/...): the benches' own CPU prints (vco and model `cpu_s`,
the loop's `cpu_s_per_ns` x `sim_ns` for the main run and `model_cpu_s`, the model bench's note of its
block runs' CPU seconds); the fixture's batch runs from ngspice's own "Total analysis time" in their
logs; the rest (the loop's short run, the cold starts, the noise runs, the oscillator bench's split
between its run kinds) from the run files' times (deck written to log closed), which on the loaded
machine read up to 1.5 times the CPU (the oscillator bench's runs sum to 2568 s against its cpu_s
of 1636 at tt), so those are upper bounds, and the oscillator bench's split is given as shares.
The rows sum to about 24500 CPU-s against CI's printed 23735 for that reason.

| bench | corner | run kind (runs) | CPU-s |
|---|---|---|---|
| loop | tt | main run, whole PLL, 424 ns at 6.75 CPU-s/ns (1) | 2862 |
| loop | tt | oscillator fixture: band search 4, preset 3 (7 runs of 15 ns) | 682 |
| loop | tt | short run of the whole PLL, 12 ns (1); vmid, reference path (2) | 130 + 7 |
| loop | tt | the model beside it: block runs (7) and the model's runs (2) | 81 |
| loop | ss_hot | main run 433 ns at 6.61 / fixture (7) / short / vmid, refpath / model | 2860 / 799 / 122 / 6 / 98 |
| loop | ff_cold | main run 412 ns at 7.63 / fixture (7) / short / vmid, refpath / model | 3144 / 791 / 138 / 5 / 83 |
| vco | tt | 16 bands: hold and ramp runs (16) 69 %, supply runs at vdd -1 % and +1 % (32) 31 % | 1636 |
| vco | ss_hot | the same runs, 71 % / 29 % | 1791 |
| vco | ff_cold | the same runs, 70 % / 30 % | 2004 |
| model | tt | block runs 685 (oscillator curves in 12 bands and 3 probes 517, pfd wide 63, supply steps 46, divider 37, pfd 21, pump, vmid, filter 2); cold starts, 5 side by side, 237; noise runs (21, tt only) 355; Python and the rest 56 | 1333 |
| model | ss_hot | block runs 672 (curves 487, steps 88, wide 50, divider 30, pfd 16); cold starts 203; the rest 95 | 970 |
| model | ff_cold | block runs 881 (curves 726, steps 52, wide 53, divider 30, pfd 18); cold starts 213; the rest 84 | 1178 |
| flow | - | the ORFS flow and the two timing runs | 660 |
| logic | - | the logic's bench | 10 |
| fault pump_up_dn_crossed | tt | the loop bench again: main run 103 ns to the slip (582), fixture (499), short (93), model (85) | 1266 |
| fault pump_diode_halved | tt | the model bench again | 1236 |
| faults flow, logic | - | the flow (644) and the logic bench (10) again | 654 |

By kind over the whole run: the loop benches' main runs 8866 (37 %), the oscillator bench 5431 (23 %),
the model benches 3481 (15 %), the fixture runs 2771 with the fault's (11 %), the faults' reruns in
all 3156, the flow 660. The main run and the fixture are the transistor PLL and the transistor ring at
a 5 ps largest step: their time points are set by that step (203 a ns: 5480 in 27 ns, the step
control never takes a longer one), and 86 % of their CPU is the devices' evaluation (ngspice's
"Matrix load time", 222 of 257 s in the first 27 ns of the main run at tt), 9 % the matrix's
factoring and solution (below).

## The simulator's speed: solver, largest step, the fixture's runs

Runs on decks copied from the CI run of be10c37 (loop/tt/pll_main.sp with its .tran shortened and a
`rusage all`, loop/tt/osc_*.sp, vco/tt/vco_b08.sp; ngspice 45 batch, one thread, transistors, tt),
this machine shared with other runs (CPU-s from ngspice's own timers, so a few tens of percent of
spread between runs of the same deck; the counts of time points and iterations are exact).

**Matrix solver.** KLU (`.options klu`) against the default Sparse on the whole PLL, the main deck's
first 27 ns: the same 5480 time points and 21658 transient iterations, every ref and fb edge at the
PFD's inputs within 0.002 ps and the pump's up and dn pulses within 0.003 ps, vctrl the same to 1 uV;
217 against 252 CPU-s (factoring and solution 9 against 22 s; the devices' evaluation, about 190 s,
is the same). The oscillator bench's band 8 deck: 48 against 52 CPU-s. Not taken: under KLU the
operating point prints "singular matrix" warnings (six nodes in the main deck, the divider's and the
buffer's in the fixture's and the oscillator bench's decks), which every bench counts as a failed
run; the fixture's run of band 8 at vmid then failed at a 1 GOhm and a 10 GOhm shunt and ran only at
100 MOhm (3.11999 GHz against Sparse's 3.11994 at 1 GOhm). A gain of 7 to 14 % does not pay for an
operating point that the benches' own failure check refuses.

**Largest step (TMAX).** The loop bench and its fixture at 5, 7 and 10 ps:
- 10 ps stops: the main deck with the CI run's preset at "Timestep too small ... trouble with node
  hold" at 8.2 ns, the fixture's first run at "... node en" at 10.9 ns: the 1 kOhm pins into
  femtofarads that docs/failures/vco-bench-step.md met in the oscillator bench at 10 to 12 ps.
- 7 ps runs, but gains less than its step: the main deck over 95 ns took 13834 time points (146 a
  ns against 203 at 5 ps, -28 %) at 4.6 iterations a point (3.95 at 5 ps), 673 iterations a ns
  against 802 (-16 %); trap's frequency error grows: the fixture's seven runs at tt read 0.06 to
  0.23 % lower than at 5 ps (band 8 at vmid -0.062 %, band 11 at 0.447 V -0.232 %, band 12 -0.165 %),
  so the preset moves (vpre 0.38648 V against 0.38370, the band search the same: band 11, counts
  8 49 12 68 10 57 11 62).
- With the 5 ps preset the 7 ps main run's ring runs 0.1 % slow: the first phase error read
  308.8 ps against 295.4 and the gap grew to 52 ps by 50 ns, so the two steps can only be compared
  each with its own preset: the loop bench whole at 7 ps (its fixture and main run on that step;
  benches/loop.tcl run with TMAX replaced, outside the sign-off, on the CI run's header and cells;
  the model beside it did not run there, as the sign-off's variables were not all set), against the
  CI run at 5 ps:

| tt | settle_ns | sim_ns | wander_ps | static_phase_ps | fout_ppm | spur_dbc | power_mw | duty_error_pct | main run CPU-s/ns |
|---|---|---|---|---|---|---|---|---|---|
| 5 ps (CI run of be10c37) | 160.0 | 424.0 | 3.94 | 5.58 | 34.0 | -89.5 | 1.8747 | 0.021 | 6.75 |
| 7 ps | 180.0 | 444.0 | 2.80 | 6.15 | 12.0 | -84.9 | 1.8751 | 0.026 | 5.69 |

  The phase errors of the two runs, cycle by cycle, lay within 6.4 ps of each other (of the 300 ps
  step) and within 1.6 ps over the last 16 cycles compared. The main run took 2528 CPU-s against
  2862 (-12 %): it settled one step of 16 ns later, which ate part of the 16 %. For that the figures
  move by 1 to 5 ps, 22 ppm and 4.6 dB and the tuning error doubles: 5 ps stays, in the loop bench
  and its fixture alike.

**Other options.** reltol 2e-3 (the default 1e-3) on the main deck's first 27 ns: 21197 transient
iterations against 21658 (-2 %), the same 5480 time points, edges within 0.02 ps: the four iterations
a point come from the edges' switching, not from the tolerance, so nothing is gained by loosening
it. The time points are all at the largest step (5480 in 27 ns = 5 ps each), so trtol and chgtol,
which act through the truncation error's step control, have nothing to shorten. None was changed.

**The fixture's runs end at their measures** (benches/lib/fixture.tcl, `.options autostop`). A run
holds the ring 7 ns (T_RING) and measures 8 periods from the 3rd rising edge after it; it ran 15 ns
so that 11 edges fit at 1.4 GHz, but in every fixture run of the CI run of be10c37 the 11th edge fell
at 9.4 to 11.3 ns. With autostop ngspice ends the transient once every measure is done; up to there
it is the same run. The loop bench's band search and preset alone (their procedures from
benches/lib/fixture.tcl, on the CI run's header and cells), before and after:

| corner | band, counts (code count) | vpre (V) | preset_check_ppm | runs end at | fixture CPU-s (CI run / now) |
|---|---|---|---|---|---|
| tt | 11; 8 49 12 68 10 57 11 62 (the same) | 0.3837013454244633 (the same) | 432.5 (the same) | 9.53 to 10.22 ns (mean 9.81) | 682 / 359 |
| ss_hot | 13; 8 39 12 55 14 67 13 60 (the same) | 0.40878366096270885 (the same) | -20.0 (the same) | 9.44 to 11.29 ns (mean 9.95) | 799 / 432 |
| ff_cold | 8; 8 64 4 50 6 56 7 59 (the same) | 0.37421993103280765 (the same) | 407.5 (the same) | 9.49 to 10.43 ns (mean 9.85) | 790 / 401 |

Every run's f_hz is the CI run's to the six digits printed. The simulated time falls from 105 to
about 69 ns a loop bench (-34 %); the CPU fell by more, 47, 46 and 49 %, which is within the spread of
CPU-s between runs on this loaded machine. Over CI (three loop benches and the crossed pump's) this is
about 900 to 1200 CPU-s less, and as much again in each bench that runs the fixture.

**The oscillator and model benches.** No cut was made, and none of their figures moved. Of the
oscillator bench's 548 simulated ns at tt, 264 are the 5.5 ns settles at the start of its 48 runs
(T_SETTLE, benches/lib/vco_ramp.tcl, whose evidence is there); the supply runs must start from their
own operating points (docs/failures/vco-push-bias-filter.md); a longer step stopped at 6 to 12 ps
(docs/failures/vco-bench-step.md; 10 ps stopped here too, in the fixture); the ramps are the tuning
curves that the plots and the logic's oscillator tables are made from; reading the records costs
0.24 CPU-s a band. The model bench's largest parts are its own oscillator curves (the same kind of
run, which the benches may not share), its cold starts, which already stop at lock, and at tt the
ring's ISF run (36 ns at 200 steps a cycle, the jitter rule).

**The loop bench's short run** (12 ns, for the divided clock's first edges; not changed here): the
CI run's deck at tt with `.options autostop` and a measure of the first rising fb edge after 3.3 ns
(HOLD_MIN + PHASE_STEP + HOLD_LEAD, the earliest edge the bench may take) ended at 7.35 ns, that edge
at 7.34649 ns as the CI run's first_fb_ns, in 101.5 CPU-s against about 130: some 30 CPU-s a loop
bench.

## The run of 622a277: a time-out and a whole run heading past 120 minutes

Seen: `.ci/run` on a clean clone of 622a277 (this machine, 8 cores, 2026-12-20), stopped by hand at 56
minutes: the oscillator bench at ff_cold had passed its 45-minute time-out at band 13 (a failed run),
and the three loop benches' main runs stood at 295, 292 and 279 ns, a pace that would have ended the
spec group near 90 minutes and the whole run near 116.

Cause: that tree's pump and bias had unit arrays for matching, 101 BSIM-CMG instances more (about
700 to 830 in the whole PLL, and about 30 % more in the oscillator bench's deck, where the bias is a
large part), and a run's CPU goes with the instances' evaluation (above).

Fix: the arrays are held back until an array can be one instance of multiplicity n in the nominal runs
(docs/failures/cp_mismatch.md, last section); the time-outs have more room (vco 60, model 55
minutes). The run of 97305e9 followed.

## The loop bench's cuts (2e41d50 and after)

`signoff sim signoff/avrin.toml loop --corner tt` (build/w_h3/tt1: transistors, this machine at a load of
10 to 13 on 8 cores, the tree of 2e41d50 with f7814a0's shunt-free operating points; CPU-s from the
bench's own prints) against the CI run of be10c37 at tt (above):

| part | CI run of be10c37 | tt1 | the cut |
|---|---|---|---|
| fixture: vmid, band search, preset, reference path (and the pump's DC run, new) | 682 CPU-s, 7 runs one at a time (359 with autostop) | 520 CPU-s, 9 runs and the pump in 4 rounds of up to 3 side by side: 5.1 min of wall | at ss_hot one at a time (AVRIN_FIXTURE_SLOTS=1, build/w_h3/ss1): 13.8 min of wall for the same kind of runs |
| pre-run | 12 ns, 130 CPU-s | 7.3 ns (it ends at the first divided edge), 67 CPU-s, 67 s of wall | half |
| main run | 424 ns, 2862 CPU-s (6.75 a ns), record 1.6 GB | 272 ns, 1885 CPU-s (6.93 a ns), record 11.1 MB (.save) | the 100 ps step from the start that leaves no tail, and the 16-cycle flatness run with C1's drift: -36 % of the length; the CPU a ns did not fall with .save on this loaded machine |
| model beside it | 81 CPU-s | 115 CPU-s | none (no model run after a slip) |
| whole bench | 3762 CPU-s (the rows above), about 60 min of wall | 2591 CPU-s, 49 min of wall | |

The pre-run was not folded into the main run: folded, hold must stay high until the divided clock's
first edge has been seen (7.3 ns at tt), and held that long it kicks vctrl (docs/failures/loop-hold-kick.md).

## The sign-off's cost cut by a quarter (d4e15a0)

Seen: the `.ci/run` of 9894128 took 2708 s and 14,524 CPU-s alone on the machine, and its benches'
own counts of ngspice processes (the fixture's 3, the model's 2 and 5, the mismatch seeds' count read
from the load) put the machine at a load of 11 to 14 on 8 cores; on a 2-core machine its CPU total
would have taken about 121 minutes, past CI's 120.

The cuts (each measured on one bench at one corner, before and after, on the same tree; each has its
own note):
- One cap on the cores (benches/lib/ngspice.tcl): every ngspice run holds one of nproc slots (flock),
  and every bench's pool of child processes is ::avrin::ng::pool, at most nproc at once. The `.ci/run` of
  d4e15a0 ran 8 ngspice processes at most (sampled every 10 s), at a load of 9.0 at the median while
  they did; the loop's main runs (the same circuit and length, their starts within a few uV) cost 754 /
  691 / 979 CPU-s against 816 / 809 / 1079 at the old load (the load's share is not separated).
- The mismatch balance deck's sources in Norton's form and its kit cells on vdd
  (docs/failures/mismatch-balance-newton.md): balance runs 2675 -> 1476 CPU-s.
- The fixture's oscillator runs with the divider's input stage and the counter's clock load, not the
  counter (docs/failures/fixture-counter-cut.md): 0.57 to 0.66 of a deck's CPU (A B A B); the loop's
  fixture 340 / 320 / 388 -> 211 / 196 / 242 CPU-s, the mismatch lock point 208 -> 129.
- The oscillator decks warm-started at reltol 1e-3 with the band and en pins damped
  (docs/failures/vco-cold-start-kick.md, docs/vco-ramp-check.md): one deck 0.46 of its CPU (A B A B); the
  vco bench 692 / 629 / 868 -> 434 / 414 / 496 CPU-s.
- The model bench's held runs over an even count of periods after 2 ns, its ramps after 2 ns, its AC
  run over the measured bands (docs/failures/model-held-odd-periods.md): 825 / 556 / 974 -> 744 / 427 /
  721 CPU-s.
- The main run from the second pre-run's start, the second pre-run trying first the shunt that served
  (docs/failures/loop-c1-start-divider-state.md): a few CPU-s, and the two starts the same by construction.

Tried, not kept: both held levels of a kvstep in one run (7 % cheaper, kvco up to -0.66 % off and
bandwidth at ss_hot -0.74 %: docs/failures/model-kvsteps-one-run.md); the mismatch balance deck's
divider cut to its output stage (+0.17 ps on the nominal: docs/failures/mismatch-balance-newton.md). Not
done: the pre-run folded into the main run (the main run can't place its reference before its own first
divided edge without knowing it; docs/failures/loop-c1-start-divider-state.md).

The figures of the `.ci/run` of d4e15a0 against those of 9894128, with the tolerances set for these
cuts (band ends 0.05 %, overlaps 0.1 points, pushing 0.002 %/%, wander 0.1 ps, static phase 0.2 ps, fout
1 ppm, spur 2 dB, power 0.5 %, model_agreement 0.3 points, mismatch static phase 0.3 ps, pump current 0.2
points, ring stops equal, bandwidth 0.5 %, peaking 0.05 dB, cold start 0.05 us, random jitter 1 %,
ripple jitter 5 %): every figure within them but these five, each the truer figure or the run's own
reproducibility:
- lock_corners (wander) at ff_cold 0.255 -> 0.105 ps and reference_spur at ff_cold -86.2 -> -93.9 dBc:
  the lock point did not move (vpre +2.2 uV); the fixture's changed time steps moved the main run's
  starts by tenths of a uV, and a control run of 3815e78 with vbn's start 0.1 uV higher moved the spur
  by 2.4 dB and the wander by 0.07 ps; 9894128's record holds a 0.17 ps step after a halt with no
  stimulus, the new one none (docs/failures/fixture-counter-cut.md). Neither record is truer; at ff_cold
  these two figures are reproducible to a few dB and about 0.1 ps, 49 to 59 dB and 9.9 ps inside their
  limits.
- bandwidth_least at ff_cold 4.609 -> 4.581 MHz (-0.63 %): N = 10's held pair (band 1) now reads kvco
  -0.08 % from its decks held 14 ns, where 9894128's read +0.45 % (an odd count of alternating periods);
  the new figure is the truer (docs/failures/model-held-odd-periods.md).
- supply_ripple_jitter at tt 0.493 -> 0.537 ps (+9 %) and at ff_cold 0.303 -> 0.221 ps (-27 %): the
  pushing that sets it now lies -1.3 % and -4.7 % from the held runs' own figure, where 9894128's lay
  -9.5 % and +31 % (the same note); the new figures are the truer. At ff_cold the pushing lies at the
  held means' own wander (about 1e-5 of f), so this figure is known to about 10 %.
Within the tolerances but worth naming: model_agreement 1.44 / 1.52 / 2.36 -> 1.28 / 1.64 / 2.22 %; the
model's curve near the lock point now follows the held runs' secant where two lie within the loop's
swing (docs/failures/model-agreement-ramp-rows.md), which the warm start's new ramp rows had shown
(ss_hot 2.24 % on the tree between).

Result: the `.ci/run` of d4e15a0, 2045 s and 10,810 CPU-s (75 % and 74 % of 9894128's); SIGNOFF PASS,
every fault caught. That of 55f5f63 (docs only changed): 2221 s and 12,166 CPU-s, the same values, every
bench 12 to 17 % dearer at the same load: the machine's speed varies so between runs, so a cut under
about 15 % needs A B A B runs to be seen. The 40 % cut aimed at is not reached: the loop's main runs (2424 CPU-s in all, a
5 ps largest step over 260 to 276 ns) and the faults' reruns (1501) are now the largest costs, and
neither was cut here.
