# Loop bench: 16 settled cycles judged the retuned loop's tail

## Seen
The CI run of commit a47fd8a (`.ci/run` on a clean clone, 2026-12-19; transistors) at ff_cold: after the
300 ps step the phase error fell through zero to -28 ps near 90 ns and came back slowly (-20 ps at 36
cycles, -10 at 44, -4 from 53 on). The bench counted the flat bottom (16 cycles within 10 ps from about
72 ns) as settled and judged the 32 cycles after it, which held the way back: wander 16.5 ps, fout 124
ppm, against 10 ps and 100 ppm (with bias_cgm's vbn filter, the run of commit 29a3980, ss_hot's judged
window held the same kind of tail: wander 10.14 ps).

## Cause
The retuned loop's zero is near 0.4 MHz (R1 C1 = 365 ns at tt, 0.26 us at ff_cold's R and C): its slow
real pole leaves a tail of tens of ps for hundreds of ns, and a minimum of that tail is flat for 16
cycles. 16 cycles in a row within 10 ps peak to peak was chosen for the first loop, whose tail was
short (docs/failures/loop-settle-short.md).

## Fix
Settled is now 32 cycles in a row within 10 ps peak to peak (SETTLE_RUN), then the 32 judged cycles;
in the ff_cold record above that is reached from about cycle 45, and the cycles after it lie within 2
ps. The runs are longer (about 100 ns more a corner).
