# ff_cold, N = 10: band 0 one count from a failed calibration after the bias of 6342bd6

## Seen
The oscillator bench at ff_cold on commit 6342bd6 (`signoff sim signoff/avrin.toml vco --corner ff_cold
--out build/h_push/vco2_ff`, transistors, 2026-12-21): band 0, the only band that holds 2.5 GHz there,
runs at 2.72 GHz at the bias's vmid (0.3827 V) and counts 69 of 64 (floor(64 x 2.72 / 2.5)). The rule
(rtl/avrin_params.svh) keeps a fast candidate while its error by the count, 5/64 = 7.8 %, is under
BAND_DOWN_PCT, 8: one more count (70, 9.4 %) is a failed calibration. On the bias before (ae78a09) band 0
counted 68; the model bench's cold start there once counted one more than the settled count while vctrl
still fell toward vmid (the rule's note in rtl/avrin_params.svh), and failed at 7 % for it.

## Cause
The replica feed of 6342bd6 (docs/failures/vco-tail-corner-rise.md) holds the stage current from tt to
ss_hot by a share of ~1/R current, which rises at ff_cold where R is 15 % low: a stage draws 544.0 uA
there against 494.2 before (+10 %), and band 0 runs about 2 % faster (band_low 2.3717 against 2.337 GHz).

## Try: the bank's unit capacitor 6.0 -> 6.2 fF (commit 98d0001)
The bank's capacitors are on in band 0 and off in band 15: a larger unit lowers the low bands most and
leaves the top band (band_high at ss_hot) nearly where it was. About 136 fF load a node in band 0 at
ss_hot (its frequency against band 15's, 1.571 against 4.659 GHz, with the bank's 90 fF on, calculated),
so 3 fF more is about 2 % of band 0's load, for about 1.5 to 2 % of its frequency (an estimate).

Figures (`signoff sim signoff/avrin.toml vco --corner C --out build/h_push/vco3_C` on commit 98d0001,
transistors, 2026-12-21; in brackets 6342bd6 with 6.0 fF, the runs of docs/failures/vco-tail-corner-rise.md):

| figure | ss_hot | ff_cold |
|---|---|---|
| band_low / band_high (GHz) | 1.5386 / 5.4760 (1.5708 / 5.4762) | 2.3294 / 8.6380 (2.3717 / 8.6390) |
| band_overlap (%) | 33.62 (35.65) | 73.62 (74.37) |
| band 0 at vmid: count of 64 | not the choice | 68, 2.66 GHz (69, 2.72 GHz) |
| supply_pushing / pushing_lock (%/%) | 0.0750 / 0.0689 (0.0737 / 0.0692) | 0.0047 / 0.0052 (N = 16, band 7 at 0.4266 V) (0.0057 / 0.0056) |
| the least margin of a chosen band to its end, by the rule (% of the target) | **1.0** at N = 10 (band 8 at 0.179 V) and 1.9 at N = 14 (band 12 at 0.204 V) (3.0 at N = 12, band 10) | 6.8 at N = 10, band 0 (5.1) |
| bench cpu_s | 1526.7 | 2070.4 |

The ss_hot lock points: N = 10 band 8 at 0.1793 V 0.0632, N = 12 band 10 at 0.2644 V 0.0599, N = 14 band 12
at 0.2038 V 0.0642, N = 16 band 13 at 0.3051 V 0.0644, N = 18 band 14 at 0.3326 V 0.0689 %/%.
The ff_cold lock points: N = 10 band 0 at 0.2782 V 0.0033, N = 12 band 3 at 0.3408 V 0.0041, N = 14 band 5
at 0.4066 V 0.0047, N = 16 band 7 at 0.4266 V 0.0052, N = 18 band 9 at 0.3942 V 0.0026 %/%; least margin
6.8 % (N = 10).
(The margins: scratch Tcl on each run's vco_bands.csv calling the bench's own lock_point with
rtl/avrin_params.svh's numbers, not kept; f_lo and f_hi of the chosen band against N x 250 MHz.)

## Withdrawn (commit 0e3badc reverts it)
It bought ff_cold's count back (68) at ss_hot's expense: at ss_hot the bands moved under the targets so
that N = 10 now takes band 8 29 mV above the control range's low end (1.0 % of the target from band
8's end) and N = 14 band 12 (1.9 %), against a least margin of 3.0 % with 6.0 fF. The bank stays at
6.0 fF. What is left open on 6342bd6: ff_cold's N = 10, band 0 at 69 of 64 (7.8 % by the count against
BAND_DOWN_PCT 8). On the curves of 6342bd6 at the three corners, the rule's numbers 10 below and 12
above (rtl/avrin_params.svh, not changed here) make the same choice at every ratio and corner as 8 and
9 (the same scratch script) and would accept band 0 at ff_cold up to 9.4 % by the count (70); the
model bench's cold start at ff_cold was not run on 6342bd6.

## Fix: band 0's own capacitors (commit 00db2ad)
A pair of 9.0 fF capacitors a stage side, switched on at code 0 alone (z0 = NOR of the band pins, a
2-fin switch between the sides; cells/cap_bank.md), slows band 0 alone. `signoff sim
signoff/avrin.toml vco --corner C` on 00db2ad (transistors, 2026-12-22 17:27 UTC), against the .ci/run
of d4e15a0 in brackets:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band_low (GHz) | 1.7794 (1.8744) | 1.4883 (1.5701) | 2.2592 (2.3724) |
| band_high (GHz) | 6.6848 (6.7072) | 5.4563 (5.4746) | 8.6141 (8.6421) |
| band_overlap (%) | 49.33 (60.98) | 18.21 (35.78) | 66.66 (74.36) |
| the pair 0/1's overlap (%), the only pair that moved by more than 0.1 | 49.3 (78.3) | 18.2 (64.6) | 66.7 (85.6) |
| band 0 at vmid, N = 10: count of 64 (the fixture's held run) | - | - | 65, 2.5730 GHz (69, 2.7181 GHz) |
| band 0's margin to its low end at 2.5 GHz (%) | - | - | 9.6 (5.1) |

At ff_cold N = 10 the rule accepts up to 69 (5 counts fast): 4 counts to spare, 3 where the logic counts
one more. The choices of tt's and ss_hot's N = 10 stay (bands 4 and 7), and so every choice at every
other ratio (bands 1 to 15 moved by 0.05 to 0.2 % at vmid, the off-state load of Cz: rtl/README.md,
"Margins"). The price is the pair 0/1's overlap, lowest at ss_hot (18.2 % against the limit's 15 %): that
pair spans 1.49 to 1.69 GHz there, below every ratio's target. 8 fF would keep about 5 points more
of it (0.62 % of band 0's frequency a fF, 8.3 points of the pair's overlap per % at ss_hot, estimated
from the runs here) at one count less to spare (66 of 64 at ff_cold, estimated); not run.
