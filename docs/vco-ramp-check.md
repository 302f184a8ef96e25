# The one-run oscillator bench checked against the 80-run bench

Both benches are transistor runs of the schematic with wire loads, `signoff sim signoff/avrin.toml vco
--corner C` at tt, ss_hot and ff_cold, each corner in a clean clone of its commit, on this 8-core
machine shared with other runs, 2026-12-19:

- **80-run bench**: benches/vco.tcl of commit b555894 (five runs a band, each from its own operating
  point, 4 periods of divclk counted from 0.7 to 3 ns after the ring's start, by band), the three corners side by
  side from 12:28. cpu_s 980 / 1006.9 / 1386.8 (tt / ss_hot / ff_cold).
- **one-run bench**: benches/vco.tcl of commit 675e1c8 (one run a band: hold, ramp up and down, hold,
  supply steps; every hold 5.5 ns after the start or step before it), tt and ss_hot side by side from
  13:36, ff_cold from 13:44. cpu_s 701.6 / 692.6 / 871.1.

## Largest differences, one-run minus 80-run, of the 16 bands

| | tt | ss_hot | ff_cold | the rows' margin |
|---|---|---|---|---|
| f_lo | -5.6e-3 (band 15) | -1.0e-2 (band 15) | -2.5e-3 (band 10) | |
| f_hi | -9.3e-3 (band 15) | -1.4e-2 (band 14) | -2.6e-3 (band 10) | |
| f_mid | -7.9e-3 (band 15) | -1.6e-2 (band 15) | -3.9e-3 (band 13) | |
| f_mid, the ramp's curve | -8.4e-3 (band 15) | -1.6e-2 (band 15) | -4.3e-3 (band 8) | |
| pushing, a band | -0.011 %/% (band 14) | -0.043 (band 15) | -0.036 (band 8) | |
| fmin_ghz | 1.6870 / 1.6881 | 1.3578 / 1.3586 | 2.0933 / 2.0940 | 0.81 / 1.14 / 0.41 GHz |
| fmax_ghz | 7.2169 / 7.2849 | 5.7504 / 5.8251 | 9.2944 / 9.3087 | 2.72 / 1.25 / 4.79 GHz |
| overlap_pct | 57.012 / 56.951 | 20.068 / 19.833 | 79.722 / 79.685 | 42.0 / 5.07 / 64.7 points |
| pushing | 0.1106 / 0.1173 | 0.4156 / 0.4588 | 0.0211 / 0.0420 | 0.139 / missed by 0.166 / 0.229 %/% |

(Frequencies as a share of the 80-run bench's; figures as new / old; margins from the new figures.)
Every frequency of the one-run bench lies below the old one, by more in the higher bands; the figures
move by less than a tenth of their rows' margins (fmax at ss_hot by 0.075 GHz of 1.25; the pushing at
tt by 0.007 of 0.139) and no row changes its verdict: supply_pushing still misses at ss_hot (0.416).

## Why: the 80-run bench counted while the bias was settling

The old bench's own decks, run again held 14 ns instead of 2 to 3 ns (nothing else changed; frequency
from the ring's outputs, the mean of the last 16 periods; decks made for this check and not kept), settle
to the new bench's values (docs/failures/vco-bench-settling.md):

| deck of the 80-run bench | its figure | held 14 ns | one-run bench |
|---|---|---|---|
| tt, band 15, f_mid | 6.57129 GHz | 6.51849 GHz | 6.51926 GHz |
| ss_hot, band 15, f_mid | 5.49504 GHz | 5.40710 GHz | 5.40748 GHz |
| ff_cold, band 8, pushing (its vdd -1 % and +1 % decks) | 0.0420 %/% | 0.0064 %/% | 0.0063 %/% |

So the differences above are the old bench's error, not the ramp's. The remaining 1e-4 between the held
decks and the new bench is the divider's counter (in the old decks, left out of the new) and the time
step (the old decks' own, the new bench's planned for each band's top).

## The ramp and the settling, checked in the same runs

- The ramp's curve (both passes averaged) at mid control against the supply holds' mean: -8.8e-4 to
  -2.2e-4 of f at tt, -5.7e-4 to -2.0e-4 at ss_hot, -6.9e-4 to -1.2e-4 at ff_cold (vco_ramp_check.csv);
  each pass alone lay up to 5.7e-3 / 3.0e-3 / 1.1e-2 off (the lag that the average removes). 17 to 40
  points a band. No figure uses the ramp's points.
- Settling: the same bench with 6.5 ns in place of 5.5 (commit d0d522a for ff_cold, 87a6b54 for tt and
  ss_hot; cpu_s 840 / 835.5 / 993.8) gave f_lo, f_hi and f_mid within 1.1e-4, overlap within 0.04 of a
  point, and the pushing within 0.005 %/% at tt (band 15), 0.008 at ss_hot (band 14) and 0.002 at
  ff_cold, a band; the pushing figures were 0.1058 / 0.4220 / 0.0223. No hold drifted by more than
  1.5e-4 between its halves (the bench refuses 3e-4).
- Held runs of band 8 for 14 ns after the start, after vdd -1 % and after vdd +1 % (the whole divider,
  decks made for this check and not kept) set T_SETTLE; a run of band 8 at tt, 10 ns, with and without
  the counter gave the same ring periods to 7 digits (the counter's removal) at 0.46 of the CPU time.

## Cost

Time steps at the 5 ps cap (or the band's fiftieth of a period): 124k / 126k / 133k in 16 runs, against
55k / 63k / 50k in 80 runs: the settling (three times 5.5 ns a band) is most of it. Each step costs
0.46 of the old (no counter), and 16 operating points replace 80. CPU: 0.72 / 0.69 / 0.63 of the old
bench's, both measured on the shared machine (the same one-run bench at ff_cold took 1144.5 and
993.8 CPU s in two runs of equal figures: the load moves it by 15 %). The CI run of commit 2211996 gave
the 80-run bench 808 / 868 / 1133 s; against those the one-run bench's are 0.87 / 0.80 / 0.77.

The ramp's settings are kept: the differences against the 80-run bench are its own settling error,
shown above, and none is large against a row's margin.

## The warm start (2 ns settles) against the 5.5 ns bench

The decks start warm since 8370343 (docs/failures/vco-cold-start-kick.md: the ring from its balanced
operating point, vbn and vcm clamped there until 1.5 ns, the cap banks' floating nodes started with
their running charge; T_SETTLE 2 ns, 5.5 ns left in the step runs of bands 1, 2, 4, 8) and run at
reltol 1e-3 with the pins damped since 0cd089d (docs/failures/vco-ff-cold-b01-step.md). `signoff sim
signoff/avrin.toml vco --corner C` on 0cd089d at tt and ss_hot (side by side), and at ff_cold on a copy
of 8370343 with 0cd089d's code (the same but for comments; on 78c163f later, every value of its three
csv files the same to the digit, cpu_s 452.8), transistors, 2026-12-22, the machine shared (load 6 to 8
on 8 cores), against the `.ci/run` of 9894128 (alone on the machine):

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| fmin_ghz | 1.8744 (1.8745) | 1.5701 (1.5702) | 2.3724 (2.3723) |
| fmax_ghz | 6.7072 (6.7066) | 5.4746 (5.4746) | 8.6421 (8.6412) |
| overlap_pct | 60.9834 (60.9566) | 35.7765 (35.6923) | 74.3640 (74.3616) |
| pushing | 0.0127 (0.0132) | 0.0612 (0.0620) | 0.0055 (0.0067) |
| pushing_lock | 0.0128 (0.0134) | 0.0561 (0.0554) | 0.0054 (0.0059) |
| ring_ma | 2.0911 (2.0907) | 2.1091 (2.1093) | 2.1834 (2.1821) |
| the 80 band values: largest f move, and how many beyond 1e-4 | -1.07e-4 (band 15's f_lo), 2 | -1.98e-4 (band 15's f_lo), 8 | +1.26e-4 (band 4's f_hi), 26 |
| the ten lock-point runs: largest f move | 4.4e-5 | 2.7e-5 | 4.0e-5 |
| largest drift between a hold's halves | 9.4e-5 (9.3e-5) | 8.4e-5 (8.7e-5) | 8.0e-5 (1.1e-4) |
| simulated, 58 runs | 324 ns (513) | 348 ns (537) | 300 ns (489) |
| cpu_s | 396.2 (692.2) | 377.0 (628.7) | 445.0 (867.8) |

(new (old); every run's operating point without a shunt in the run, as before.) Every figure is within
the sign-off's tolerances of the old (band ends 0.05 %, overlap 0.1 points, pushing 0.002 %/%: the
largest moves fmax +0.010 % at ff_cold, overlap +0.084 points at ss_hot, pushing -0.0012 %/% at
ff_cold). The frequencies beyond 1e-4 are the old start's error, read on its own decks held 25 to 30 ns
(the old run's decks and the new run's, scratch, transistors):

- ss_hot, band 15, f_lo: the old deck's 4 periods from 5.5 ns (the bench's hold) 4.657128 GHz, its 16
  from 25 ns 4.656600 and still falling, vcm 385 uV below the new deck's at 5.5 ns and 295 uV at 25 ns; the new
  deck's 16 from 2 ns 4.656135, from 25 ns 4.656006 (vbn and vcm flat to 1 uV). The f_lo of bands 8 to
  15 at ss_hot moved down by 1.0 to 2.0e-4: the old start's kick of vbn and vcm and the bank's nodes
  from 0, not yet worked off at 5.5 ns.
- ff_cold, band 12, vdd -1 %, mid control (+1.25e-4): the old deck's 16 periods from 5.5 ns 5.633144
  GHz, from 25 ns 5.633200, vbn 43 uV and vcm 86 uV below the new deck's at 5.5 ns (the start's kick;
  RF CF 500 ns); the new deck 5.633757 to 5.633809 from 2 to 25 ns. About 3e-3 of f a mV of vbn: the old
  start read ff_cold's runs up to 1.3e-4 slow (the loop bench found the
  same kick, 112 ppm: docs/failures/loop-ff-cold-vbn-creep.md).
- tt, band 15, f_lo (-1.07e-4): the old deck 5.276836 GHz over 16 periods from 5.5 ns and 5.276662
  from 20 ns, vcm 220 uV below the new deck's at 5.5 ns and rising; the new deck (8370343's, before the bank
  starts, which band 15 does not need at tt) 5.276343 to 5.276354 from 2 to 20 ns.

So the new figures are the truer ones. CPU, one deck in turn on the same load (ss_hot, band 12, vdd
-1 %, mid control; `/usr/bin/time`, user seconds, load about 7): the old deck 7.31 and 7.50, the warm
start at reltol 1e-4 3.93 and 3.89, at 1e-3 with the pins damped 3.47 and 3.35: medians 7.41, 3.91,
3.41 (0.46 of the old). The model bench's ramp runs use these decks (with its own settle, 4.5 ns when these checks were made; 2 ns since c1fe29e, docs/failures/model-held-odd-periods.md):
its 12 bands at tt (the `.ci/run`'s plans, job_osc, scratch) held ends within 1.5e-4 of that run's
osc_curves.csv, the ramp's inner points within 3.6e-4 of f and 0.9 % of cvar, 182.6 CPU-s (228.6 in
that run, alone); with a 2 ns settle the same within 1.3e-4, 2.9e-4 and 0.6 %, 148.7 CPU-s. Two runs of
the new decks (4.5 and 2 ns) differ from each other by as much (7.2e-5, 4.1e-4, 1.0 %): the ramp's
points fall at other controls from run to run. Its probes (ss_hot, bands 7 and 8) read within 0.15 %
of that run's. At ss_hot its 9 bands (4.5 ns) held ends within 2.3e-4 of that run's, inner points within
2.1e-4 and 0.32 % of cvar, 123.9 CPU-s (160.8 in that run): the f_lo ends moved down 1.2 to 2.3e-4, as the
oscillator bench's did, band 14's from 4.194789 to 4.193837 GHz against the oscillator bench's settled
4.193643 (the model's runs have no bank starts: at 4.5 ns the banks' nodes are nearly settled).
