# The oscillator bench measured while the bias was still settling from the ring's start

Seen: the oscillator bench of 80 runs (benches/vco.tcl of commit b555894: five runs a band, each from
its own operating point, its 4 periods of divclk counted from the 2nd rising edge after 0.5 ns, that is
0.7 to 3 ns after the ring's start) read frequencies up to 1.6 % above those of the same decks held for
14 ns, more in the higher bands, and at ff_cold a supply pushing six times the held one. Transistors;
the 80-run bench's runs of 2026-12-19 at tt, ss_hot and ff_cold (that bench, b555894's; each in a run
folder of its own outside the project, not kept), and its own decks run again held 14 ns (frequency
from the ring's outputs, mean of the last periods; not kept):

| deck | 80-run bench | held |
|---|---|---|
| tt, band 8, f_mid | 3.05111 GHz | 3.04115 GHz (-3.3e-3) |
| tt, band 15, f_mid | 6.57129 GHz | 6.51849 GHz (-8.0e-3) |
| ss_hot, band 15, f_mid | 5.49504 GHz | 5.40710 GHz (-1.6e-2) |
| ff_cold, band 8, pushing | 0.0420 %/% | 0.0064 %/% |

(the band 8 rows from decks of the same circuit held at nominal vdd, then vdd -1 %, then +1 %, 14 ns each.)

Cause: the bias. The operating point has the ring balanced; once it oscillates, its tails' switching
pulls vbn down (1.2 mV at tt, band 8), and bias_cgm brings it back through its OTA loop (C2, the dominant
pole) with an overshoot: the frequency, which moves about 3e-3 for 1 mV of vbn, is within 1e-4 of its
final value only 4 to 6 ns after the start (ss_hot the slowest). The 80-run bench counted on the
overshoot, earliest in the highest bands, whose periods are shortest. Every run of a band had the same
start, so much of the error was common to a band's five runs and fell out of the overlap and, at tt and
ss_hot, mostly out of the pushing; not at ff_cold, where the static pushing is small (0.005 % of bias
current for 1 % of vdd) and the two starts' transients differed by 0.036 %/%. The same loop answers a
supply step: after vdd -1 % the frequency first dips 0.24 % (tt) to 0.44 % (ss_hot), band 8, and comes
within 1e-4 of its new value 3 to 6 ns later.

Fix (benches/vco.tcl): one run a band, every hold 5.5 ns (T_SETTLE) after the start or the supply step
before it, and a hold refused when its two halves differ by more than 3e-4 of f (::avrin::meas::hold_hz),
so a hold still settling fails the bench instead of giving a figure. Its figures at the three corners,
against the 80-run bench's, and the check of 5.5 ns against 6.5 ns, are in docs/vco-ramp-check.md.
Not changed: the bias's settling itself (bias_cgm), which also sets how the ring answers supply noise
faster than a few ns; that is for the deterministic-jitter row (10 mV of 100 MHz ripple) to measure.
