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
