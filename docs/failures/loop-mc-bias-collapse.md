# Under mismatch the bias's current collapses at two of five seeds, and the ring does not start

## Seen
The mismatch bench (`signoff sim signoff/avrin.toml loop_mc --corner tt`, transistors, tree of commit
54deced with benches/loop_mc.tcl, 2026-12-20; every transistor instance offset by its own draw of a
15 mV sigma Gaussian): at seeds 1 and 4 the pre-run's divided clock gave no edge in its 12 ns (clk_out
stuck high: the ring did not oscillate), so those seeds failed and the bench with them. Seeds 2, 3
and 5 started and ran on.

The PLL deck's operating point (the pre-run's deck, `op`):

| | nominal | seed 1 | seed 4 |
|---|---|---|---|
| vbn (V) | 0.447 | 0.349 | 0.323 |
| vbp (V) | 0.176 | 0.346 | 0.422 |
| vmid (V) | 0.347 | 0.429 | 0.466 |
| PLL supply current (mA) | 2.71 | 0.92 | 0.66 |

bias_cgm alone with the same offsets, en rising at 2 ns from an operating point with en low (so its
start-up runs), read at 400 ns: supply current 154 uA nominal, 50 uA at seed 1, 37 uA at seed 4; vbn
0.447, 0.298 and 0.292 V. So the low state is where the core settles from a proper start, not an
operating point that the solver fell into.

## Cause
The constant-gm core (N1, a 4-fin diode, against N2, 16 fins over R1 = 10 kOhm) sets I R to the
difference of their gate-source voltages, about 50 mV at tt. A threshold difference between the two
of that size takes most of it away, and every tail of the ring and the pump mirrors the core:
- seed 1: N1 -34.8 mV, N2 +31.3 mV (66 mV against the core), its pmos mirror N3 -30.3, N4 +17.3 mV;
- seed 4: N1 -38.7 mV, N2 -8.3 mV (30 mV against it), N3 -11.7, N4 -21.3 mV
(offsets from the seeds' mismatch_table.txt: dvth, positive for a higher |Vth|). The difference of
the core's pair alone has a sigma of 21 mV (two instances of 15 mV); two of the five seeds fell so.

## Fix
Not made here: it is bias_cgm's design. The core needs an I R well above the pair's threshold spread
(several times 21 mV), and its pair and mirror built from unit instances in parallel (n instances
average to 15/sqrt(n) mV each). Until then static_phase_error_mismatch stays pending without a figure.
The bench is right to fail: a seed whose ring does not start has no static phase.
Since: the core's arrays grew to 64 / 64 / 32 / 32 units at the same densities (commit 1ed66ed), and
the short mismatch bench at tt on it started the ring at every one of its 20 seeds
(docs/failures/mismatch-bias-core.md).

## Also seen in the same run: the other seeds pull in from a preset several % off
Seeds 2, 3 and 5 started, from the nominal fixture's preset (band 11, vpre 0.3837 V), with the divided
clock fast by 0.5, 3.4 and 4.6 % (its first cycles gained about 20, 140 and 190 ps a cycle on the
reference). Their phase error peaked at -222, -1303 and -1823 ps (the divided clock leading; no slip)
near 70 ns; the means of their last 4 cycles were -104, -616 and -947 ps at about 270 ns and -60, -433
and -671 ps at about 390 to 400 ns, still shrinking with time constants of a few hundred ns
(exponential fits to these means moved by hundreds of ps from one time to the next: where they would
settle is not known from this run). So under mismatch the preset made on the nominal fixture is a
frequency step as well, and what the 400 ns limit judges is the tail of that pull-in more than the
static phase. The run was stopped at about 400 ns, before its limit (the time left for the run): cpu_s 9087
for the bench. A preset from each seed's own fixture (its mismatch netlist in the oscillator deck)
would start each seed near its own lock point.

## Since: each seed from its own preset (make loop_mc on a1ab20f, 2026-12-21)
Each seed's band, preset and reference path are now found on fixture decks run on that seed's own
devices (benches/loop_mc.tcl). On the present circuits (the bias core of 8 times the units, the ring's
tails at half the density) every seed's ring started, and the presets lay -44 to +50 mV from the
nominal's 0.3211 V (the frequency checks within -360 to +622 ppm of 4 GHz). From there two seeds settled
at 4 and 52 ns; two had not settled by 400 ns, with their phase within 2 ps of its end for the last
hundreds of ns but C1 still drifting by 1.33 and 0.31 mV/us; the fifth ran with a node shunt (docs/
failures/loop-mc-seed-op.md). The figures are in the README's known issues.
