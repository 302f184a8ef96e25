# The cap bank's off bits swung below vss and half turned their switches on

Seen: an off bit's xp and xn (between its capacitors and its off switches) were held at vss by
200 kOhm/w (docs/failures/loop-ss-hot-drift.md). They follow the stage's output through the bit's
capacitors, so they swung about vss by 95 % of the output's swing, and each cycle they went 97 to
100 mV below vss, where the switches' gates sat: the off pull-downs and the off series switch then
had up to about 0.1 V of gate drive and conducted every cycle. Transistors, benches/unit/capbank_off.sp
at ss_hot (`make unit DECK=benches/unit/capbank_off.sp CORNER=ss_hot`: the vco on bias_cgm, vctrl
0.345 V, stage 1's bank, bit 3, 30 to 40 ns after the start), 2026-12-20, 656 to 671 CPU-s a run:

| band | xp3 min / max (mV) | swing / r1p's | off gate drive (mV) | pull-down peak (uA) | series switch peak (uA) | f from 3 / 12 / 31 ns (GHz) |
|---|---|---|---|---|---|---|
| 15 | -97.6 / 100.0 | 0.951 | 97.6 | 0.366 | 1.245 | 4.8486 / 4.8468 / 4.8469 |
| 13 | -96.1 / 98.7 | 0.951 | 96.2 | 0.351 | 1.195 | 3.8877 / 3.8866 / 3.8866 |
| 8 | -99.7 / 103.1 | 0.948 | 99.8 | 0.392 | 1.331 | 2.5236 / 2.5232 / 2.5232 |

Those currents rectify the swing (the node's mean sat 1.7 to 2.6 mV above vss, 0.06 to 0.09 uA
through its resistor); without the resistors the same rectification had crept the nodes upward and
drifted the ring at ss_hot. The off switches are the bank's off state, and it depended on a gate
drive of nearly a threshold's fraction at the hot slow corner.

Cause: the off nodes' DC was set at the switches' gate voltage (vss), with a swing of about 0.2 V
peak to peak coupled onto them, so half of each cycle sat below the gates.

Fix (cells/cap_bank.sch): the resistors go to hk = NOT gk, a second inverter of each bit (pmos_lvt and
nmos_lvt, 2 fins each, driven by gk). Off (bk high, gk = 0): hk = vdd, xp and xn sit at vdd and swing
about it, so the off devices' sources and drains stay 0.56 V or more above their gates (vss). On
(gk = vdd): hk = 0, the switches tie xp and xn to vss as before and the resistors carry no current, so
no static current is added in any band. The resistors keep 200 kOhm/w (the same 1.5 ns settling and
the same load through the capacitors). The price: at the peaks of the swing the off pull-downs see
about 0.1 V more than vdd from drain to source and from drain to gate (0.76 V at ss_hot, 0.83 V at
ff_cold, below).

Result, the same deck and corner on the new bank:

| band | xp3 min / max (mV) | swing / r1p's | off gate drive (mV) | pull-down peak (uA) | series switch peak (uA) | f from 3 / 12 / 31 ns (GHz) |
|---|---|---|---|---|---|---|
| 15 | 560.7 / 764.3 | 0.957 | -560.7 | 0.0386 | 3.8e-8 | 4.8551 / 4.8542 / 4.8543 |
| 13 | 562.6 / 762.7 | 0.956 | -562.5 | 0.0386 | 3.8e-8 | 3.8863 / 3.8856 / 3.8856 |
| 8 | 559.4 / 766.3 | 0.955 | -559.3 | 0.0386 | 3.8e-8 | 2.5186 / 2.5183 / 2.5183 |

The pull-downs' peak current is now their leakage at 0.76 V of drain (a tenth of before) and the
series switch carries none. The drift over 40 ns in band 13 at ss_hot (a fixture-like run: the
fixture's bias, pins, kick and control, read at the ring's outputs instead of the divider's):
-0.028 % before and -0.018 % after from 3 ns to 31 ns, all of it before 12 ns (the bias coming back
after the kick); from 12 ns to 40 ns both are within 0.001 %. The 200 kOhm/w to vss had already
removed the drift; this fix removes the conduction of the off switches.

At ff_cold (the same deck, `CORNER=ff_cold`) the old bank's xp3 went 92 to 95 mV below vss (swing
0.93 of r1p's; peak currents 0.005 uA in the pull-down and 0.016 to 0.019 uA in the series switch, the
cold devices' higher threshold); the new one's sat 0.64 to 0.83 V (vdd 0.735 V), peak currents
1.2e-4 and 3.6e-8 uA. Over 40 ns there the band 13 drift was -0.003 % before and -0.005 % after.

The oscillator bench on the new bank (transistors; `signoff sim signoff/avrin.toml vco --corner C` in
a copy of the tree at commit 317354f with this bank (bias_cgm as there), 2026-12-20; before: the CI run of be10c37, the
same cells but this one). Every vco row is met at every corner:

| corner | fmin (GHz) | fmax (GHz) | overlap (%) | pushing (%/%) | ring_ma | cpu_s |
|---|---|---|---|---|---|---|
| tt | 1.7956 (1.7956) | 6.6928 (6.6216) | 59.995 (60.156) | 0.0546 (0.0556) | 2.0992 (2.0991) | 1638 |
| ss_hot | 1.4499 (1.4499) | 5.2905 (5.2769) | 39.374 (39.129) | 0.2295 (0.2295) | 1.9706 (1.9694) | 1965 |
| ff_cold | 2.2573 (2.2573) | 8.5657 (8.4549) | 74.526 (74.656) | 0.0128 (0.0145) | 2.0363 (2.0363) | 2273 |

(in brackets: before). Each band's held ends, GHz, and their change from before (f_lo at vctrl
0.15 V, f_hi at vdd - 0.15 V):

| band | tt f_lo | tt f_hi | ss_hot f_lo | ss_hot f_hi | ff_cold f_lo | ff_cold f_hi |
|---|---|---|---|---|---|---|
| 0 | 1.7956 (+0.00 %) | 2.1630 (-0.00 %) | 1.4499 (-0.00 %) | 1.6493 (-0.00 %) | 2.2573 (-0.00 %) | 2.9259 (+0.00 %) |
| 1 | 1.8800 (+0.02 %) | 2.2729 (+0.03 %) | 1.5205 (-0.04 %) | 1.7352 (-0.03 %) | 2.3577 (+0.04 %) | 3.0693 (+0.04 %) |
| 2 | 1.9769 (+0.04 %) | 2.3979 (+0.05 %) | 1.6015 (-0.08 %) | 1.8329 (-0.06 %) | 2.4729 (+0.06 %) | 3.2319 (+0.08 %) |
| 3 | 2.0782 (+0.06 %) | 2.5303 (+0.09 %) | 1.6868 (-0.11 %) | 1.9369 (-0.08 %) | 2.5926 (+0.10 %) | 3.4036 (+0.14 %) |
| 4 | 2.2020 (+0.08 %) | 2.6881 (+0.11 %) | 1.7905 (-0.16 %) | 2.0610 (-0.11 %) | 2.7390 (+0.13 %) | 3.6078 (+0.17 %) |
| 5 | 2.3265 (+0.11 %) | 2.8510 (+0.16 %) | 1.8958 (-0.18 %) | 2.1896 (-0.12 %) | 2.8849 (+0.18 %) | 3.8178 (+0.28 %) |
| 6 | 2.4722 (+0.14 %) | 3.0397 (+0.20 %) | 2.0192 (-0.20 %) | 2.3389 (-0.13 %) | 3.0554 (+0.23 %) | 4.0583 (+0.25 %) |
| 7 | 2.6271 (+0.19 %) | 3.2436 (+0.26 %) | 2.1514 (-0.20 %) | 2.5009 (-0.12 %) | 3.2347 (+0.28 %) | 4.3207 (+0.36 %) |
| 8 | 2.8316 (+0.21 %) | 3.5026 (+0.29 %) | 2.3249 (-0.25 %) | 2.7073 (-0.15 %) | 3.4722 (+0.32 %) | 4.6506 (+0.41 %) |
| 9 | 3.0321 (+0.27 %) | 3.7678 (+0.37 %) | 2.4974 (-0.24 %) | 2.9192 (-0.12 %) | 3.7010 (+0.39 %) | 4.9856 (+0.50 %) |
| 10 | 3.2732 (+0.33 %) | 4.0840 (+0.44 %) | 2.7050 (-0.23 %) | 3.1725 (-0.10 %) | 3.9745 (+0.45 %) | 5.3825 (+0.59 %) |
| 11 | 3.5368 (+0.41 %) | 4.4366 (+0.54 %) | 2.9340 (-0.20 %) | 3.4560 (-0.05 %) | 4.2699 (+0.54 %) | 5.8211 (+0.69 %) |
| 12 | 3.8780 (+0.48 %) | 4.8829 (+0.63 %) | 3.2306 (-0.18 %) | 3.8163 (-0.02 %) | 4.6502 (+0.62 %) | 6.3731 (+0.81 %) |
| 13 | 4.2401 (+0.58 %) | 5.3734 (+0.76 %) | 3.5497 (-0.12 %) | 4.2145 (+0.06 %) | 5.0468 (+0.73 %) | 6.9735 (+0.95 %) |
| 14 | 4.6930 (+0.69 %) | 5.9830 (+0.90 %) | 3.9505 (-0.06 %) | 4.7110 (+0.14 %) | 5.5376 (+0.84 %) | 7.7131 (+1.11 %) |
| 15 | 5.2091 (+0.83 %) | 6.6928 (+1.07 %) | 4.4115 (+0.03 %) | 5.2905 (+0.26 %) | 6.0874 (+0.99 %) | 8.5657 (+1.31 %) |

Band 0 (every bit on) does not move. With bits off the bands are faster at tt and ff_cold, by up
to 1.1 and 1.3 % in band 15 (the off switches' drain capacitance, now reverse-biased by vdd, is
less), and at ss_hot they are slower by up to 0.25 % in the middle bands and 0.26 % faster in
band 15. The worst pushing is band 0's at every corner (unchanged); with bits off it moved by
less than 0.01 %/% (ss_hot: down in every band, by 0.006 at most; tt: band 15 from 0.049 to 0.055,
figures from vco_bands.csv's supply holds).

## Held back: the loop's peaking at ss_hot went over its limit

Seen: with this bank, the model bench at ss_hot (`signoff sim signoff/avrin.toml model --corner ss_hot`
on be7293b, transistor block runs, 2026-12-20) gave jitter_peaking 1.5225 dB against the limit of 1.5
(1.443 dB on the bank before, in the CI run of be10c37); bandwidth least / most 5.974 / 8.381 MHz, cold
start 3.491 us, all met. The bands with bits off run up to 1.3 % faster at tt and ff_cold and move
-0.25 to +0.26 % at ss_hot (above), and the worst peaking falls at ss_hot, N = 16, band 14, where the
loop's damping had only 3.8 % of margin.

Cause (not separated yet): the change moves Kvco/f and the capacitance on vctrl of the high bands
(the off switches' capacitance no longer swings through their thresholds), which the loop filter was
designed on; a margin of 0.06 dB was all the peaking had there.

Decision: the off bits stay at vss (cells/cap_bank.sch is the bank of commit 317354f; the vdd form is
commit dc02563, reverted in c4abe12). What the vss form costs was weighed against what the vdd form
costs: at vss the off switches conduct 1.3 uA at the peak of each cycle at ss_hot against a tail of
492 uA, which moves no figure measurably (no drift or noise seen in the runs above), while the vdd
form puts 0.83 V across the off devices at ff_cold, 13 % over the highest supply (0.735 V), a stress
beyond the kit's rated supply. The vdd form would also need the loop filter searched again on its
curves (model/small_signal.py --design) to keep the peaking at ss_hot under 1.5 dB.
