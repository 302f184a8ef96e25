# charge_pump: current-steering charge pump with a sink-matching loop

Ports: up upb dn dnb vbn vbp out vdd vss. up high sources current into out, dn high sinks it.

## Topology and sizes
- Source N1 (pmos_lvt l=40n, 76 fins) at about 1.3 uA a fin from the cell's own mirror: N17 (2 fins
  on vbn, 20 uA) into the pmos diode N18 (16 fins). Icp = 20 uA x 76/16 = 95 uA by the ratio; the
  bench gives 101 uA at tt (N1 and its diode do not sit at the same drain voltage). The low density (an eighth of the bias's
  10 uA a fin) lets the source stay in saturation closer to vdd: at vdd - 0.15 V it still gives 85 %
  of its mid-rail current at tt (71 % at 2.5 uA a fin with 40 fins, the first version).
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
- Supply current at mid rail, both switches off (a DC operating point of the pump with its bias; the
  deck used is not kept): 279 uA at tt, 276 uA at ss_hot, 289 uA at ff_cold, of which about 100 uA
  is the pump's, 50 uA the replica's and 20 uA the reference's; the rest is the two amplifiers.

## Figures (transistors, schematic with wire loads; vbn, vbp from bias_cgm at the same corner)
benches/unit/cp_dc.sp (up or dn held, out swept), one run at each corner:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Icp at mid rail, mean of up and dn (uA) | 101.2 | 104.3 | 98.8 |
| up current at 0.15 V / at vdd - 0.15 V (uA) | 103.2 / 86.1 | 109.3 / 75.9 | 100.3 / 89.2 |
| dn current at 0.15 V / at vdd - 0.15 V (uA) | 104.0 / 86.3 | 109.3 / 76.8 | 100.8 / 89.3 |
| mismatch (up - dn)/mean at 0.15 V / mid / vdd - 0.15 V (%) | -0.76 / -0.06 / -0.25 | 0.00 / -0.14 / -1.22 | -0.46 / -0.05 / -0.06 |
| worst mismatch over 0.15 .. vdd - 0.15 V (%) | 0.76 | 1.22 | 0.46 |
| output leakage, both off, mid rail (nA) | 0.00 | -0.18 | 0.005 |

Mismatch against the output voltage (the same runs; up / dn current in uA, then the mismatch):

| out (V) | tt | ss_hot | ff_cold |
|---|---|---|---|
| 0.15 | 103.2 / 104.0, -0.76 % | 109.3 / 109.3, 0.00 % | 100.3 / 100.8, -0.46 % |
| 0.20 | 103.0 / 103.2, -0.22 % | 108.6 / 109.1, -0.45 % | 100.2 / 100.4, -0.16 % |
| 0.25 | 102.7 / 102.8, -0.09 % | 107.5 / 107.8, -0.23 % | 100.1 / 100.1, -0.08 % |
| 0.30 | 102.1 / 102.2, -0.06 % | 105.8 / 106.0, -0.15 % | 99.7 / 99.8, -0.06 % |
| 0.35 | 101.1 / 101.2, -0.06 % | 103.1 / 103.3, -0.14 % | 99.1 / 99.1, -0.05 % |
| 0.40 | 99.7 / 99.7, -0.06 % | 98.7 / 98.9, -0.20 % | 98.1 / 98.1, -0.05 % |
| 0.45 | 97.4 / 97.4, -0.07 % | 91.7 / 92.0, -0.38 % | 96.7 / 96.8, -0.04 % |
| 0.50 | 93.5 / 93.6, -0.11 % | 80.4 / 81.1, -0.89 % | 94.9 / 95.0, -0.04 % |
| vdd - 0.15 | 86.1 / 86.3, -0.25 % | 75.9 / 76.8, -1.22 % | 89.2 / 89.3, -0.06 % |

benches/unit/cp_pulse.sp (up and dn 40 ps pulses together at 250 MHz, 10 ps edges through 200 Ohm,
out on 100 pF, from the operating point, cycles 2..5; one copy at each of three output levels):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Icp, up held, out at 0.15 V / mid rail / vdd - 0.15 V (uA) | 103.2 / 101.1 / 86.1 | 109.3 / 104.2 / 75.9 | 100.3 / 98.8 / 89.2 |
| net charge per cycle at 0.15 V / mid / vdd - 0.15 V (fC) | 0.055 / -0.008 / -0.198 | 0.145 / -0.003 / -0.200 | 0.005 / 0.000 / -0.170 |
| equivalent static phase error at 0.15 V / mid / vdd - 0.15 V (ps) | 0.53 / -0.07 / -2.29 | 1.33 / -0.02 / -2.64 | 0.05 / 0.00 / -1.91 |

The static phase error is the charge of one cycle over the local Icp; it stays within 3 ps over the
control range at every corner (the specification allows 40 ps). A rerun of the tt pulse bench with
reltol 1e-5 instead of 1e-4 gave the same figures to all printed digits. The remaining charge at
the ends is dynamic (switch charge and the sink's drain node), not the DC currents.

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
