# loop_filter: passive third-order loop filter with hold preset

Ports: in vctrl hold vmid vdd vss.

## Topology and values
R1 in series with C1 from in to vdd, C2 from in to vdd, R3 from in to vctrl, C3 from vctrl to vdd.
The capacitors return to vdd, so vctrl moves with vdd and the varactor (its gates biased from vdd)
keeps its bias. R1, C1 and C2 were chosen on the model's loop figures (model/small_signal.py: small
signal, continuous time, every ratio N = 10..18 and every band that holds N x 250 MHz, each case at its
own gain and pump current, the oscillator's capacitance on vctrl beside C3, and the gain's transfer
Kvco(s) of the control path, the cm-biased varactor slices' lag near 10 to 30 MHz) over the parameter
folders of the model bench's block runs at tt, ss_hot and ff_cold on commit 5a5886f (a clean clone's CI
run), with kvco_ac.csv measured on those corners' cells (job_kac, benches/lib/model_blocks.tcl):

| filter (R1, C1, C2) | bw at tt | least | most | peaking (worst case) | peaking at 0.8 / 1.2 x the gain |
|---|---|---|---|---|---|
| 4.2k, 87p, 3.5p (before) | 7.61 MHz | 4.76 | 9.61 | 1.436 dB (ss_hot, N 16, band 14) | 1.50 / 1.95 dB |
| 4.46k, 83.5p, 2.72p (`--design`) | 8.16 | 5.02 | 10.31 | 1.191 (ss_hot and ff_cold) | 1.38 / 1.67 |
| 4.6k, 79p, 0.8p | 8.02 | 4.83 | 10.60 | 1.059 (ff_cold, N 12, band 5) | 1.25 / 0.93 |

(model: calculations on those folders' curves, the curve's local slope as the gain, not runs of these
filters; without the lag the 4.6k filter gives 7.98 / 4.72 / 9.89 MHz and 1.041 dB.) The worst peaking
of the filter before was set by C2's pole near 11 MHz, not by the zero: at that case C2 x 0.5 gave 0.49
dB, C1 x 1.5 gave 1.31 and 20 % more gain 1.94. With C2's pole near 44 MHz more gain lowers the
peaking, so a ring whose gain moves keeps the margin; the search's best (its typical bandwidth at the
edge of the 0.2 MHz it is held to, the least margin of the other rows 0.203) keeps its pole at 14 MHz and
rises to 1.67 dB with 20 % more gain.

The ring's tail stack at half the current density (cb525b7) lowered the gain: the model bench on
9944378 (R1 4.6k; clean clone, transistor block runs, held-step gains and the lag) gave bw_mhz 7.071
MHz at tt, under 7.2 (least 5.149, most 8.056, peaking 0.721 dB; build/w_model/m2), and at ss_hot least
4.494, most 7.034, peaking 0.642 (build/w_model/m1). R1 = 5.1k centres it again; on those two folders
(calculated, model): tt 8.047 MHz, least 5.810, most 9.149, peaking 0.614 dB; ss_hot least 5.092, most
8.005, peaking 0.546; on the ff_cold folder of 5a5886f (the ring before, with the lag) least 5.399, most
11.908, peaking 0.907 (N 12, band 5). The model bench's and loop bench's runs on the built filter are in
docs/failures/loop-filter-retune.md.
- R1 = {5.1k*rscale}: with icp and the gain, the loop bandwidth (8 MHz at tt, N = 16).
- C1 = {79p*cscale}: with R1, the stabilising zero near 0.4 MHz.
- C2 = {0.8p*cscale}: the pole 1/(2 pi R1 C2 C1/(C1+C2)) near 39 MHz, five times the bandwidth; with R3,
  C3 the ripple's filter at 250 MHz (about 10 dB less than with 3.5 pF: the reference spur estimated
  near -64 dBc from the -74.4 of the loop bench at tt on a72a865, against -35).
- R3 = {1.0k*rscale}, C3 = {0.2p*cscale}: with the oscillator's own capacitance on vctrl (0.34 to
  0.76 pF, the varactor slices' channels; the model bench measures it) the third pole is near 170 to
  330 MHz. At 4.8 kOhm (the first cut) that capacitance put the pole near 40 to 90 MHz, whose phase
  lag took the peaking over 1.5 dB at the low-gain cases unless C1 grew to about 180 pF.
- The first cut (R1 4.0k, C1 62p, C2 1.2p, R3 4.8k at 101 uA) was designed for 1.5 GHz/V at tt and
  gave 15.0 MHz at tt, N = 16, on the staggered varactor (the model bench at tt, tree of cc0d10d).
- R4 = {100meg*rscale} from vctrl to vmid: the DC path of in, vctrl and n1 while the pump and the
  hold switches are off. Without it their only path is the off switches' leakage (about 2e-11 S at
  ff_cold, where the voltage of zero leakage current is near 0.15 V, not vmid), and ngspice's
  operating point of decks holding the filter failed at ff_cold (docs/failures/bias_ff_op.md). A
  first value of 1 GOhm cured that, but the idle pump's own leakage falls as its output rises (its
  off switches follow dmy, which follows out): a negative conductance of up to about 2e-9 S at tt
  and 2e-8 S at ss_hot (charge pump bench with both switches off, out swept; deck not kept). With
  1 GOhm the operating point of bias, pump and filter then failed at tt; 100 MOhm converges at all
  three corners. (At ss_hot the pump's negative conductance is still the larger one; the operating
  point converges there all the same, but the idle DC level of vctrl is the pump's, not vmid.)
  Cost: 2 nA at 0.2 V from vmid, which the pump restores every cycle: 2n/51u x 4 ns = 0.16 ps of
  static phase error at the pump's 51 uA at tt (cp_dc.sp on 8a2a11c; 0.08 ps was the first cut's 100 uA);
  its pole with C1 is near 27 Hz, far below the loop's bandwidth.
  R4 is an ideal resistor (ASAP7 has none) of a value that no on-chip resistor of practical area
  gives: a circuit must take its place before layout (docs/operating-points.md).
hold: transmission gates N3/N4 (vctrl to vmid) and N5/N6 (in to vmid), 8 fins each at l=20n, and
N7/N8 (C1's node n1 to vmid), 24 fins at l=20n; holdb from the inverter N1/N2 inside the cell.
Presetting both in and vctrl avoids a slow settle through R3; the switch on n1 takes C1 to vmid
directly, not through R1 (below: the preset). 24 fins on n1 for its on resistance: at 8 fins (the
other switches' size; 16 and 24 tried in the same deck, transistors, the bias at its present size)
n1 lagged vmid by 1.5 times vmid's own error in the preset's tail at ss_hot and reached 1 mV at 1118
ns; 16 fins 850 ns, 24 fins 753 ns, 32 fins 703 ns. Its leakage off grows with its fins (below);
its charge at hold's fall goes into C1's 79 pF (a few uV), not into vctrl's C3.

## The preset (benches/unit/filter_preset.sp; transistors, bias_cgm with the filter as in the PLL)
The logic holds en low and hold high in OFF, then raises en and keeps hold high through BIAS_WAIT
(1.024 us) and the band search. With en low bias_cgm ties vmid to vdd, so every node of the filter
starts at vdd; after en rises vmid's sink pulls the filter down to vmid through the hold switches.
The deck starts from that operating point (en low, hold high), raises en at 20 ns, and compares each
node with a copy on from the start. Runs: `make unit DECK=benches/unit/filter_preset.sp CORNER=C`,
2026-12-22, on the cells of commit 7c4bcf3 (before: no switch on n1, vmid's sink 62 uA) and of commit
2c67a29 (after: the switch on n1, vmid's diode and sink at twice the fins a unit, about 122 uA; the
bench of 21db432). Times from en's rise, ns; errors against the settled copy when the search starts
(en + 1.024 us), mV. Before / after:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| vctrl within 1 mV | 2440 / 520 | 3408 / 710 | 1692 / 386 |
| vctrl within 5 mV | 1563 / 406 | 2208 / 539 | 1079 / 312 |
| n1 (C1) within 1 mV | 3279 / 548 | 4480 / 753 | 2317 / 402 |
| n1 within 5 mV | 2399 / 433 | 3277 / 582 | 1699 / 329 |
| in within 1 mV | 2550 / 522 | 3548 / 714 | 1773 / 387 |
| vmid within 1 mV | 2305 / 518 | 3201 / 706 | 1614 / 384 |
| vctrl's error at the search's start | +13.60 / +0.0008 | +24.89 / +0.052 | +5.78 / +0.0000 |
| n1's error at the search's start | +61.2 / +0.0012 | +100.8 / +0.078 | +28.9 / -0.0000 |
| vmid's error at the search's start | +10.64 / +0.0005 | +18.82 / +0.050 | +4.72 / -0.0001 |
| settled vmid (V) | 0.346368 / 0.346368 | 0.303502 / 0.303495 | 0.382619 / 0.382619 |

Criterion: vctrl and C1 within 1 mV of the settled preset before the search's first window. One count
of the search is 1/64 of the target (1.6 %); at the oscillator's gain over f of about 61 %/V, 1 mV is
0.06 % of f, about 1/26 of a count: the preset then moves no count, while the 14 to 25 mV left before
(0.8 to 1.5 % of f) was most of a count. C1 counts as much as vctrl: through R1 and in's switch it pulls
in and vctrl off vmid during the search (before: vctrl 13.6 mV off with C1 61 mV off at tt), and after
the search hold falls with C1 where it is, the loop's start. After the change C1's node is within 1 mV
753 ns after en at ss_hot, the slowest: 271 ns (26 % of BIAS_WAIT) before the search starts, where it
is 0.08 mV off; at tt and ff_cold 0.001 mV or less.

Why it was slow: R1 C1 (403 ns) lay in the path of C1's charge, and vmid's output resistance behind
it: vmid is a pmos diode (N11) on a fixed sink (N12). The sink slews the filter (79 pF from vdd) and
then the diode's 1/gm sets the tail with C1 (at 62 uA, through an 8-fin switch on n1, a time
constant of about 240 ns at ss_hot, read from the run's tail); through R1 the tail was (R1 + Ron + 1/gm) C1 and C1's current held vmid itself 10 to 19 mV
high at the search's start. The switch on n1 alone (8 fins, the sink as it was) brought vctrl's 1 mV to
1067 / 1478 / 776 ns, still past 1.024 us at tt and ss_hot; with the sink and the diode at twice the
fins a unit (bias_cgm.md) and 8 fins on n1: 678 / 980 / 470 ns, n1 769 / 1118 / 525; with 24 fins on
n1 the table's figures (the same deck, transistors, decks of those variants not kept).

A search that starts again from lock (a retune, TRACK's time-out) has no BIAS_WAIT: hold rises with the
filter at the lock point, and the first window counts from 40 ns to 296 ns after it. The same deck's
copies from the lock range's ends (in, vctrl and n1 at 0.15 V / vdd - 0.15 V, the bias on; bench of
commit b74bf42, 2026-12-22; before / after, times from hold's rise, errors of vctrl from the
settled vmid):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| from 0.15 V: vctrl within 1 mV (ns) | 2034 / 324 | 2676 / 470 | 1452 / 210 |
| from 0.15 V: vctrl's error at the window's start / end (mV) | -36.4 / -23.2 before, -62.8 / -1.48 after | -33.1 / -23.7, -65.0 / -5.21 | -36.7 / -19.5, -48.3 / -0.15 |
| from vdd - 0.15 V: vctrl within 1 mV (ns) | 2089 / 392 | 2951 / 567 | 1430 / 271 |
| from vdd - 0.15 V: vctrl's error at the window's start / end (mV) | +45.8 / +27.7 before, +106.2 / +3.88 after | +51.9 / +36.2, +110.7 / +12.6 | +42.0 / +20.2, +106.3 / +0.58 |
| vmid's largest move, from 0.15 V / from vdd - 0.15 V (mV) | 126 / 161 before, 136 / 171 after | 102 / 148, 109 / 160 | 140 / 176, 153 / 181 |

vmid moves by 0.1 to 0.18 V in both: the filter's charge goes into it, and it is a one-sided source
(pushed up, the diode turns off and only the sink pulls it back). With the switch on n1 the first
window of such a search starts further off (C1's charge reaches vmid at once) and ends nearer (1.5 /
5.2 / 0.15 mV from 0.15 V, 3.9 / 12.6 / 0.6 mV from vdd - 0.15 V, against 20 to 36 mV before); the
windows after it count on a settled vctrl (within 1 mV by 0.21 to 0.57 us, against 1.4 to 3.0 us
before). The logic's first window of a search from lock still counts on a moving vctrl: not changed
here (the logic's SEARCH_SETTLE is the same for every code).

## Figures (benches/unit/loop_filter.sp; transistors for the switches, ideal R and C)
Run: `make unit DECK=benches/unit/loop_filter.sp CORNER=C` at each corner, 2026-12-22, the cells of
commit 2c67a29 and the bench of 21db432 (the leakage read at the operating point; before 21db432 at
the end of a 3 us transient, whose vctrl rows this gives again). The AC rows are those of the run of
f4019e0 (R1 5.1k, C1 79p, C2 0.8p, R3 1.0k, C3 0.2p, R4 100M) to the ohm and 0.1 degree. Leakage:
positive into the filter's node; before the switch on n1 in brackets (the cells of 7c4bcf3, the same
bench).
| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| transimpedance in -> vctrl at 1 / 10 / 100 MHz (Ohm) | 5412 / 4801 / 1497 | 6039 / 5337 / 1323 | 4877 / 4177 / 1697 |
| phase at 10 MHz (deg) | -20.5 | -25.4 | -16.5 |
| hold low: vctrl's source, through R4 and vctrl's switch, vctrl at 0.15 V (pA) | -2002 (-2002) | -1618 (-1618) | -2765 (-2765) |
| hold low: the same, vctrl at vdd - 0.15 V (pA) | 2023 (2023) | 2216 (2216) | 2388 (2388) |
| hold low: in's source, in's switch and n1's through R1, in at 0.15 V (pA) | -9.5 (-2.3) | -731 (-183) | +0.03 (-0.00) |
| hold low: the same, in at vdd - 0.15 V (pA) | 92 (23) | 1907 (477) | 141 (35) |
| hold low: n1's switch alone (R1's current), n1 at 0.15 V (pA) | -7.1 | -549 | +0.02 |
| hold low: the same, n1 at vdd - 0.15 V (pA) | 70 | 1430 | 106 |

The leakage rows hold vmid at vdd - 0.35 V, so R4 alone carries -2000 / +2000 pA of vctrl's rows at tt
(-1435 / +1739 pA at ss_hot, -2765 / +2353 pA at ff_cold); vctrl's switch is the rest. The switch on n1
leaks three times in's 8-fin switch (24 fins): at most 1.43 nA (ss_hot, C1 at vdd - 0.15 V), under R4's
2 nA on vctrl.

Leakage effect: in lock the pump restores the filter's leakage every cycle. R4's 2.8 nA worst
(ff_cold, vctrl at 0.15 V) is 2.8 nA x 4 ns = 11 aC a cycle, against the pump's 50 uA 0.22 ps of
static phase error; n1's switch adds at most 1.43 nA x 4 ns / 61 uA = 0.09 ps at ss_hot (the pump's 61
uA there) and 0.01 ps or less at tt and ff_cold. During the band search hold is high and R4 is
shorted by the hold switches.

The earlier tables (the first cut's values, R1 2.7k, C1 60p, C2 2p, R3 2k, C3 0.25p; R1 4.0k, C1 62p)
gave the preset from vdd in 0.7 to 1.2 us to within 5 mV, from a transient started with the filter
uncharged and the bias from zero (uic), not from the logic's start.

## The loop bench on this cell (transistors)
`signoff sim signoff/avrin.toml loop --corner tt` in the clone of commit ec01d29 (this cell, the bias of
2c67a29, the loop bench's start measuring C1's move in its pre-run), 2026-12-22: every loop row met.
The pre-run's C1 moved +0.104 mV from its start by the first reference edge at the PFD (hold's 0.3 ns
on n1's switch, vmid 21.7 mV above C1's start, and C2's charge back through R1); the main run started
C1 0.104 mV below, and start_charge_mv was +0.0016 mV (C1 against its start there); start_vctrl_mv
+0.72 mV. Settled at 60.0 ns (60 in the `.ci/run` of 4859de0), C1 drifting -0.043 mV/us over the judged
cycles; wander 0.413 ps, static phase 0.085 ps (balance 0.362 ps), 6.0 ppm, spur -77.3 dBc (-93.15 in
that run), power 2.085 mW (2.041: the bias's sink), model_error_pct 4.16 % (the model with its own n1
switch started where the main run started C1); main run 775 CPU-s, the bench 1146.

Run again at tt on commit 940c319 (the main run's halts on the grid): every loop row met, the same
start (C1's move +0.104 mV, start_charge_mv +0.0016), settled at 60.0 ns, C1 drift -0.041 mV/us,
wander 0.399 ps, static phase 0.098 ps, 5.89 ppm, spur -82.8 dBc (-77.3 with the halts before: the
spur's figure moves with the run's steps), power 2.085 mW, model_error_pct 4.16 %; main run 960 CPU-s.

At ff_cold (`signoff sim ... loop --corner ff_cold` on commit 940c319: the main run's halts on the grid
of HALT_PHASE; on 621b47f and dd1b4f7 its main run had stopped at 63.2 ns, docs/failures/loop-halt-at-edge.md):
every loop row met. C1's pre-run move -0.110 mV (vmid below C1's start), start_charge_mv -0.0022 mV,
start_vctrl_mv -1.13 mV; settled at 76.0 ns (84 in the `.ci/run` of 4859de0), C1 drifting -0.006 mV/us;
wander 0.223 ps, static phase 0.790 ps (balance 0.822), 1.42 ppm, spur -84.4 dBc, power 2.255 mW,
model_error_pct 5.31 %; main run 987 CPU-s, the bench 1457.

## The model bench on this cell (model, block runs on the transistors)
`signoff sim signoff/avrin.toml model --corner C` at ss_hot (commit 542d013) and ff_cold (621b47f),
2026-12-22, the model's filter with the switch on n1 (r_hold_n1 448 / 225 Ohm from the block runs, r_hold
1346 / 676): every model row met; cold_start 3.543 / 3.591 us (3.459 / 3.579 in the `.ci/run` of 4859de0;
worst N 14 at ss_hot, N 10 at ff_cold); when the search starts (en + BIAS_WAIT) vctrl is +0.030 / +0.0008
mV and n1 +0.045 / +0.0000 mV from the model's settled vmid, against the transistor deck's 0.052 / 0.0000
and 0.078 / 0.0000 mV (filter_preset.sp); bw_mhz 7.857 / 7.802, least 5.458 / 4.609, most 8.743 / 8.078,
peaking 0.522 / 1.000 dB, dj_ps 2.44 / 0.30, as in that run. `signoff sim` exited 1 at both: random
jitter is printed at tt only, and its rows at these corners have no value (as before this change).
The model bench at tt was not rerun.

## Not run / open
- The AC run covers the filter alone (ideal R and C, switches off); the loop's own response is the
  loop bench's. WIRE=2 was not run for loop_filter.sp; filter_preset.sp with WIRE=2 (the same day,
  commit 019f655's tree) gives the same times within 0.01 ns at the three corners (vctrl within 1 mV
  520.1 / 710.3 / 385.6 ns, n1 547.8 / 753.1 / 401.9 ns): the wire loads are femtofarads beside C1.
- The loop bench with the switch on n1 was run at tt and ff_cold; ss_hot not.
- The logic's bench's loop model (tb/loop_model.sv) still ties only in and vctrl to vmid, and slews vmid at
  55 uA: not brought to this cell.
