# Known limits: operating points

Where the present circuits run with little or no margin, from operating points of the transistors (the
schematic netlists with junction areas and wire loads, ideal R and C at the corner's spread, ngspice 45
with the kit's BSIM-CMG model; vdssat, ids, gm and gds are the model's own operating-point values). The
decks are benches/unit/ring_bias_op.sp (DC), cp_lock_op.sp (DC) and vco_lock_op.sp (transients), each
run with `make unit DECK=benches/unit/NAME.sp CORNER=C` on the tree of commit 8a2a11c, 2026-12-21, whose
cells are those of 96bf676 and 77b2f78 (no circuit changed since). These limits are recorded; the
circuits are not changed here. Corners: tt (0.70 V, 25 C), ss_hot (0.665 V, 125 C), ff_cold (0.735 V,
-40 C).

## What moved since 8a2a11c (the tables below are that tree's unless a row says otherwise)

Four circuit changes came after the tables below were run; their own operating points were run by the
decks named, transistors, on the commit named (each change on its own tree, before they were merged):
- **Charge pump** (ef6be5b; cp_lock_op.sp): the source mirrors the bias core's pmos gate through vbp (no
  reference mirror N17/N18), N1 37 units of l=80n, the sink N2 36 units of l=160n, switches 32 / 16 fins,
  the nmos amplifier tails on a local bias vbt. At the lock points (tt / ss_hot / ff_cold): the source
  abs(Vds) / vdssat 0.343 / 0.168, 0.350 / 0.255, 0.300 / 0.117 V (0.095 V of margin at ss_hot against
  0.030); the source-side switch drops 36 / 82 / 14 mV; the nmos tail NA1 Vds / vdssat 0.124 / 0.091,
  0.057 / 0.119, 0.217 / 0.072 V (saturated at tt and ff_cold; in triode at ss_hot, where the pmos pair
  works); the pmos tails stay in triode by 29 to 49 mV, and the sink at the ss_hot lock point by 67 mV.
  Icp 51.18 / 61.14 / 45.90 uA (the core's law). Details: cells/charge_pump.md.
- **The vbn feed** (6342bd6; ring_bias_op.sp): N5 4 units beside RX 24k, so that a stage draws 521.4 /
  521.4 / 544.0 uA (521.5 / 558.7 / 494.2 in the table below); at ss_hot the stage current moves 0.570 %
  for 1 % of vdd (0.735). The tail stack under the pair's source at ss_hot is still short of the sum of
  vdssat (cells/ring_stage.md gives 6342bd6's figures).
- **vcm** (b5d350a; ring_tail.sp): the varactor's cm-biased slices on bias_cgm's vcm, 0.5043 / 0.4314 /
  0.5620 V, against the outputs' common mode 0.5045 / 0.4402 / 0.5616 V; vcm moves 0.36 mV for 1 % of vdd
  at ss_hot (the outputs' cm 1.77 mV). The varactor table below reads the old cm network.
- **bias_cgm's core at K = 64** (f1cc00a; bias_core_op.sp, ring_bias_op.sp): I R1 127.1 / 170.6 / 99.0 mV
  (the first row of the bias table below: 71.1 / 96.1 / 55.2); the core's unit currents within -0.12 to
  +0.20 % of the table's, vbn within 0.16 mV.
- **The varactor's vdd-biased gates** (benches/unit/varactor_peak.sp on ae78a09's cells, the running vco):
  0.793 / 0.774 / 0.810 V against vss at band 15, vctrl vdd - 0.15 V (the last row of the varactor table
  below is the lock-point deck's 0.809 V), their |Vgs| and |Vgd| at most 0.628 V; the cap bank's on-bit
  slices 0.808 V and its switches' gate to xp or xn 0.742 V at ff_cold. A bias from 0.87 vdd kept every
  gate within 0.735 V but failed the band search at ff_cold and was withdrawn
  (docs/failures/vco-varactor-gate-peak.md).

## The lock points these figures use

The vctrl where N = 16 (4 GHz) locks, from vco_lock_op.sp: the logic's band rule at the bias's vmid
(rtl/avrin_params.svh: 64 reference cycles, BAND_DOWN_PCT 8, BAND_UP_PCT 9), then f = 4 GHz in that band
by secant steps. The deck loads the ring with both out_buffers, div2_tspc and capacitors, not the loop
bench's whole divider and clock root, so its lock point can lie some mV from the loop bench's.

| corner | vmid (V) | f at vmid, the two candidates (GHz) | band | vctrl at 4 GHz (V) |
|---|---|---|---|---|
| tt | 0.3463 | band 10: 3.759, band 11: 4.057 | 11 | 0.3213 |
| ss_hot | 0.3034 | band 12: 3.753, band 13: 4.112 | 13 | 0.2272 |
| ff_cold | 0.3827 | band 7: 3.883, band 8: 4.169 | 7 | 0.4239 |

## Ring stage: the tail stack under the pair's source (ring_bias_op.sp)

One stage held balanced (outp = outn) with bias_cgm and three more stages on vbn, DC:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| stage current (uA); from tt | 521.5 | 558.7; +7.1 % | 494.2; -5.2 % |
| pair's source t (V) | 0.276 | 0.200 | 0.348 |
| cascode N3: Vds / vdssat (mV); gm/gds | 122 / 86; 14.9 | 46 / 125; 0.62 | 213 / 69; 42.8 |
| tail N4: Vds / vdssat (mV); gm/gds | 154 / 150; 7.1 | 154 / 198; 2.9 | 135 / 117; 10.3 |
| what N3 and N4 need under t (sum of vdssat, V) | 0.236 | 0.323 | 0.186 |
| headroom, t minus that (V) | +0.040 | -0.123 | +0.163 |
| tail current a fin (uA) | 4.66 | 4.99 | 4.41 |

At ss_hot the stack does not fit: t has 0.200 V against the 0.323 V that N3 and N4 need, and the cascode,
with 46 mV across it, has a gm/gds of 0.62, so it no longer shields the tail from t. The tail sits at
the edge at tt (4 mV over its vdssat). The stage current rises 7.1 % from tt to ss_hot, where the tail's
drain is 0.154 V against the replica's 0.118 V (below). In oscillation at the lock point (vco_lock_op.sp,
stage 4, means from 7 to 12 ns) t is 0.307 / 0.216 / 0.381 V and m 0.155 / 0.162 / 0.136 V at tt / ss_hot /
ff_cold.

## bias_cgm: the core's I R1 and the replica (ring_bias_op.sp)

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| I R1, the core's drop (mV) | 71.1 | 96.1 | 55.2 |
| core unit current, N1 / N2 (uA) | 1.271 / 1.270 | 1.492 / 1.492 | 1.160 / 1.160 |
| replica N6: current a unit (uA) | 3.715 | 4.399 | 3.403 |
| replica N6: Vds (y) / vdssat (V); gm/gds | 0.086 / 0.150; 1.55 | 0.118 / 0.198; 1.47 | 0.066 / 0.117; 1.57 |
| vbn (V) | 0.3736 | 0.4052 | 0.3543 |

The replica N6 (5 units of 1 fin) runs in triode at every corner, 64 / 80 / 51 mV under its vdssat,
while the tails it sets sit at 154 / 154 / 135 mV of drain: the ratio of tail to replica current
(22.4 fins a replica fin) is not the fins' ratio, and it moves with the corner (4.66 / 3.72 = 1.25 a fin
at tt, 4.99 / 4.40 = 1.13 at ss_hot, 4.41 / 3.40 = 1.30 at ff_cold). I R1 is 55 to 96 mV, a few times
the 15 mV sigma of a threshold: the core's offsets act on a small drop (cells/bias_cgm.md, matching).

## Charge pump at the lock point (cp_lock_op.sp)

bias_cgm and the pump, out held at the lock point's vctrl; both switches off (the lock's whole cycle but
the reset pulse; both on gave the same within 8 mV):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| vctrl (V) | 0.3213 | 0.2272 | 0.4239 |
| source N1: abs(Vds) / vdssat (V) | 0.312 / 0.181 | 0.300 / 0.270 | 0.285 / 0.128 |
| sink N2: Vds / vdssat (V) | 0.272 / 0.152 | 0.176 / 0.207 | 0.368 / 0.117 |
| source current (uA) | 51.6 | 56.5 | 49.3 |
| amplifier tail NA1 (nmos, 5 fins, vbn): current (uA), Vds / vdssat (V) | 16.6, 0.071 / 0.150 | 7.5, 0.030 / 0.198 | 22.8, 0.160 / 0.117 |
| buffer tail N7 (nmos, 9 fins, vbn): current (uA), Vds / vdssat (V) | 30.6, 0.074 / 0.150 | 14.8, 0.033 / 0.198 | 41.1, 0.163 / 0.117 |
| amplifier tail NA6 (pmos, 2 fins, vbp): current (uA), abs(Vds) / vdssat (V) | 13.5, 0.115 / 0.294 | 15.9, 0.173 / 0.438 | 9.0, 0.056 / 0.204 |
| buffer tail N12 (pmos, 4 fins, vbp): current (uA), abs(Vds) / vdssat (V) | 27.0, 0.114 / 0.294 | 30.9, 0.167 / 0.438 | 18.1, 0.056 / 0.204 |

The source's saturation margin (abs(Vds) - vdssat) over the control range at ss_hot: +49 mV at 0.15 V,
+22 at 0.25, 0 at 0.30, -56 at 0.40, -106 mV at 0.50 V: the source leaves saturation above 0.30 V of
vctrl, so at ss_hot it is saturated at this lock point (0.227 V) by 30 mV, and a lock point above
0.30 V (another band, another ratio, or the loop bench's own fixture) puts it in triode, as the
matching loop then makes the sink follow (Icp falls: 39.8 uA at vdd - 0.15 V, cp_dc.sp). The sink is in
triode at the ss_hot lock point (31 mV under). At tt the source keeps saturation up to about 0.52 V (+10 mV at 0.50 V) and the sink from about 0.18 V (-23 mV at 0.15 V); at ff_cold both are saturated over the whole range (the sink +19 mV at 0.15 V, the source +58 mV at 0.55 V). The amplifier tails run in triode wherever
their pair's source falls to tens of mV (the nmos pairs at a low vctrl, the pmos pairs at a high one),
and their currents follow vctrl: NA1 carries 2.3 uA at 0.15 V and 27.2 uA at 0.50 V at ss_hot.

## Varactor: the cm-biased slices and the vdd-biased gates (vco_lock_op.sp)

- The cm-biased slices (N5, N6 and N11, N12 of each stage's varactor) take their bias from the ring's
  own outputs: cm is the midpoint of 2 x 200 kOhm from outp and outn (cells/varactor.md). Their bias is
  the outputs' common mode, which moves with the tail current and carries the outputs' even harmonics;
  cm's mean at the lock point is 0.505 / 0.422 / 0.577 V at tt / ss_hot / ff_cold.
- The vdd-biased slices' gates sit at vdd through their resistors and are coupled to the outputs, so
  they swing above vdd. Their peak against the body (vss), from 7 to 12 ns of a transient from the
  ring's start, stage 4, outp's side (outn's side the same within 0.1 mV):

| case | tt (vdd 0.70 V) | ss_hot (vdd 0.665 V) | ff_cold (vdd 0.735 V) |
|---|---|---|---|
| lock point (band, vctrl above): N1 slvt / N2 lvt / N3 rvt / N4 sram (V) | 0.760 / 0.762 / 0.767 / 0.777 | 0.744 / 0.745 / 0.748 / 0.752 | 0.777 / 0.782 / 0.793 / 0.805 |
| band 0 at vctrl 0.15 V: N1 / N4; the bank's vdd-biased slices, largest (V) | 0.760 / 0.764; 0.764 | 0.746 / 0.751; 0.752 | 0.775 / 0.777; 0.778 |
| band 15 at vctrl vdd - 0.15 V: N1 / N4 (V) | 0.780 / 0.792 | 0.760 / 0.773 | 0.800 / 0.809 |

At ff_cold the gates reach 0.809 V against their body (band 15 at the top of the control range, the
sram slice N4, the highest of the four), 10 % over the highest supply and 16 % over the
kit's nominal 0.7 V; at the lock point 0.805 V. At tt they reach 0.792 V, 13 % over the nominal supply. What the kit allows across a gate for how long is not set in this project; the figure is recorded, not judged.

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
counter or a current-starved delay for RT); none is drawn.
