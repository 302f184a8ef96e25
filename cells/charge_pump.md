# charge_pump: current-steering charge pump with a sink-matching loop

Ports: up upb dn dnb vbn vbp out vdd vss. up high sources current into out, dn high sinks it.

## Topology and sizes
- Mirrors as arrays of unit instances, sized for matching. The specification's mismatch is a
  threshold offset of 15 mV sigma on each transistor instance, whatever its size: n units in
  parallel average theirs to 15/sqrt(n) mV, as a common-centroid array does; one wide instance does
  not. A unit's offset moves its current by gm/Id x dVth, so the units are longer (l=80n) and fewer
  fins than the single devices before, at a higher current density: a lower gm/Id.
- Source N1_1..N1_10 (10 units of pmos_lvt l=80n, 3 fins; gm/Id 12-13 /V at tt) from the cell's own
  mirror: N17 (2 fins on vbn, 22 uA at tt) into the pmos diode N18_1..N18_4 (4 units of the same).
  Icp = 22 uA x 10/4 = 55 uA by the ratio; the bench gives 52.1 uA at tt (the diode sits at
  |Vds| = |Vgs|, about 0.1 V more than the source). The current is the loop design's: the model
  bench's --design search (model/small_signal.py on the three corners' block runs, with the
  oscillator's staggered varactor) needs about 50 uA for a C1 of 87 pF; the single-device pump before
  (N1 76 fins, N18 32 fins, l=40n) gave 52.5 uA at tt.
- Sink N2_1..N2_12 (12 units of nmos_lvt l=80n, 2 fins; gm/Id about 15 /V), their gate gc set by the
  matching loop below, not by a mirror.
- Steering switches (l=20n): N3 (pmos, 16 fins, gate upb) source to out; N4 (pmos, 16 fins, gate up)
  source to dmy; N5 (nmos, 10 fins, gate dn) out to sink; N6 (nmos, 10 fins, gate dnb) dmy to sink.
  Source and sink never turn off, so their drains move only by the switch's drop when they change path.
- Matching loop (replica bias): NR1_1..NR1_10 (10 units on gp), NR3 (pmos 16 fins, gate at vss: on),
  NR5 (nmos 10 fins, gate at vdd: on) and NR2_1..NR2_12 (12 units, gate gc) copy the path source -
  switch - out - switch - sink at full scale, with its middle node rep: each mirror's two sides have
  as many units, the least offset for the units spent (a half-scale replica gave 16 % of balance
  spread against 13 %, below). The amplifier NA1..NA18 compares rep with out and drives gc
  (the gate of NR2 and N2) until rep = out. The replica's sink then carries the replica source's
  current at out's own voltage, and N2, with NR2's units and the same gate, drain and source
  voltages, carries N1's. Whatever the channel-length modulation or the loss of saturation of either
  device near a rail, the sink follows the source; Icp itself is the source's.
- The amplifier: an nmos_slvt pair (NA2/NA3, 4 fins, tail NA1 2 fins on vbn, 20 uA) and a pmos_slvt
  pair (NA7/NA8, tail NA6 2 fins on vbp, 20 uA) in parallel, so that one of them works at any input
  level from 0.15 V to vdd - 0.15 V. Each pair's drain currents go through diodes (6 fins) and
  mirrors (6 fins) to the output gc, so that gc can swing from about 0.1 V to vdd - 0.1 V at any input
  level. A first version with the output at the pairs' own drains (simple five-transistor stages)
  left the loop without gain at the ends: gc could not rise above the pmos pair's source near 0.15 V
  nor fall below the nmos pair's source near vdd - 0.15 V (10-15 % left at ss_hot). The mirrors
  were 2 fins first; 6 fins lower their saturation voltage, which was still limiting at ss_hot.
  C2 = 500 fF on gc is the loop's dominant pole; from zero node voltages the loop settles in about
  10 ns (a transient from uic at tt), from its operating point it is settled at once.
- Unity-gain buffer holding dmy at out: two single-stage transconductors in parallel on dmy, an
  nmos_slvt pair N8/N9 (8 fins, tail N7 4 fins on vbn, 40 uA, pmos mirror N10/N11) and a pmos_slvt
  pair N13/N14 (tail N12 4 fins on vbp, nmos mirror N15/N16). C1 = 200 fF on dmy holds it through
  the pulses.
- Supply current at mid rail, both switches off, with the first cut's 16-fin diode (a DC operating
  point of the pump with its bias; the deck used is not kept): 279 uA at tt, 276 uA at ss_hot, 289 uA
  at ff_cold, of which about 100 uA was the pump's, 50 uA the replica's and 20 uA the reference's; the
  rest is the two amplifiers. With the 32-fin diode the pump's and the replica's parts halve (about
  205 uA at tt, calculated from those parts, not simulated); the loop bench's power_mw is measured.

## Figures (transistors, schematic with wire loads; vbn, vbp from bias_cgm at the same corner)
benches/unit/cp_dc.sp (up or dn held, out swept) and cp_pulse.sp (40 ps up and dn pulses together,
250 MHz, ideal sources through 200 Ohm, out on 100 pF), `make unit DECK=... CORNER=C`, one run at each
corner, 2026-12-20, the unit arrays with the full-scale replica (this file's design; the half-scale
replica gave the same cp_dc figures to the digits shown); in brackets the single-device pump before
them (commit 29a3980's sizes, the same benches the same day):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Icp at mid rail, mean of up and dn (uA) | 52.1 (52.5) | 52.6 (57.2) | 51.4 (50.6) |
| up current at 0.15 V / at vdd - 0.15 V (uA) | 53.2 / 43.8 (53.5 / 47.6) | 55.1 / 38.8 (58.8 / 48.1) | 52.0 / 46.2 (51.6 / 46.5) |
| dn current at 0.15 V / at vdd - 0.15 V (uA) | 53.3 / 43.7 (53.8 / 47.7) | 54.3 / 38.6 (59.8 / 48.7) | 52.2 / 46.1 (51.7 / 46.5) |
| mismatch (up - dn)/mean at 0.15 V / mid / vdd - 0.15 V (%) | -0.03 / 0.01 / 0.25 | 1.58 / 0.10 / 0.32 | -0.23 / -0.01 / 0.12 |
| worst mismatch over 0.15 .. vdd - 0.15 V (%) | 0.25 (0.61) | 1.58 (1.74) | 0.23 (0.36) |
| output leakage, both off, mid rail (nA) | 0.00 | -0.03 | 0.005 |
| cp_pulse: static phase error at 0.15 V / mid / vdd - 0.15 V (ps) | 0.89 / -0.10 / -2.74 (0.84 / -0.19 / -4.67) | 2.09 / -0.09 / -3.22 (0.60 / -0.26 / -5.09) | 0.34 / -0.05 / -2.11 (0.39 / -0.10 / -3.87) |

The up current at vdd - 0.15 V is 84 % of its mid-rail value at tt, 74 % at ss_hot, 90 % at ff_cold
(91 %, 84 % and 92 % before): the units' lower gm/Id costs the source headroom there. In lock vctrl
sits near 0.37-0.41 V (the loop bench's presets at the three corners, CI run of be10c37), where Icp
is at its mid-rail value.

Operating point at tt, out at mid rail (up held): gm/Id of a source unit 12.4 /V, of the
diode's 12.5 /V (|Vgs| 0.37 V; the source's |Vds| 0.29 V), of a sink unit 15.2 /V, of the
reference N17 7.6 /V; before: 21.5 /V for N1 and NR1, 25.8 /V for N2 and NR2.

### Matching (threshold offsets of 15 mV sigma on each transistor instance)
- Balance spread, linear: each transistor's delvtrand set to 15 mV alone, (Iup - Idn)/Icp at mid
  rail, tt (a DC operating point per device; the deck is not kept): square root of the sum of squares
  13.1 % of Icp (N2 units 7.0 %, NR2 6.9 %, N1 6.1 %, NR1 6.1 %, each amplifier device 0.6 % or less);
  16.0 % with a half-scale replica (NR1 5, NR2 6 units); 74 % with the single devices before (N2 43 %,
  NR1 35 %, N1 35 %, NR2 33 %). Both are on together for the PFD's reset pulse, 45 ps at tt, so a
  sigma of balance is about 6 ps of static phase now, 33 ps before.
- benches/unit/cp_mc.tcl (PFD and pump from one ref and fb edge, every instance its own offset from
  benches/lib/mismatch.tcl, seeds 1..20 and the nominal seed 0, tt, out at mid rail), `tclsh
  benches/unit/cp_mc.tcl -bias ideal` (vbn and vbp held at the nominal bias's levels: offsets on the
  PFD's and the pump's 193 transistors): static phase sigma 6.63 ps, mean -3.16 ps, worst 16.0 ps
  (seed 8), none beyond 20 ps; seed 0 -2.79 ps; Icp 37.7 to 62.6 uA; 583 CPU-s. The half-scale
  replica in the same run: sigma 8.97 ps, worst 23.2 ps. The single-device pump: sigma 46.1 ps,
  worst 117.1 ps, 5 of 20 seeds beyond 40 ps, seed 0 -3.47 ps.
- With bias_cgm in the deck and its offsets too (`-bias cell`, 236 transistors): sigma 12.8 ps,
  worst 46.3 ps at seed 11, where the bias's spread leaves Icp at 4.5 uA (4.5 to 93.2 uA over the
  seeds) and the pump's fixed charge a cycle (-0.145 fC at seed 0) is large against it; every other
  seed within 20 ps; 931 CPU-s (half-scale replica: sigma 20.3 ps, worst 67.9 ps at the same seed).
  The bias's spread of Icp is bias_cgm's (its constant-gm core).
- Supply: the full-scale replica draws 26 uA more than the half-scale one (the replica's current is
  the source's).

## Not met / open
- Icp itself still falls toward vdd - 0.15 V: to 84 % (tt), 74 % (ss_hot), 90 % (ff_cold) of its
  mid-rail value, where the source leaves saturation; the matching loop makes the sink follow, so
  the loop gain (not the balance) changes with vctrl. Icp at 0.15 V is 101-105 % of mid rail.
- Icp at ss_hot is now 52.6 uA against 57.2 before. The model bench was not rerun with this pump;
  an estimate (model/small_signal.py on the CI run of be10c37's parameter folders, only their
  pump_dc.csv remade from this pump by the model bench's pump deck): bandwidth at tt 7.55 MHz (7.62
  before), least bandwidth 5.57 / 4.84 / 4.74 MHz at tt / ss_hot / ff_cold (5.93 / 5.93 / 4.69;
  limit 4), peaking 0.90 / 1.27 / 1.27 dB (0.88 / 1.44 / 1.27).
- The buffer holding dmy can source or sink about 40-80 uA, less than Icp: with only up (or only dn)
  held for long, dmy leaves out (in the DC bench it goes to within 0.05 V of a rail). In lock both
  switches move together and dmy is barely disturbed; after long acquisition pulses the sink's or
  source's drain starts from dmy's level. Its effect on acquisition was not measured.
- With the bias off (en low: vbn at vss, vbp at vdd) the amplifier is off and gc is held by leakage
  only; the pump's off state was not run in a DC operating point at ff_cold.
- cp_dc and cp_pulse drive the pump from ideal pulse sources through 200 Ohm; cp_mc drives it from
  the PFD, at tt only. WIRE=2 was not run.
