# Known limits: operating points

Where the present circuits run with little or no margin, from operating points of the transistors (the
schematic netlists with junction areas and wire loads, ideal R and C at the corner's spread, ngspice 45
with the kit's BSIM-CMG model; vdssat, ids, gm and gds are the model's own operating-point values).
Corners: tt (0.70 V, 25 C), ss_hot (0.665 V, 125 C), ff_cold (0.735 V, -40 C). These limits are
recorded; the circuits are not changed here.

## What was run

Every table below is from `make unit DECK=benches/unit/NAME.sp CORNER=C`, one deck at a time, on the
tree of commit 4a2a107 (2026-12-22) with the decks as committed after it (f46aec8: vco_lock_op.sp's
band choice by the logic's present rule, cp_lock_op.sp's lock points; no circuit differs from
4a2a107's). 4a2a107's circuits: the pump with its dummy-node buffer's mirrors at 64 fins of slvt l=80n
drawn as arrays of units (7e7a3d2, 765310a), the cap bank with band 0's own 9 fF a side on at code 0
alone (3fdb45a, 00db2ad), the bias core at K = 64, the vbn feed's mixed law and vcm (f1cc00a, 6342bd6,
b5d350a).

| deck | analysis | run on 4a2a107 at |
|---|---|---|
| benches/unit/ring_bias_op.sp | DC | tt, ss_hot, ff_cold |
| benches/unit/bias_core_op.sp | DC | tt, ss_hot, ff_cold |
| benches/unit/cp_lock_op.sp | DC, at the oscillator bench's N = 16 lock points | tt, ss_hot, ff_cold |
| benches/unit/vco_lock_op.sp | transients (its own band search and lock point) | tt, ss_hot, ff_cold |
| benches/unit/ring_tail.sp | DC (the stage current and vcm against vdd) | tt, ss_hot, ff_cold |
| benches/unit/varactor_peak.sp | transients (every gate's peaks, bands 15, 8, 7, 0 at both ends) | ff_cold; tt and ss_hot failed under make unit (below) |

Not rerun here: cp_dc.sp and cp_pulse.sp (the pump's Icp over the control range and its static phase:
cells/charge_pump.md, on 7e7a3d2 and 765310a, the pump's present cell), bias_start.sp and
filter_preset.sp (start-up times, not operating points), capbank_off.sp (the bank's off bits), vco_band.sp, vco_ramp.sp and the
other unit decks this file does not quote.

## The lock points these figures use

Two lock points for N = 16 (4 GHz), which differ by some mV:
- **The oscillator bench's** (`signoff sim signoff/avrin.toml vco --corner C` on 00db2ad, transistors; its
  band from the loop fixture's held runs at the bias's vmid by the logic's rule, its control the
  parabola's root in that band): band 11 / 13 / 7 at 0.3232 / 0.2974 / 0.4047 V at tt / ss_hot /
  ff_cold (rtl/README.md, "Margins", has every ratio's). The pump's table below is read there.
- **vco_lock_op.sp's own**: the logic's rule (rtl/avrin_params.svh, its numbers read by the deck at its
  run) on the deck's counts at vmid, floor(64 f / 4 GHz), then f = 4 GHz in that band by secant steps.
  The deck loads the ring with both out_buffers, div2_tspc and capacitors (neither the loop bench's whole
  divider nor the oscillator bench's load), so its lock point lies some mV from the benches'. Its
  varactor and stage figures below are read there.

| corner | vmid (V) | f at vmid, the two candidates (GHz; count of 64) | band | vctrl at 4 GHz (V), the deck | the oscillator bench (00db2ad) |
|---|---|---|---|---|---|
| tt | 0.3464 | band 10: 3.746 (59), band 11: 4.043 (64) | 11 | 0.3277 | band 11, 0.3232 |
| ss_hot | 0.3035 | band 12: 3.654 (58), band 13: 4.003 (64) | 13 | 0.3017 | band 13, 0.2974 |
| ff_cold | 0.3826 | band 7: 3.936 (62), band 8: 4.226 (67) | 7 | 0.4049 | band 7, 0.4047 |

The deck's counts are those of the loop fixture's held runs on 00db2ad at every corner (rtl/README.md,
"Margins": 59 and 64, 58 and 64, 62 and 67), and its bands the same; its lock points lie 4.5 / 4.3 /
0.2 mV above the oscillator bench's. At N = 16 the rule by the margin left takes the same band as the
rule before at every corner; on 8a2a11c's circuits the deck's lock points were 0.3213 / 0.2272 / 0.4239 V
(band 11 / 13 / 7).

## Ring stage: the tail stack under the pair's source (ring_bias_op.sp)

One stage held balanced (outp = outn) with bias_cgm and three more stages on vbn, DC:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| stage current (uA); from tt | 521.3 | 520.9; -0.07 % | 544.8; +4.5 % |
| pair's source t (V) | 0.276 | 0.221 | 0.329 |
| cascode N3: Vds / vdssat (mV); gm/gds | 122 / 86; 14.9 | 58 / 117; 1.16 | 191 / 70; 38.8 |
| tail N4: Vds / vdssat (mV); gm/gds | 154 / 150; 7.1 | 163 / 191; 3.9 | 137 / 121; 9.5 |
| what N3 and N4 need under t (sum of vdssat, V) | 0.236 | 0.307 | 0.191 |
| headroom, t minus that (V) | +0.040 | -0.087 | +0.137 |
| tail current a fin (uA) | 4.65 | 4.65 | 4.86 |
| out_buffer's tail (both units, uA); Vds / vdssat (V) | 44.3; 0.130 / 0.150 | 32.9; 0.084 / 0.191 | 51.4; 0.190 / 0.121 |

At ss_hot the stack does not fit: t has 0.221 V against the 0.307 V that N3 and N4 need; the cascode,
with 58 mV across it, has a gm/gds of 1.16, so it shields the tail from t little, and the tail itself
is 28 mV under its vdssat. The tail sits at the edge at tt (4 mV over its vdssat). The stage current no
longer rises from tt to ss_hot (-0.07 %; +7.1 % before the vbn feed's mixed law, 6342bd6) and is 4.5 %
higher at ff_cold. The out_buffers' tails on vbn are in triode at tt and ss_hot. In oscillation at the
deck's lock point (vco_lock_op.sp, stage 4, means from 7 to 12 ns) t is 0.307 / 0.238 / 0.365 V and m 0.155 / 0.169 / 0.138 V at
tt / ss_hot / ff_cold.

## bias_cgm: the core's I R1 and the replica (ring_bias_op.sp, bias_core_op.sp)

The same circuit and operating point in both decks (their shared figures agree to the last digit):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| I R1, the core's drop (mV) | 127.1 | 170.6 | 99.0 |
| core unit current, N1 / N2 (uA) | 1.271 / 1.265 | 1.490 / 1.477 | 1.163 / 1.159 |
| core source N2: Vds / vdssat (V); gds/Id (1/V) | 0.179 / 0.076; 0.54 | 0.140 / 0.098; 0.99 | 0.204 / 0.061; 0.47 |
| the OTA's balance point, nb - na (mV) | 16.4 | 20.6 | 13.2 |
| replica N6: current a unit (uA); its feed N5 a unit (uA) | 4.260; 2.638 | 4.356; 3.123 | 4.477; 2.419 |
| replica N6: Vds (y) / vdssat (V); gm/gds | 0.116 / 0.150; 3.25 | 0.137 / 0.191; 2.46 | 0.101 / 0.121; 4.10 |
| vbn / vbp / vmid (V) | 0.3736 / 0.3488 / 0.3464 | 0.3935 / 0.3047 / 0.3035 | 0.3605 / 0.3854 / 0.3826 |

The replica N6 (5 units of 1 fin) runs in triode at every corner, 34 / 54 / 20 mV under its vdssat,
while the tails it sets sit at 154 / 163 / 137 mV of drain: the tail's current a fin over the replica's
a unit is 1.09 / 1.07 / 1.09 at tt / ss_hot / ff_cold (4.65 / 4.26, 4.65 / 4.36, 4.86 / 4.48), nearly
the same at every corner since the vbn feed's mixed law (1.25 / 1.13 / 1.30 on 8a2a11c's circuits), but
not the fins' ratio. I R1 is 99 to 171 mV (K = 64), several times the 15 mV sigma of a threshold
(cells/bias_cgm.md, matching).

## Charge pump at the lock point (cp_lock_op.sp)

bias_cgm and two pumps, out held at the oscillator bench's N = 16 lock point: XO with both switches off
(the lock's whole cycle but the reset pulse; source and sink through the dummy branch, dmy held at out by
the buffer) and XB with both on. The source N1 is 37 units of pmos_lvt l=80n on vbp, the sink N2 36
units of nmos_lvt l=160n, the switches 32 (pmos) and 16 (nmos) fins:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| vctrl (V) | 0.3232 | 0.2974 | 0.4047 |
| source N1: abs(Vds) / vdssat (V); margin (mV) | 0.340 / 0.168; +173 | 0.309 / 0.255; +54 | 0.315 / 0.117; +199 |
| sink N2: Vds / vdssat (V); margin (mV) | 0.292 / 0.182; +111 | 0.249 / 0.251; -3 | 0.375 / 0.135; +241 |
| source / sink current, both off (uA) | 51.14 / 51.15 | 59.99 / 60.01 | 46.16 / 46.16 |
| source / sink current, both on (uA) | 51.15 / 51.13 | 60.04 / 59.93 | 46.16 / 46.16 |
| drops across the switches that carry them, off: N4 / N6 (mV) | 35 / 32 | 56 / 52 | 15 / 29 |
| dmy - out, both off (mV) | +1.10 | +2.68 | -0.09 |
| amplifier tail NA1 (nmos, 32 fins, vbt): current (uA), Vds / vdssat (V) | 18.9, 0.126 / 0.091 | 21.4, 0.114 / 0.119 | 18.2, 0.198 / 0.072 |
| buffer tail N7 (nmos, 64 fins, vbt): current (uA), Vds / vdssat (V) | 37.8, 0.126 / 0.091 | 42.9, 0.115 / 0.119 | 36.3, 0.199 / 0.072 |
| amplifier tail NA6 (pmos, 5 fins, vbp): current (uA), abs(Vds) / vdssat (V) | 10.4, 0.129 / 0.159 | 11.2, 0.138 / 0.241 | 8.6, 0.077 / 0.111 |
| buffer tail N12 (pmos, 10 fins, vbp): current (uA), abs(Vds) / vdssat (V) | 20.8, 0.129 / 0.159 | 22.5, 0.139 / 0.241 | 17.2, 0.076 / 0.111 |

Over the control range (out stepped by 50 mV from 0.15 V to vdd - 0.15 V, XO), the saturation margins
abs(Vds) - vdssat in mV:

| out (V) | 0.15 | 0.20 | 0.25 | 0.30 | 0.35 | 0.40 | 0.45 | 0.50 | 0.55 |
|---|---|---|---|---|---|---|---|---|---|
| source, tt | +236 | +230 | +216 | +189 | +152 | +110 | +65 | +18 | -28 |
| source, ss_hot | +122 | +107 | +84 | +52 | +15 | -26 | -68 | -111 | |
| source, ff_cold | +310 | +307 | +301 | +281 | +246 | +203 | +157 | +109 | +61 |
| sink, tt | -57 | -5 | +43 | +90 | +133 | +170 | +196 | +209 | +221 |
| sink, ss_hot | -159 | -96 | -45 | -0.4 | +39 | +73 | +99 | +123 | |
| sink, ff_cold | -1.2 | +50 | +99 | +147 | +194 | +237 | +271 | +289 | +296 |
| dmy - out, tt / ss_hot / ff_cold (mV) | +2.9 / +5.5 / +2.2 | +2.7 / +4.3 / +2.3 | +2.2 / +3.5 / +1.9 | +1.4 / +2.6 / +1.3 | +0.7 / +1.7 / +0.6 | +0.1 / +0.9 / -0.0 | -0.4 / -0.2 / -0.5 | -1.1 / -1.6 / -0.8 | -2.3 / - / -1.3 |

At ss_hot the source keeps saturation up to about 0.37 V of vctrl (+54 mV at the N = 16 lock point,
0.297 V) and the sink from about 0.30 V: at the N = 16 lock point the sink sits at the edge (3 mV under
its vdssat, its current matched to the source's within 0.03 % by the amplifier loop), and a lock point
above 0.37 V (ss_hot's N = 12 and 14 lock in bands 9 and 11 at 0.432 and 0.419 V, rtl/README.md) puts
the source in triode, by 26 to 68 mV between 0.40 and 0.45 V, where the matching loop makes the sink
follow and Icp falls (cells/charge_pump.md gives Icp over the range, cp_dc.sp). At tt the source keeps
saturation up to about 0.52 V and the sink from about 0.21 V; at ff_cold the source is saturated over the
whole range and the sink from 0.15 V (1 mV under there). The dummy node stays within -2.3 .. +2.9 / -1.6 .. +5.5 / -1.3 .. +2.3 mV
of out at these points at tt / ss_hot / ff_cold (the buffer's mirrors at 64 fins; cells/charge_pump.md
gives cp_dc.sp's finer sweep up to vdd - 0.15 V). The nmos amplifier tail
NA1 is saturated at tt and ff_cold and 4 mV under its vdssat at ss_hot; the pmos tails NA6 and N12 run
in triode by 30 / 103 / 35 mV at tt / ss_hot / ff_cold. The nmos tails' currents follow vctrl (their
pairs' source falls with it): NA1 carries 7.0 uA at 0.15 V and 24.5 uA at 0.50 V at ss_hot.

## Varactor: the cm-biased slices and the vdd-biased gates (vco_lock_op.sp)

- The cm-biased slices (N5, N6 and N11, N12 of each stage's varactor) take their bias from bias_cgm's vcm,
  a cascoded replica of the ring's output common mode (b5d350a); vcm's mean at the deck's lock point is
  0.504 / 0.431 / 0.562 V at tt / ss_hot / ff_cold.
- The vdd-biased slices' gates sit at vdd through their resistors and are coupled to the outputs, so
  they swing above vdd. Their peak against the body (vss), from 7 to 12 ns of a transient from the
  ring's start, stage 4, outp's side (outn's side, N7 and N10, the same within 0.1 mV):

| case | tt (vdd 0.70 V) | ss_hot (vdd 0.665 V) | ff_cold (vdd 0.735 V) |
|---|---|---|---|
| lock point (band and vctrl of the deck, above): N1 slvt / N2 lvt / N3 rvt / N4 sram (V) | 0.760 / 0.763 / 0.768 / 0.778 | 0.740 / 0.741 / 0.746 / 0.753 | 0.781 / 0.785 / 0.795 / 0.810 |
| band 0 at vctrl 0.15 V (band 0's own pair on): N1 / N4; the bank's vdd-biased slices, largest of three (V) | 0.759 / 0.763; 0.764 | 0.740 / 0.744; 0.745 | 0.778 / 0.781; 0.782 |
| band 15 at vctrl vdd - 0.15 V: N1 / N4 (V) | 0.780 / 0.792 | 0.753 / 0.766 | 0.805 / 0.816 |

At ff_cold stage 4's gates reach 0.816 V against their body (band 15 at the top of the control range,
the sram slice N4, the highest of the four there), 11 % over the highest supply and 17 % over the kit's nominal
0.7 V; at the deck's lock point 0.810 V. At tt they reach 0.792 V, 13 % over the nominal supply. On
8a2a11c's circuits the same deck gave 0.809 V (band 15, ff_cold) and 0.805 V (lock point); band 0's
own pair, off in band 15, and the bias and vcm changes since lie between the two runs (not separated).
In band 0 (the pair on) the bank's vdd-biased slices reach 0.764 / 0.745 / 0.782 V.

varactor_peak.sp reads every AC-coupled or bank-biased gate of the four stages, both sides, in bands 15,
8, 7 and 0 at vctrl 0.15 V and vdd - 0.15 V (nominal vdd). Its largest figures on 4a2a107:

| figure, over the eight cases (V) | tt | ss_hot | ff_cold |
|---|---|---|---|
| the varactor's vdd-biased slices N1..N4, N7..N10: gate against body | 0.793 (band 15, vdd - 0.15 V) | 0.766 (band 15, vdd - 0.15 V) | 0.818 (band 15, vdd - 0.15 V) |
| the same slices: largest abs(Vgs) or abs(Vgd) | 0.613 (band 7, 0.15 V) | 0.594 (band 0, 0.15 V) | 0.631 (band 0, 0.15 V) |
| the bank's slices: gate against body | 0.791 (band 7, vdd - 0.15 V) | 0.766 (band 7, vdd - 0.15 V) | 0.816 (band 7, vdd - 0.15 V) |
| the bank's switches and pull-downs: largest abs(gk - xpk) or abs(gk - xnk) | 0.709 (band 8, vdd - 0.15 V) | 0.676 (band 8, vdd - 0.15 V) | 0.742 (band 8, vdd - 0.15 V) |
| the cm-biased slices: gate against body | 0.599 (band 15, vdd - 0.15 V) | 0.535 (band 15, vdd - 0.15 V) | 0.646 (band 15, vdd - 0.15 V) |

At tt and ss_hot `make unit` failed the run although every case printed: at tt the case b8_vhi (vdd +1 %)
served from its third start, after two that printed ngspice errors; at ss_hot the pushing pair's
12-period measures (b8_vlo, b8_vhi) fell outside the run. The eight cases above all started from
their first start (start_sel 1) at every corner and are read as printed; the pushing figure is not
used (docs/failures/varactor-peak-fallback-flagged.md). (On ae78a09's cells, cells/varactor.md: 0.793 / 0.774 / 0.810 V for the vdd-biased slices, the bank's
on-bit slices 0.808 V and the switches 0.742 V at ff_cold, |Vgs| and |Vgd| at most 0.628 V.) The deck
predates band 0's pair: it does not read Nz's gate z0 against xpz and xnz. What the kit allows across
a gate for how long is not set in this project; the figures are recorded, not judged.

## The stage current and vcm against vdd (ring_tail.sp)

Three copies of bias_cgm with four balanced stages, at vdd and 1.01 and 0.99 vdd, DC:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| stage current (uA); its move for 1 % of vdd (%/%) | 521.3; 0.071 | 520.9; 0.532 | 544.8; 0.029 |
| vbn (V); its move for 1 % of vdd (mV) | 0.3736; 0.005 | 0.3935; 0.087 | 0.3605; 0.001 |
| the outputs' common mode cm / bias_cgm's vcm (V) | 0.5045 / 0.5044 | 0.4404 / 0.4317 | 0.5613 / 0.5618 |
| cm's / vcm's move for 1 % of vdd (mV) | -0.14 / -0.05 | -1.20 / -0.24 | -0.05 / -0.03 |

vcm follows the outputs' common mode within 0.5 mV at tt and ff_cold and lies 8.7 mV under it at ss_hot
(held balanced; in oscillation, above, cm's replica vcm is 0.504 / 0.431 / 0.562 V); it moves a fifth as
much as cm with vdd at ss_hot. The stage current's move at ss_hot, 0.53 %/% (0.570 on 6342bd6), is the tail's part in the
ring's pushing there (docs/failures/vco-ss-pushing.md; the oscillator bench judges pushing itself).

## Resistors that are not buildable

ASAP7 has no resistor device; every resistor in the cells is ideal ({R*rscale}). Two values are far
beyond what an on-chip resistor of practical area gives (at the order of 1 kOhm a square of a
high-resistance poly in kits that have one, an assumption, not this kit's figure, they would need about
100,000 and 1,500 squares):
- R4 = 100 MOhm in loop_filter (cells/loop_filter.sch), vctrl to vmid: the DC path that the operating
  point needs while the pump and the hold switches are off (cells/loop_filter.md).
- RT = 1.5 MOhm in bias_cgm (cells/bias_cgm.sch), the start-up bypass's timer into CT = 330 fF (an RC of
  0.5 us; the bypass opens 326 ns after en at tt: cells/bias_cgm.md).
Both want a circuit in their place (a leakage-level transconductor or a long-channel device for R4, a
counter or a current-starved delay for RT); none is drawn. (From the schematics of 4a2a107; no run.)
