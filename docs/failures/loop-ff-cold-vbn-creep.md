# The loop at ff_cold settled at 343 ns and ran past its time-out

## Seen
In the `.ci/run` of 25961a6 (clean clone, transistors, the pump on vbp, the K = 64 bias core, vcm and the
vbn feed's mixed law) the loop bench at ff_cold (band 7, its main run from vctrl 0.4037 V) settled only at
343.2 ns (16 cycles within 10 ps and C1's drift at 0.300 mV/us; at 60 ns in the `.ci/run` of be78774),
the phase error falling from +9.3 ps at 120 ns to +3.0 ps at 424 ns and C1 drifting +2.83, +1.18, +0.71,
+0.44, +0.30 mV/us at 120, 184, 296, 360 and 408 ns: a tail of about 200 to 300 ns. Judging to 535 ns, the
run passed the bench's 90 minutes (it had begun at 17:46 beside 7 seed processes of the mismatch bench
and the other benches, load 14 to 15 on 8 cores for its first hour) and gave no figure: lock_corners,
output_frequency, reference_spur, static_phase_error and model_agreement have no ff_cold value.

## Cause
Read on copies of that run's ff_cold decks (its header, netlist and operating-point listings; scratch,
transistors, one ngspice thread each, 2026-12-21): the fixture deck in band 7 (`osc`, 15 to 120 ns, vctrl
held) and the main deck (`main`, to 150 ns, the CI run's own start and reference timing, more vectors
saved). Two parts of the main run's start were off, each giving part of the tail.

**The preset, 0.32 mV low.** The main run's C1 was still rising at 424 ns (0.404000 V, +0.28 mV/us),
toward a lock point about 0.35 mV above vpre (0.40370 V). The fixture at vpre with the bias as the main
run starts it read 3.99869 GHz (-328 ppm) over 48 cycles; the fixture at 0.40400 V with the bias started
as below read 3.99995 GHz (-14 ppm, the same at every window start from 7 to 13 ns): the lock point is
about 0.40402 V. The CI run's preset ended with a run at the parabola's root 0.40574 V, which read
4.00574 GHz over its 8 cycles, and the Newton step from it with the parabola's slope (2.813 GHz/V) gave
0.40370 V. Over 8 cycles the reading is not the ring's frequency to better than some hundreds of ppm: on
the bench's largest step (5 ps) the divided edges wander about the ring's own phase in a sawtooth of
about 1.2 ps peak to peak and about 37 cycles (the fixture, 120 ns from the operating point). Read from
26 window starts 0.5 ns apart (7 to 20 ns) in that run, 8 cycles from one edge spread 767 ppm peak to
peak, 64 from one edge 127 ppm, 48 cycles from each of four edges (the 3rd, 12th, 21st and 30th) averaged
23 ppm (which holds the run's own drift of a few tens of ppm). The same root read 4.00500 GHz over 48
cycles from four edges: the 8-cycle reading was 185 ppm high, 0.26 mV of vpre. A C1 start off by dv from
the one that cancels the step's slow mode leaves that mode (260 ns at ff_cold) with about dv in it: C1
drifting dv / 260 ns, 1.2 mV/us for 0.32 mV, against the settle test's 0.3 mV/us.

**vbn and vcm, kicked by the ring's start.** The earlier reading (vbn held 41 uV below vc by the DC gate
current through RF) was wrong: the operating point without a shunt puts vbn within 0.2 uV of vc
(0.3605503 against 0.3605501 V in the fixture); the ring's start (its .ic push) takes it 42 uV down
within 0.2 ns (0.3605098 V at 1 ns), and from there it creeps back at RF CF (0.107 uV/ns; 361 ns). vcm
likewise: 0.5616711 V at the operating point, 85 uV down within 1 ns, then back up at RV CV (37 ns) and
past it while vbn is low (the replica's tail on vbn: less current, vcm higher), 0.56175 V at 110 ns.
Where the running ring holds them, measured by the creep over two windows after the ring has started
(below; the loop bench's last preset run at ff_cold): vbn 0.3605504 V, vcm 0.5616708 V, within 0.1 and
0.3 uV of the operating point (vcm follows vbn at roughly -2 mV/mV through the replica's tail: an
estimate from its gm times RV, not measured). A fixture started with vbn 39.6 uV above its operating
point (the kick, a charge, is the same from either start) held vbn within 0.1 uV of 0.3605494 V from 0.5
to 38 ns. The kicked start ran the ring 112 ppm slow at 7 to 30 ns against the corrected one (both at
vpre, 48 cycles from 7 ns: 3.99869 against 3.99914 GHz, and 3.99858 GHz over 2 to 40 ns), of which the
fixture's run from the operating point got back about 60 ppm from 40 to 118 ns: some 0.1 mV of vctrl that
the loop tracks at vbn's 361 ns and vcm's 37 ns.

**The start-up bypass** (N37/N38 across RF) takes no part: the operating point is made with en high for
good, its timer run out (tm 0.733 V, sn 2.3e-8 V in the main deck's operating point), so the gate is open
from t = 0 in the main run and in the fixture.

Each part on the main deck (scratch copies, transistors, to 150 ns; phase error and C1's drift over 16
cycles at 103 and 135 ns):

| start | 103 ns | 135 ns |
|---|---|---|
| as in the CI run (vpre 0.40370, vbn and vcm from the operating point) | +9.78 ps, +3.74 mV/us | +8.42 ps, +2.03 mV/us |
| vbn 0.3605474, vcm 0.5617665 (.ic at the level read as held, no allowance for the kick: withdrawn, the kick took both down as before) | +9.92 ps, +3.76 | +8.66 ps, +2.05 |
| vcm 0.5617665 alone, the same | +9.87 ps, +3.74 | +8.13 ps, +2.04 |
| vbn 0.3605899, vcm 0.5617641 (the kick allowed for), vpre 0.40370 | +9.05 ps, +3.37 | +5.38 ps, +1.67 |
| vpre 0.40400 (C1 0.403453 V), vbn and vcm from the operating point | +4.58 ps, +2.91 | +3.83 ps, +1.14 |
| both: vpre 0.40400, C1 0.403453 V, vbn 0.3605899, vcm 0.5617641 | +4.04 ps, +2.50 | +2.31 ps, +0.77 |

With both the error was within 10 ps from 71 ns and C1's drift fell by about half every 16 ns (2.50,
1.39, 0.77 mV/us at 103, 119, 135 ns): the loop's own settling at ff_cold, no longer the slow mode.

## Fix (benches/loop.tcl, benches/lib/pll_run.tcl, benches/lib/fixture.tcl; tests/test_slow_start.tcl)
- The preset's fixture runs measure the creep of vbn and vcm (the corner key `slow`: each node at t = 0
  and its means over 7 to 10.5 and 10.5 to 14 ns; an avg measure turns autostop off, so these runs go to
  15 ns). From those, with the node's time constant from the netlist (bias_cgm's RF CF on vbn, RV CV on
  vcm, times rscale and cscale: slow_taus), slow_start gives where the running ring holds the node and
  the gap left just after the kick, in closed form for an exponential over two windows, and the start
  that leaves no gap (the run's start plus the gap). The root's run starts them at the first two runs'
  starts (linear in vctrl), the last run at the root's, the main run at the last run's (`.ic` on
  xpll.vbn and xpll.vcm: pll_deck's third start element).
- The preset: the root's run and one more at the Newton step read the frequency over 48 cycles from four
  edges (PRESET_CYCLES, the key `long`); vpre is a second step from the second, with the secant's slope
  through the two (which is also the gain the slow-mode start uses). The band search's runs are as
  before, and so are the preset's first two but for the creep measures (they read 8 cycles and set the
  parabola, whose root and slope the two long runs then correct).
- Everything else the bench sets or judges is as it was: no limit, settle test or time-out, and no
  circuit. The mismatch bench's fixture runs (the same preset procedure, no SLOW given) are the runs
  they were.

The preset alone, first (the fixture code of 928beab, but with its long runs made for a ring at 0.8 times
the first two runs' lower frequency, on the CI run's ff_cold netlist, scratch): the root 0.40574 V read
+1250 ppm, the Newton step to 0.403965 V read -25 ppm, the secant 2.869 GHz/V (the parabola's 2.813),
vpre 0.404000 V; vbn started at 0.3605899 V in the root's run (its gap then -0.002 uV in the last run),
vcm at 0.5618822 V in the root's (from the first two runs, read while vbn still crept) and 0.5617644 V in
the last (its gap there -4.2 uV).

## Result
`signoff sim signoff/avrin.toml loop --corner C --out build/h_loop_X` on 928beab (transistors: the
schematic netlists; 2026-12-21, AVRIN_FIXTURE_SLOTS=2; ff_cold 22:33 to 23:15, tt 22:34 to 23:05, ss_hot
22:44 to 23:15, side by side at a load of 3 to 8 on 8 cores), every loop row met at each:

| figure | ff_cold | tt | ss_hot |
|---|---|---|---|
| band, vpre (V) | 7, 0.404000 | 11, 0.325180 | 13, 0.296449 |
| preset: root, last run (ppm, 48 cycles) | +1250, -25.0 | -20.0, +2.5 | +65.0, +7.5 |
| gain (GHz/V, secant) | 2.8695 (parabola 2.8132) | 2.2276 | 1.6567 |
| vbn, vcm gap left in the last run (uV) | -0.002, -4.15 | +0.002, -0.65 | +0.95, +0.46 |
| c1_start_mv | -0.5351 | -0.4804 | -0.4786 |
| settled at (progress line), settle_ns (from the first reference edge at the PFD) | 91.2, 84.0 | 67.1, 60.0 | 63.4, 56.1 |
| wander_ps (lock_corners) | 0.475 | 0.424 | 0.526 |
| static_phase_ps (balance, tail) | 1.516 (0.989, +0.53) | 0.487 (0.270, -0.76) | 0.980 (1.590, -0.61) |
| c1_drift_mv_per_us | +0.090 | -0.119 | -0.104 |
| fout_ppm | 1.52 | 3.79 | 0.93 |
| spur_dbc | -74.9 | -93.2 | -86.9 |
| power_mw | 2.213 | 2.041 | 1.974 |
| model_error_pct (model_agreement) | 6.07 (at 124 ns) | 4.59 | 5.34 |
| duty_error_pct | 0.27 | 0.10 | 0.35 |
| sim_ns, main_cpu_s | 284, 1927 | 260, 1325 | 256, 1343 |
| fixture_cpu_s, bench_cpu_s | 608, 2688 | 610, 2045 | 465, 1960 |

ff_cold settled at 91.2 ns on the progress line (343.2 ns in the `.ci/run` of 25961a6), judged to 284 ns;
its main run's phase error kept within 0.7 ps of the scratch run's with both parts mended over its first
70 ns. tt against that `.ci/run`: settled at 67.1 ns (67.1), settle_ns 60.0 (60.0), lock_tt 0.424 ps
(0.524), static phase 0.487 ps (0.564), power 2.041 mW (2.041), model_agreement 4.59 % (4.33). ss_hot
against ffe1413's run on 00192a4: settled at 63.4 ns (66.4 in the `.ci/run`), wander 0.526 ps (0.391),
static phase 0.980 ps (1.282), spur -86.9 dBc (-102.7), 0.93 ppm (0.129), model_agreement 5.34 % (5.16);
its model ran here (in the `.ci/run` of 25961a6 its m_pfd deck stopped at a time step too small, which
this change does not touch). The fixture's part costs about what it did (608 CPU-s at ff_cold, 608.5 in
the `.ci/run`): the preset's runs are longer (the root's 48 cycles and the creep measures, 15 to 29 ns),
the one more run adds one, and with two slots the band search ran 4 runs where it had run 6.

Not done: the whole `.ci/run`; ff_cold at 2x wire loads; the mismatch benches. benches/mismatch.tcl
(preset_vctrl_side without SLOW) and benches/loop_mc.tcl (preset_vctrl, frequency) make the runs they
made before, with the 8-cycle reading and the bias from the operating point: they were not given this
start, and were not run here.

The time-out's other share, the machine's load: in that `.ci/run` the mismatch bench read the load at its
own start (0.92, before the other benches had risen) and started 7 seed processes beside them. Since
390a9a9 it reads the load as its seeds start, after its lock point and the nominal's operating points
(7.8 minutes of wall in that run), by when it is the sign-off's own.

In the `.ci/run` of 4859de0 (clean clone, empty HOME, CI=true; SIGNOFF PASS) the loop at ff_cold settled
at 84 ns and was judged to 284 ns, every loop row met at every corner, the figures as in the runs above
but model_agreement at ff_cold, 6.00 % (6.07 in the signoff sim of 928beab); the bench took 3039 CPU-s and
66 minutes of wall beside the other benches, the spec group's longest.
