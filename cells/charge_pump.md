# charge_pump: current-steering charge pump with a sink-matching loop

Ports: up upb dn dnb vbn vbp out vdd vss. up high sources current into out, dn high sinks it.

## Topology and sizes
- Source N1 (pmos_lvt l=40n, 76 fins) at about 0.7 uA a fin from the cell's own mirror: N17 (2 fins
  on vbn, 20 uA) into the pmos diode N18 (32 fins). Icp = 20 uA x 76/32 = 48 uA by the ratio; the
  bench gives 52.5 uA at tt (N1 and its diode do not sit at the same drain voltage). The current is
  the loop design's: the model bench's --design search (model/small_signal.py on the three corners'
  block runs, with the oscillator's staggered varactor) needs about 50 uA for a C1 of 87 pF; at the
  first cut's 101 uA (N18 16 fins) the same bandwidth and peaking needed about 180 pF. The low density
  (a fourteenth of the bias's 10 uA a fin) lets the source stay in saturation closer to vdd.
- Sink N2 (nmos_lvt l=40n, 64 fins), its gate gc set by the matching loop below, not by a mirror.
- Steering switches (l=20n): N3 (pmos, 16 fins, gate upb) source to out; N4 (pmos, 16 fins, gate up)
  source to dmy; N5 (nmos, 10 fins, gate dn) out to sink; N6 (nmos, 10 fins, gate dnb) dmy to sink.
  Source and sink never turn off, so their drains move only by the switch's drop when they change path.
- Matching loop (replica bias): NR1 (38 fins on gp), NR3 (pmos 8 fins, gate at vss: on), NR5 (nmos 5
  fins, gate at vdd: on) and NR2 (32 fins, gate gc) copy the path source - switch - out - switch - sink
  at half scale, with its middle node rep. The amplifier NA1..NA18 compares rep with out and drives gc
  (the gate of NR2 and N2) until rep = out. The replica's sink then carries the replica source's
  current at out's own voltage, and N2, at twice the size and the same gate, drain and source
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
benches/unit/cp_dc.sp (up or dn held, out swept), `make unit DECK=benches/unit/cp_dc.sp CORNER=C` on
the tree of commit 29a3980 (N18 32 fins), one run at each corner, 2026-12-19:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Icp at mid rail, mean of up and dn (uA) | 52.5 | 57.2 | 50.6 |
| up current at 0.15 V / at vdd - 0.15 V (uA) | 53.5 / 47.6 | 58.8 / 48.1 | 51.6 / 46.5 |
| dn current at 0.15 V / at vdd - 0.15 V (uA) | 53.8 / 47.7 | 59.8 / 48.7 | 51.7 / 46.5 |
| mismatch (up - dn)/mean at 0.15 V / mid / vdd - 0.15 V (%) | -0.61 / -0.09 / -0.28 | -1.74 / -0.18 / -1.20 | -0.36 / -0.09 / -0.10 |
| worst mismatch over 0.15 .. vdd - 0.15 V (%) | 0.61 | 1.74 | 0.36 |
| output leakage, both off, mid rail (nA) | 0.00 | -0.04 | 0.005 |

The up current at vdd - 0.15 V is 91 % of its mid-rail value at tt, 84 % at ss_hot, 92 % at ff_cold
(86 %, 73 % and 90 % with the 16-fin diode at twice the current).

The first cut with N18 at 16 fins (Icp 101.2 / 104.3 / 98.8 uA; worst mismatch 0.76 / 1.22 / 0.46 %)
and its pulse bench (cp_pulse.sp: net charge a cycle within 0.2 fC, static phase error within 3 ps
over the control range at every corner) are in this file's history (git log). cp_pulse.sp has not
been rerun at the 32-fin diode: its static phase error, the charge over the local Icp, would be about
twice those figures (within 6 ps; the specification allows 40 ps). The loop bench's static_phase_ps is
the transistor loop's own figure.

## Not met / open
- Icp itself still falls toward vdd - 0.15 V: to 85 % (tt), 73 % (ss_hot), 90 % (ff_cold) of its
  mid-rail value, where the source leaves saturation; the matching loop makes the sink follow, so
  the loop gain (not the balance) changes with vctrl. Icp at 0.15 V is 101-105 % of mid rail.
- The buffer holding dmy can source or sink about 40-80 uA, less than Icp: with only up (or only dn)
  held for long, dmy leaves out (in the DC bench it goes to within 0.05 V of a rail). In lock both
  switches move together and dmy is barely disturbed; after long acquisition pulses the sink's or
  source's drain starts from dmy's level. Its effect on acquisition was not measured.
- With the bias off (en low: vbn at vss, vbp at vdd) the amplifier is off and gc is held by leakage
  only; the pump's off state was not run in a DC operating point at ff_cold.
- Inputs come from ideal pulse sources through 200 Ohm, not from the PFD. No mismatch (delvtrand)
  run: a threshold offset of the amplifier's pairs moves rep from out and the sink with it. WIRE=2
  was not run.
