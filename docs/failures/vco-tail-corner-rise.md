# The ring's stage current rose 7 % from tt to ss_hot: bias_cgm's replica feed follows T/R

## Seen
benches/unit/ring_bias_op.sp (the tree of ae78a09, transistors): a stage draws 521.5 / 558.7 / 494.2 uA at
tt / ss_hot / ff_cold, +7.1 % at ss_hot, where its tail stack has no headroom (the cascode N3 46 mV across
it against 125 mV of vdssat, the tail N4 154 mV against 198; cells/ring_stage.md). The more current there,
the less room, and the more the current follows vdd: 0.735 % for 1 % of vdd at ss_hot. With bias_cgm's N6
at 6 units (12 % less current at tt, 8 % at ss_hot) the lock points' pushing at ss_hot fell from 0.149 to 0.053 %/%,
but the current at tt fell as much, and with it bandwidth_typical (docs/failures/vco-pushing-lock-ss.md).

## Cause
bias_cgm's replica N6 was fed by N5 alone, a mirror of the constant-gm core: its current goes as T/R in
weak inversion, +18 % from tt to ss_hot (125 C, R x 1.15). The replica runs in triode below the tails'
drain, so the tails take 1.25 / 1.13 / 1.30 times its current a fin at tt / ss_hot / ff_cold: +18 % times
0.905 is the +7.1 %. A replica with the tail's cascode over it read +7.4 % in a deck not kept (not rerun
for this note): the feed's law is what rises.

## Fix (commit 6342bd6): a feed that mixes T/R with 1/R
N5 7 -> 4 units on pb (T/R), and beside it RX from vc to y: vc - y is the follower N32's |Vgs| at its
current, 0.258 / 0.257 / 0.259 V at tt / ss_hot / ff_cold (it does not move with the corner at that
density), so RX carries about 0.26 V / R: -13 % at ss_hot, +18 % at ff_cold. It needs no amplifier of its
own, does not see vdd (both ends are vss-referenced), and with en low both ends are clamped to vss.
RX's current into y also raises y toward the tails' drain, which lowers the tail-to-replica ratio, so
the share that holds the current flat is a little over the 26 % that the two laws alone would ask.
Tries (benches/unit/ring_bias_op.sp, the netlist edited in a scratch folder, transistors, 2026-12-21):

| N5 units, RX | stage tt (uA) | stage ss_hot (uA); from tt | stage ff_cold (uA); from tt | y tt / ss_hot (V) |
|---|---|---|---|---|
| 7, none (ae78a09) | 521.5 | 558.7; +7.1 % | 494.2; -5.2 % | 0.086 / 0.118 |
| 5, 54k | 488.2 | 517.1; +5.9 % | not run | 0.093 / 0.118 |
| 4, 30k | 491.0 | 503.9; +2.6 % | not run | 0.105 / 0.126 |
| 4, 26k | 509.9 | 514.9; +1.0 % | not run | 0.111 / 0.133 |
| **4, 24k (kept)** | 521.4 | 521.4; 0.0 % | 544.0; +4.3 % | 0.116 / 0.137 |

Kept: 4 units and 24k, tt's current as before, ss_hot's 6.7 % lower, ff_cold's 10 % higher than before
(4.3 % above tt's; band_low at ff_cold moves about a quarter of the current's change, about +2.5 %, from
2.337 toward 2.40 GHz against 2.5: the oscillator bench's figure is below). At ss_hot the stage current
moves 0.570 % for 1 % of vdd (0.735 before; benches/unit/ring_tail.sp with the same netlist).

## The oscillator bench on it
`signoff sim signoff/avrin.toml vco --corner C --out build/h_push/vco2_C` on commit 6342bd6 (this repair
and the varactor's vcm of b5d350a; transistors, 2026-12-21, every supply pair without a node shunt).
Before: the `.ci/run` of be78774; in brackets b5d350a alone (build/h_push/vco_ss, ss_hot only):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| supply_pushing_lock (%/%); before | 0.0103 (N = 14); 0.0138 | **0.0692** (N = 18, band 14 at 0.326 V); 0.1489 (0.1364) | 0.0056; 0.0052 |
| supply_pushing, mid control, worst band (%/%); before | 0.0103; 0.0133 | 0.0737 (band 15; 0.059 to 0.074); 0.1438 (0.1421) | 0.0057; 0.0059 |
| band_low (GHz); before | 1.8746; 1.880 | 1.5708; 1.616 (1.6156) | **2.3717**; 2.337 |
| band_high (GHz); before | 6.7069; 6.720 | 5.4762; 5.602 (5.5925) | 8.639; 8.507 |
| band_overlap (%); before | 60.95; 60.93 | 35.65; 33.72 (31.38) | 74.37; 75.07 |
| ring_ma, band 8 mid control (mA); before (the run on cb525b7, whose cells are ae78a09's) | 2.0912; 2.0916 | 2.1114; 2.2760 (2.2758) | 2.1789; 1.9786 |
| bench cpu_s | 1810.8 | 1701.2 | 2373.6 |

The lock points (vco_lock_push.csv): tt N = 10 band 4 at 0.3253 V 0.0060, N = 12 band 7 at 0.3348 V 0.0073,
N = 14 band 9 at 0.3555 V 0.0103, N = 16 band 11 at 0.3209 V 0.0100, N = 18 band 12 at 0.3694 V 0.0093 %/% (the
same bands as before; N = 16 at 0.3213 V on 8a2a11c by vco_lock_op.sp); ss_hot N = 10 band 7 at 0.3480 V 0.0587, N = 12 band 10 at 0.2340 V
0.0612, N = 14 band 11 at 0.4149 V 0.0590, N = 16 band 13 at 0.2917 V 0.0645, N = 18 band 14 at 0.3257 V
0.0692 %/% (the worst); ff_cold N = 10 band 0 at 0.2452 V 0.0021 (2.4791 GHz, -0.84 %
of the target: the parabola's point, within the bench's 1 %), N = 12 band 2 0.0042, N = 14 band 5 0.0041,
N = 16 band 7 0.0056, N = 18 band 9 0.0051 %/%.
At ss_hot the aim of 0.1 %/% is met with room at every lock point. The costs: the pump's current
follows vbn (benches/unit/cp_dc.sp on this tree, transistors: 51.22 / 50.20 / 54.70 uA at mid rail at tt /
ss_hot / ff_cold, against 51.2 / 54.4 / 49.8), so the loop's gain falls about 8 % at ss_hot and rises
about 10 % at ff_cold (the model and loop benches were not run on it); the ring draws 10 % more at
ff_cold; and at ff_cold band 0, the only band that holds N = 10, now counts 69 of 64 at vmid (8.8 % fast,
7.8 % by the count, against the rule's BAND_DOWN_PCT of 8): one count from a failed calibration. The
model bench's cold start at ff_cold once counted one more than the settled count while vctrl still fell
toward vmid (rtl/avrin_params.svh's note), so the cold start there may fail on this tree (the model
bench was not run on it). The next try lowered band 0 by the bank's unit capacitor and was withdrawn
(docs/failures/capbank-unit-ff-band0.md); the rule's numbers 10 below and 12 above would keep every
choice of these curves at the three corners and accept band 0 up to 70 counts (calculated there).
