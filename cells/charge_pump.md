# charge_pump: current-steering charge pump with a sink-matching loop, its current set by the ratio

Ports: up upb dn dnb vbn vbp out m0 m1 m2 m3 vdd vss. up high sources current into out, dn high
sinks it. m3..m0 are the divider's ratio pins, M = N/2 = 5..9 in binary (m0 the least significant):
the pump's current is Icp(M) = Icp(8) x 8 / M.

## Why the current follows 1/M
At lock f = N x 250 MHz, and the oscillator's gain grows about as f (Kvco/f rises about 1.8 times from
N = 10 to N = 18), so the loop gain Icp Kvco / N grows about as N at a fixed Icp. A pump current that
falls as 1/M = 2/N holds it. The ratio pins are already in the pll (the logic sets them), so the pump
takes them directly: no logic change, no new pll port. The ratio changes only between runs (a new
RATIO retunes the loop), so the switching is DC, and it sits in the mirror's reference branch only,
never in the output path.

The law chosen: the mirror's diode is switched, not its reference. With the reference fixed (N17,
about 20 uA) and the diode made of segments of 4, 8, 16 and 32 fins, each switched in when its bit
is high, the diode is 4 M fins and Icp = I(N17) x 144 / (4 M): 1/M exactly by the ratio of fins, and
the reference, and so the supply current outside the pump's own source and replica, is the same at
every M. The other way, binary-weighted reference units switched on by the inverted bits plus a base
of K0 units, gives a reference Iu (15 - M + K0) and Icp x M proportional to M (15 - M + K0): at best
(K0 = 0; any K0 > 0 is flatter still) 50 / 54 / 56 / 56 / 54 over M = 5..9, 10.7 % low at M = 5
against M = 8, and its reference grows from 20 to 29 uA at M = 5.

## Topology and sizes
- Reference: N17 (nmos_lvt l=40n, 2 fins on vbn, about 20 uA) into the switched diode: segments ND0..ND3
  (pmos_lvt l=40n, 4, 8, 16, 32 fins, gates on gp) whose drains reach gp through the switches NS0..NS3
  (pmos_lvt l=40n, 1, 2, 4, 8 fins), on when m_k is high; an inverter a bit (NIP k, NIN k: pmos_lvt and
  nmos_lvt l=20n, 1 fin) drives switch k's gate with not m_k. A segment that is off carries no current
  (its drain floats up to vdd). M = 0 would leave gp without a diode: the logic refuses a ratio outside
  5..9 and resets it to 8.
- The switches are small on purpose: the mirror's ratio N1 / diode falls as the density rises (small M):
  the diode's drain sits at its own gate voltage, which rises with the density, while N1's drain is set
  by out, with the strong channel-length modulation of l=40n; and N1 comes nearer the edge of saturation.
  A switch of a quarter of its segment's fins at l=40n drops more as the density rises and lowers the
  diode's drain voltage against it: Icp x M at M = 5 went from 0.949 (switches as large as the segments)
  and 0.967 (a quarter, l=20n) to 0.993 of M = 8's at ss_hot (docs/failures/cp_ratio_first_cut.md).
- Source N1 (pmos_lvt l=40n, 144 fins): at M = 5 (160 uA at tt) 1.1 uA a fin, below the 1.3 uA a fin of
  the 76-fin source of the fixed pump at 100 uA, so its headroom near vdd is no worse at the largest
  current (at M = 8, 0.7 uA a fin, it is better). The bench gives Icp(8) = 101 uA at tt against 90 uA by
  the ratio at 20 uA (N17 and N1 do not sit at their diodes' drain voltages).
- Sink N2 (nmos_lvt l=40n, 128 fins), its gate gc set by the matching loop below, not by a mirror. At
  0.15 V it must carry 191 uA at ss_hot, M = 5; with the first 64 fins the loop ran out of range there
  (25 % mismatch).
- Steering switches (l=20n): N3 (pmos, 30 fins, gate upb) source to out; N4 (pmos, 30 fins, gate up)
  source to dmy; N5 (nmos, 20 fins, gate dn) out to sink; N6 (nmos, 20 fins, gate dnb) dmy to sink.
  Source and sink never turn off, so their drains move only by the switch's drop when they change path.
- Matching loop (replica bias): NR1 (72 fins on gp), NR3 (pmos 15 fins, gate at vss: on), NR5 (nmos 10
  fins, gate at vdd: on) and NR2 (64 fins, gate gc) copy the path source - switch - out - switch - sink
  at half scale, with its middle node rep. The amplifier NA1..NA18 compares rep with out and drives gc
  (the gate of NR2 and N2) until rep = out. The replica's sink then carries the replica source's
  current at out's own voltage, and N2, at twice the size and the same gate, drain and source
  voltages, carries N1's, at every M. Icp itself is the source's.
- The amplifier: an nmos_slvt pair (NA2/NA3, 4 fins, tail NA1 2 fins on vbn, 20 uA) and a pmos_slvt
  pair (NA7/NA8, tail NA6 2 fins on vbp, 20 uA) in parallel, so that one of them works at any input
  level from 0.15 V to vdd - 0.15 V. Each pair's drain currents go through diodes (6 fins) and
  mirrors (6 fins) to the output gc, so that gc can swing from about 0.1 V to vdd - 0.1 V at any input
  level. A first version with the output at the pairs' own drains (simple five-transistor stages)
  left the loop without gain at the ends (10-15 % left at ss_hot). The mirrors were 2 fins first;
  6 fins lower their saturation voltage, which was still limiting at ss_hot.
  C2 = 500 fF on gc is the loop's dominant pole; from zero node voltages the loop settles in about
  10 ns (a transient from uic at tt, fixed pump), from its operating point it is settled at once.
- Unity-gain buffer holding dmy at out: two single-stage transconductors in parallel on dmy, an
  nmos_slvt pair N8/N9 (8 fins, tail N7 4 fins on vbn, 40 uA, pmos mirror N10/N11) and a pmos_slvt
  pair N13/N14 (tail N12 4 fins on vbp, nmos mirror N15/N16). C1 = 200 fF on dmy holds it through
  the pulses.

## Figures (transistors, schematic with wire loads; vbn, vbp from bias_cgm at the same corner)
benches/unit/cp_dc.sp (up or dn held, out swept, at each M; `make unit DECK=benches/unit/cp_dc.sp
CORNER=...`), one run at each corner (11 s, 9 s and 18 s of CPU at tt, ss_hot, ff_cold):

| figure, M = 5 / 6 / 7 / 8 / 9 | tt | ss_hot | ff_cold |
|---|---|---|---|
| Icp at mid rail, mean of up and dn (uA) | 160.3 / 134.1 / 115.3 / 101.2 / 90.2 | 181.1 / 151.3 / 130.0 / 114.0 / 101.6 | 153.4 / 128.3 / 110.4 / 96.8 / 86.3 |
| Icp(M) x M / (Icp(8) x 8), mid rail | 0.990 / 0.994 / 0.997 / 1.000 / 1.003 | 0.993 / 0.995 / 0.998 / 1.000 / 1.002 | 0.990 / 0.994 / 0.997 / 1.000 / 1.003 |
| up current at 0.15 V (uA) | 163.4 / 136.5 / 117.4 / 103.0 / 91.9 | 188.9 / 156.6 / 134.0 / 117.3 / 104.3 | 155.9 / 130.5 / 112.3 / 98.6 / 88.0 |
| up current at vdd - 0.15 V (uA) | 139.9 / 119.2 / 103.7 / 91.7 / 82.1 | 135.2 / 118.8 / 105.7 / 95.0 / 86.2 | 139.8 / 117.5 / 101.3 / 89.0 / 79.3 |
| dn current at 0.15 V (uA) | 164.5 / 137.4 / 118.1 / 103.7 / 92.4 | 191.0 / 159.2 / 136.3 / 119.3 / 106.1 | 156.5 / 131.0 / 112.7 / 99.0 / 88.3 |
| dn current at vdd - 0.15 V (uA) | 140.3 / 119.6 / 104.0 / 91.9 / 82.3 | 137.0 / 120.4 / 107.1 / 96.2 / 87.3 | 139.9 / 117.6 / 101.4 / 89.1 / 79.4 |
| up at vdd - 0.15 V / up at mid rail (%) | 87.3 / 88.9 / 89.9 / 90.6 / 91.1 | 74.7 / 78.6 / 81.4 / 83.4 / 84.9 | 91.1 / 91.6 / 91.8 / 91.9 / 92.0 |
| mismatch at 0.15 V (%) | -0.70 / -0.66 / -0.63 / -0.61 / -0.59 | -1.08 / -1.63 / -1.73 / -1.72 / -1.69 | -0.40 / -0.38 / -0.37 / -0.36 / -0.36 |
| mismatch at mid rail (%) | -0.07 / -0.08 / -0.09 / -0.09 / -0.10 | -0.14 / -0.15 / -0.16 / -0.17 / -0.18 | -0.07 / -0.07 / -0.08 / -0.09 / -0.10 |
| mismatch at vdd - 0.15 V (%) | -0.29 / -0.30 / -0.29 / -0.29 / -0.29 | -1.33 / -1.33 / -1.30 / -1.25 / -1.21 | -0.08 / -0.09 / -0.10 / -0.10 / -0.10 |
| worst mismatch over 0.15 .. vdd - 0.15 V (%) | 0.70 / 0.66 / 0.63 / 0.61 / 0.59 | 1.33 / 1.63 / 1.73 / 1.72 / 1.69 | 0.40 / 0.38 / 0.37 / 0.36 / 0.36 |
| supply current, both off, out at mid rail (uA) | 368.2 / 328.9 / 300.7 / 279.6 / 263.1 | 391.8 / 347.2 / 315.3 / 291.4 / 272.9 | 370.9 / 333.3 / 306.4 / 286.1 / 270.3 |
| output leakage, both off, mid rail (nA) | 0.11 / 0.11 / 0.11 / 0.11 / 0.11 | -0.17 / -0.06 / -0.00 / 0.02 / 0.04 | 0.12 / 0.12 / 0.12 / 0.12 / 0.12 |

Icp x M stays within 1.0 % of its M = 8 value over M = 5..9 at every corner (at mid rail; at 0.40 V,
near the tt lock point, 0.989 at M = 5, tt). The supply current (the pump's own supply, bias_cgm
apart) is 279.6 uA at M = 8, tt, as before the change (279 uA); the switched diode and its inverters
add no current (the reference is about 20 uA at every M); the rest of the rise at small M is the
pump's own current and its half-scale replica (1.5 x Icp). The fixed pump gave, at tt / ss_hot /
ff_cold: Icp 101.2 / 104.3 / 98.8 uA, up at vdd - 0.15 V 85 / 73 / 90 % of mid rail, worst mismatch
0.76 / 1.22 / 0.46 %.

Up / dn current (uA) and mismatch against the output voltage (the same runs), at M = 8 and M = 5:

| out (V) | tt M = 8 | ss_hot M = 8 | ff_cold M = 8 | tt M = 5 | ss_hot M = 5 | ff_cold M = 5 |
|---|---|---|---|---|---|---|
| 0.15 | 103.0 / 103.7, -0.61 % | 117.3 / 119.3, -1.72 % | 98.6 / 99.0, -0.36 % | 163.4 / 164.5, -0.70 % | 188.9 / 191.0, -1.08 % | 155.9 / 156.5, -0.40 % |
| 0.20 | 102.9 / 103.1, -0.22 % | 116.8 / 117.5, -0.54 % | 98.6 / 98.7, -0.17 % | 163.1 / 163.4, -0.21 % | 187.9 / 188.9, -0.53 % | 155.7 / 156.0, -0.16 % |
| 0.25 | 102.6 / 102.7, -0.13 % | 116.1 / 116.4, -0.26 % | 98.4 / 98.5, -0.10 % | 162.6 / 162.8, -0.10 % | 186.2 / 186.6, -0.23 % | 155.5 / 155.6, -0.09 % |
| 0.30 | 102.0 / 102.1, -0.10 % | 115.0 / 115.2, -0.18 % | 98.0 / 98.1, -0.09 % | 161.7 / 161.8, -0.07 % | 183.5 / 183.8, -0.15 % | 154.9 / 155.0, -0.07 % |
| 0.35 | 101.1 / 101.2, -0.09 % | 113.2 / 113.4, -0.17 % | 97.2 / 97.3, -0.09 % | 160.3 / 160.4, -0.07 % | 179.3 / 179.6, -0.15 % | 153.9 / 154.0, -0.07 % |
| 0.40 | 99.9 / 100.0, -0.09 % | 110.6 / 110.8, -0.21 % | 96.0 / 96.1, -0.09 % | 158.1 / 158.2, -0.07 % | 172.5 / 172.8, -0.22 % | 152.3 / 152.4, -0.06 % |
| 0.45 | 98.2 / 98.3, -0.09 % | 106.3 / 106.7, -0.37 % | 94.6 / 94.7, -0.07 % | 154.9 / 155.0, -0.08 % | 161.2 / 161.9, -0.41 % | 150.2 / 150.3, -0.05 % |
| 0.50 | 95.8 / 96.0, -0.13 % | 98.5 / 99.4, -0.89 % | 93.0 / 93.1, -0.06 % | 149.7 / 149.9, -0.12 % | 142.7 / 144.1, -0.97 % | 147.5 / 147.6, -0.05 % |
| vdd - 0.15 | 91.7 / 91.9, -0.29 % | 95.0 / 96.2, -1.25 % | 89.0 / 89.1, -0.10 % | 139.9 / 140.3, -0.29 % | 135.2 / 137.0, -1.33 % | 139.8 / 139.9, -0.08 % |

benches/unit/cp_pulse.sp (up and dn 40 ps pulses together at 250 MHz, 10 ps edges through 200 Ohm,
out on 100 pF, from the operating point, cycles 2..5; one copy at each of three output levels; run at
M = 8, then at M = 5; 417 s, 411 s and 430 s of CPU at tt, ss_hot, ff_cold):

| figure, M = 8 / M = 5 | tt | ss_hot | ff_cold |
|---|---|---|---|
| Icp, up held, out at 0.15 V (uA) | 103.0 / 163.4 | 117.3 / 188.9 | 98.6 / 155.9 |
| Icp, up held, out at mid rail (uA) | 101.1 / 160.3 | 113.9 / 181.0 | 96.8 / 153.4 |
| Icp, up held, out at vdd - 0.15 V (uA) | 91.7 / 139.9 | 95.0 / 135.2 | 89.0 / 139.8 |
| net charge per cycle at 0.15 V (fC) | 0.030 / -0.018 | -0.015 / 0.063 | -0.003 / -0.060 |
| net charge per cycle at mid rail (fC) | -0.043 / -0.060 | -0.058 / -0.075 | -0.033 / -0.043 |
| net charge per cycle at vdd - 0.15 V (fC) | -0.423 / -0.365 | -0.420 / -0.360 | -0.360 / -0.335 |
| static phase error at 0.15 V (ps) | 0.29 / -0.11 | -0.13 / 0.33 | -0.03 / -0.38 |
| static phase error at mid rail (ps) | -0.42 / -0.37 | -0.50 / -0.41 | -0.34 / -0.28 |
| static phase error at vdd - 0.15 V (ps) | -4.61 / -2.61 | -4.42 / -2.66 | -4.05 / -2.40 |

The static phase error is the charge of one cycle over the local Icp; it stays within 5 ps over the
control range at every corner and both ratios (the specification allows 40 ps). At vdd - 0.15 V it is
about twice the fixed pump's (-2.3 / -2.6 / -1.9 ps at M = 8): the steering switches and the source's
drain node are twice as large, and the charge left at the ends is dynamic (switch charge, the source's
and sink's drain nodes), not the DC currents.

## Not met / open
- Icp at M = 8 moves more over the corners than the fixed pump's: 101.2 (tt), 114.0 (ss_hot), 96.8 uA
  (ff_cold), against 101.2, 104.3 and 98.8: the diode switches' drop, larger at ss_hot, raises the
  mirror's ratio there at every M.
- Icp itself still falls toward vdd - 0.15 V: at M = 5 to 87 % (tt), 75 % (ss_hot), 91 % (ff_cold) of
  its mid-rail value, at M = 8 to 91, 83 and 92 %, where the source leaves saturation; the matching loop
  makes the sink follow, so the loop gain (not the balance) changes with vctrl.
- The worst DC mismatch at ss_hot is 1.7 % (at 0.15 V, M = 7..9), against 1.2 % for the fixed pump, whose
  smaller sink (64 fins) happened to balance at 0.15 V there; at tt and ff_cold it is lower than before.
  The pulse bench's net charge at 0.15 V stays within 0.07 fC.
- The buffer holding dmy can source or sink about 40-80 uA, less than Icp (160-190 uA at M = 5): with
  only up (or only dn) held for long, dmy leaves out (in the DC bench it goes to within 0.05 V of a
  rail). In lock both switches move together and dmy is barely disturbed; after long acquisition
  pulses the sink's or source's drain starts from dmy's level. Its effect on acquisition was not measured.
- With the bias off (en low: vbn at vss, vbp at vdd) the amplifier is off and gc is held by leakage
  only; the pump's off state was not run in a DC operating point at ff_cold.
- Inputs come from ideal pulse sources through 200 Ohm, not from the PFD, and the ratio pins from ideal
  sources at the rails. No mismatch (delvtrand) run: a threshold offset of the amplifier's pairs moves
  rep from out and the sink with it; an offset between the diode's segments moves the 1/M law. WIRE=2
  was not run. The loop and vco benches were not run with this pump.
