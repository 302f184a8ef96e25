# Supply pushing at the lock points, ss_hot: 0.27 %/% at N = 12 against 0.25 (met since commit cb525b7: 0.149 %/%; 0.066 with bias_cgm's N6 at 6 units; 0.069 on 6342bd6)

## Seen
The oscillator bench's lock points (`signoff sim signoff/avrin.toml vco --corner ss_hot` on commit
4ba21e0, transistors; vco_lock_push.csv): at each ratio the band that the logic's search picks on the
bench's own curves, the control where that band's parabola through f_lo, f_mid, f_hi reaches
N x 250 MHz, and there vdd -1 % and +1 %, each from its own operating point:

| N | band | vctrl (V) | f there / target | pushing (%/%) |
|---|---|---|---|---|
| 10 | 8 | 0.3271 | -1.5e-4 | 0.2179 |
| 12 | 11 | 0.1995 | +1.3e-3 | **0.2677** |
| 14 | 12 | 0.3308 | -2.1e-5 | 0.2160 |
| 16 | 13 | 0.4101 | +2.4e-3 | 0.2062 |
| 18 | 14 | 0.4271 | +3.0e-3 | 0.2086 |

pushing_lock (the worst) is 0.2677 %/% against supply_pushing_lock's 0.25. On commit 7852a06 (the
operating points without a node shunt in the run, and the pump's and bias's arrays as instances of
multiplicity m) the same bench read 0.2176 / 0.2687 / 0.2155 / 0.2060 / 0.2075 at the same bands,
N = 12 at 0.1988 V: pushing_lock 0.2687, the miss is not the shunt's. The same run's pushing at mid
control (0.3325 V) is 0.2295 at worst (band 0) and 0.2150 in band 11: the lock point N = 12 sits 0.13 V
below mid control in the flat low end of band 11, where the pushing is 0.053 %/% higher than at mid
control in the same band. The N = 12 pair ran with a node shunt of 1e8 Ohm (1e9 and 1e10 each failed
one of its operating points); the mid-control pairs that ran at 1e8 (bands 1, 2, 5, 10, 13) lie on the
smooth run of their neighbours' pushing within 0.001 %/%, so the shunt does not make the miss.

## Cause
The ring's tail stack at ss_hot. In copies of the oscillator bench's decks (transistors, 2026-12-20, decks
not kept) band 0 at mid control read 0.2293 %/% as drawn, 0.2032 with bias_cgm on a fixed supply and
-0.020 with an ideal tail: 89 % of the pushing was the tail stack, 11 % the bias. The stack had no
headroom there: the pair's source t at 0.198 V, the cascode N3 with 41 mV across it against its 175 mV
of vdssat (gm/gds 0.21: a resistor), the tail N4 at 158 mV against 265; the ring's current moved 1.1 %
for 1 % of vdd. At low control the varactor's cm-biased slices carry the gain, and their bias (the
outputs' common mode, vdd - I R/2) follows the tail current: the pushing grows toward a band's low end,
where the loop locked at N = 12 (band 11, 0.199 V), beside the 0.215 %/% of mid control in that band.

## Attempt 1: the tail stack at half the current density, N6 at 5 units (commit cb525b7; met)
Changed (cells/ring_stage.md has the sizes and their reasons): pair 60 -> 120 fins, cascode 160 -> 320
fins, tail 56 fins -> 8 units of 14 fins (112), bias_cgm's replica N6 2 -> 5 units of 1 fin (vbn 0.507
-> 0.405 V at ss_hot), vbn's other users doubled (the pump's N17, the out_buffers' tails); the
out_buffer's pairs as 3 units of 1 fin. One stage at DC (benches/unit/ring_tail.sp, bias_cgm on vbn):
the current's move for 1 % of vdd at ss_hot 0.736 %/% (1.129 before), 558.7 uA a stage (485.0).
Figures (`signoff sim signoff/avrin.toml vco --corner C --out build/w_ring/C` in a clean clone of commit
cb525b7, transistors, 2026-12-20; ff_cold: its 16 bands, run build/w_ring/ff_cold_r1 and again in build/w_ring/ff_cold with
rtl/avrin_params.svh's BAND_DOWN_PCT at 7, that run stopped by hand after its 16 bands for attempt 2):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| pushing_lock (%/%); before (.ci run on a clean clone of 5a5886f) | 0.0139; 0.0599 | **0.1487** (N = 16); 0.2687 (N = 12) | not run; 0.0020 |
| pushing, mid control, worst band (%/%); before | 0.0133; 0.0567 | 0.1439; 0.2289 | 0.0060; 0.0044 |
| band_low / band_high (GHz); before | 1.8797 / 6.7197; 1.7987 / 6.6299 | 1.6164 / 5.6023; 1.4505 / 5.2785 | 2.3367 / 8.5069; 2.2620 / 8.4692 |
| band_overlap (%); before | 60.93; 60.02 | 33.72; 39.11 | 75.07; 74.57 |
| ring current, band 8 mid control (mA); before | 2.0916; 2.1142 | 2.2760; 1.9723 | 1.9786; 2.0590 |
| bench cpu_s; before | 1718.0; 1717.9 | 1574.5; 1639.6 | not whole; 2096.9 |

The ss_hot lock points (vco_lock_push.csv): N = 10 band 7 at 0.2809 V 0.1227, N = 12 band 9 at 0.3705 V
0.1224, N = 14 band 11 at 0.3583 V 0.1275, N = 16 band 13 at 0.2271 V 0.1487, N = 18 band 14 at 0.2662 V
0.1456 %/%; every pair without a node shunt. The mid-control pushing rises from 0.111 (band 0) to 0.144
(band 15). At tt the lock points read 0.0083 to 0.0139 %/% in magnitude (f falls with vdd there). On
these curves ff_cold's N = 10 needs band 0 at 6.25 % fast at vmid, which BAND_DOWN_PCT 6 refused
(calibration failed: the first ff_cold run, build/w_ring/ff_cold_r1, stopped there after its 16 bands);
the rule's numbers are now 7 and 9, which change no choice at tt and ss_hot (rtl/avrin_params.svh).
Costs: the ring draws 15 % more at ss_hot (the replica's drain sits below the tails', cells/ring_stage.md),
1 % less at tt; band 0 at ff_cold is 3.3 % faster (2.337 GHz, against 2.5); the ss_hot overlap fell to 33.7 %.
The pump's amplifier tails on vbn (NA1, N7) now carry about half their former current (not this
note's cells; not rerun here). Not run on this ring: the loop, model and mismatch benches, doubled
wire loads.

## Attempt 2: N6 at 6 units (met; the aim of 0.1 met at ss_hot)
Changed from attempt 1: bias_cgm's replica N6 5 -> 6 units of 1 fin (18.7 fins of tail a replica fin),
the pump's N17 4 -> 5 units, the out_buffers' tails 2 units of 5 -> 2 units of 6 fins (vbn's users kept at
their currents, cells/charge_pump.md, cells/out_buffer.md). In copies of the bench's supply pairs on
attempt 1's ring with 6 units (the bench's own procedures, 2026-12-20): ss_hot band 13 at 0.227 V, the
N = 16 lock point of attempt 1, 0.0621 %/% against 0.1498 with 5 units; band 0 and 15 at mid control
0.0461 and 0.0593 against 0.1115 and 0.1446, for 9 % less current. At ss_hot the stack sits at the edge
of its headroom: one stage's current moves 0.512 %/% of vdd at 512.6 uA against 0.736 at 558.7
(benches/unit/ring_tail.sp).
Figures (`signoff sim signoff/avrin.toml vco --corner C --out build/w_ring/k6_C`, a clean clone of commit
1ed66ed with this change, transistors, 2026-12-20; ss_hot with rtl/avrin_params.svh's numbers 7 and 15,
k6_ss_hot2; tt and k6_ss_hot with 7 and 9, which give tt the same choices):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| pushing_lock (%/%) | 0.0074 | **0.0526** (N = 12, band 10 at 0.246 V); 0.0662 with 7 / 9 (N = 14, band 12 at 0.198 V) | not measured (below) |
| pushing, mid control, worst band (%/%) | 0.0071 | 0.0580 (band 15; 0.043 to 0.058 over the bands) | 0.0079 |
| band_low / band_high (GHz) | 1.8235 / 6.5497 | 1.5631 / 5.4580 | 2.2798 / 8.2888 |
| band_overlap (%) | 63.19 | 37.61 | 75.76 |
| ring current, band 8 mid control (mA) | 1.8375 | 2.0732 | 1.7324 |
| bench cpu_s | 1681.8 | 1426.7 (k6_ss_hot: 1512.1) | not whole |

The ss_hot lock points with 7 / 15 (k6_ss_hot2, every pair without a node shunt): N = 10 band 7 at 0.3563 V
0.0441, N = 12 band 10 at 0.2461 V 0.0526, N = 14 band 11 at 0.4220 V 0.0416, N = 16 band 13 at 0.3013 V
0.0508, N = 18 band 14 at 0.3342 V 0.0520 %/%. With 7 / 9 (k6_ss_hot): N = 10 band 7 at 0.3563 V 0.0441, N = 12 band 10 at 0.2461 V
0.0526, N = 14 band 12 at 0.1983 V 0.0662, N = 16 band 13 at 0.3013 V 0.0508, N = 18 band 14 at 0.3342 V
0.0520 %/%. With 7 / 15 N = 14 takes band 11 (0.422 V), 4.3 % from its edge against band 12's 1.8 %
(rtl/avrin_params.svh has the calculation).
ff_cold (k6_ff_cold): the 16 bands ran and the bench printed their figures (the table), then stopped at
its first lock point: N = 10, band 0 (count 67 of 64 at vmid), the parabola through band 0's three points
reaches 2.5 GHz at 0.3059 V, where the supply pair ran at 2.4704 GHz, -1.18 % of the target, beyond the
bench's LOCK_TOL of 1 % (an error of the bench; pushing there 0.0001 %/%). Band 0's curve at ff_cold
bends below its parabola at its low end: the cell before put N = 10 at 0.330 V with -0.51 %. So the
ff_cold rows give no value on this ring until the lock point is found closer than the parabola finds it
(a second run at the control corrected by the first run's f and the parabola's slope, in the bench) or
N = 10 sits nearer band 0's mid control; neither was done here. In place of the bench's lock points (not
the row: a script of this run's folder calling the bench's own run_push on k6_ff_cold's cells and header,
2026-12-20, not kept), the supply pairs at the bands the rule picks, N = 10 at 0.326 V (the control
corrected by the first pair's f and the parabola's slope) and the others at the parabola's controls:
N = 10 band 0 2.5105 GHz -0.0016 %/%, N = 12 band 3 at 0.370 V 3.0020 GHz -0.0025, N = 14 band 6 at
0.350 V 3.4924 GHz -0.0019, N = 16 band 8 at 0.356 V 3.9944 GHz -0.0015, N = 18 band 9 at 0.433 V 4.5144
GHz -0.0027 %/% (f falls with vdd at ff_cold): every pair without a node shunt, within 0.3 % of its
target. The pump on this bias (benches/unit/cp_dc.sp, a clean clone of
1ed66ed with this change): 55.80 / 59.11 / 54.32 uA at tt / ss_hot / ff_cold against 52.53 / 52.74 / 51.94
before. Costs against attempt 1: 12 % less ring current at tt (1.84 against 2.11 mA before either
attempt: the ring's power at tt 1.29 mW against 1.48), the swing at tt 0.209 V peak to peak a side in band
8 (0.239 before), band 0 at ff_cold 2.280 GHz at 0.15 V (2.262 before either, 2.337 with attempt 1). Not
run on this ring: the loop, model and mismatch benches (the loop bandwidth follows the pump's +6 % at tt and
the ring's Kvco at its lock point), doubled wire loads, the out_buffer at this swing alone.

## Fix
The tail stack at under half its first current density, bias_cgm's N6 at 6 units (attempt 2). What is
left: the ring's current at ss_hot is still 12 % above tt's, because bias_cgm's replica drain (y, 0.102 V
at ss_hot) sits below the tails' (0.164 V); a replica with the tail's cascode over it would remove that
spread and give back the current at tt.

## Attempts 3 and 4 (on the ring of cb525b7, N6 at 5 units): the varactor's cm slices on a replica level, and a feed that does not rise at ss_hot
Attempt 3 (commit b5d350a): the varactor's cm-biased slices take bias_cgm's new output vcm, a cascoded
replica of the outputs' common mode, in place of the outputs themselves: pushing_lock at ss_hot 0.1364
%/% (N = 18), each lock point at its band's mid-control figure (docs/failures/vco-varactor-cm-bias.md).
Attempt 4 (commit 6342bd6): bias_cgm's replica fed by a mix of the core's current (~T/R) and RX's (~1/R),
so that a stage draws 521.4 uA at tt and at ss_hot: pushing_lock 0.0692 / 0.0056 %/% at ss_hot / ff_cold
(docs/failures/vco-tail-corner-rise.md has the three corners), tt's current kept (the loop and model benches not rerun).

