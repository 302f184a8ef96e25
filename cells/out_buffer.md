# out_buffer: differential CML to full-swing CMOS clock

**As drawn since commit 1797781**: bias_cgm's replica N6 is 5 units of 1 fin, the pump's N17 4 units of 1 fin, the out_buffers' tails 2 units of 5 fins (the sizes of commit cb525b7; the 6-unit sizes of commit e91ab65 put bandwidth_typical at 9.86 MHz: docs/failures/bandwidth-typical-ring-bias.md). Paragraphs below that give 6 units, m=5 on N17 or 2 units of 6 fins describe e91ab65's circuit and its runs, and say so by their commit; the 5-unit figures are those marked cb525b7 or 5 units.

Ports: `inp inn out vbn vdd vss`. `out` is high while inp > inn.

## Topology
- Two mirror-loaded NMOS pairs on the same inputs, swapped, so that one output node `x` follows inp
  and the other `y` follows inn (a pseudo-differential pair of single-ended amplifiers). Amplifier A:
  N1 (gate inp) on the diode N4, N2 (gate inn) on the mirror N5, output x: x rises with inp.
  Amplifier B: N6 (gate inn) on the diode N9, N7 (gate inp) on the mirror N10, output y: y rises with
  inn. Each pair: nmos_lvt l=20n, 3 units of 1 fin a side (m=3), tail nmos_lvt l=40n, 2 units of 5 fins (m=2; 6 fins in e91ab65)
  from vbn (about 53 uA at tt), pmos_lvt nfin=4 diode and mirror. (Transistors, a DC operating point of this cell at tt in a deck made for it and not
  kept, vbn from a 2-fin diode fed 20 uA: with inp at vdd − 0.05 V and inn at vdd − 0.25 V, x 0.678 V,
  y 0.144 V, out at vdd; with the inputs swapped, x 0.144 V, y 0.678 V, out at 0 V. The schematic's
  own text labels, "amp A: x follows inn" and "amp B: y follows inp", have it the other way round.)
- First inverters on x and y (n 1 fin, p 2 fins: trip point raised toward the middle of the
  amplifiers' swing, about 0.3 V to vdd), then two weak cross-coupled inverters (1/1 fin) between
  their outputs x1 and y1: each mirror amplifier is slower on one edge than the other, and the
  two paths have that asymmetry on opposite edges, so the cross-coupling averages it out (duty cycle).
- Second inverters on both paths (3/4 fins; the x path's one is a load-matching dummy), and the
  final inverter on the y path (n 8, p 10 fins): 5 fF with 10-90 % edges of about 14 ps at tt. The y
  path inverts three times (y follows inn; y1 follows inp; y2 follows inn; out follows inp), so out is
  high while inp > inn.

## Sizes and the figures they set
- Pair 3 fins a side, drawn as 3 units of 1 fin (m=3): the specification's 15 mV of threshold sigma is
  per instance, and a single 3-fin instance a side put the duty cycle's sigma near 2.3 %; 3 units average
  each side's offset to 8.7 mV (about 1.3 %, scaled, not simulated). The nominal circuit is the same (the
  nominal benches evaluate one instance of multiplicity 3; the mismatch writer expands it). Input capacitance 0.37 fF a side at tt (0.32 ss_hot, 0.44 ff_cold; small-signal,
  at balance, 4 GHz), under the 1 fF the ring can carry. Each input drives two gates (one per pair).
- Tail 12 fins as 2 units of 6 (about 53 uA each pair): vbn is set for the ring's tails at about 4.5 uA a
  fin since N6 is 6 units (it was 10 uA a fin with 5 fins here); a 12-fin user at 0.25 V of drain carries
  53.5 / 60.9 / 50.6 uA at tt / ss_hot / ff_cold against 51.5 / 54.0 / 50.0 with 5 fins on the bias before
  (10 fins: 44.5 / 50.7 / 42.2; an operating point of bias_cgm with N6 at 6 units and the ring's tails on
  vbn, 2026-12-20, a deck not kept). It slews the amplifier node
  (about 0.5 fF) by 0.4 V in about 5 ps, so the first stage is not what limits 8 GHz.
- The amplifier node swings from about 0.3 V (the pair's common source when fully steered) to vdd;
  the first inverter's 1:2 n:p ratio puts its trip point inside that swing with margin.
- Final inverter 8/10 fins: edges under 15 ps at tt into 5 fF (about 24 ps at ss_hot).

## Simulated (benches/unit/out_buffer.sp; schematic, cwire 0.15 fF on every local net)
Input: antiphase sines, 0.28 V peak to peak a side about vdd-0.15 V, each through 1 kohm; 5 fF load.
| corner | delay (ps) 2 / 4 / 7 GHz | duty % at 4 GHz | 10-90 % edges (ps) | supply uA 2 / 4 / 7 GHz | Cin fF |
|---|---|---|---|---|---|
| tt | 54.6 / 46.7 / 42.0 | 49.9 | 14.4 / 14.0 | 114 / 129 / 153 | 0.37 |
| ss_hot | 70.7 / 61.4 / 56.1 | 50.0 | 24.1 / 21.9 | 99 / 115 / 139 | 0.32 |
| ff_cold | 44.1 / 37.2 / 33.2 | 49.7 | 8.9 / 9.1 | 126 / 142 / 166 | 0.44 |

At every corner from 2 to 8 GHz, and with the least swing (0.2 V peak to peak a side), the duty
cycle stayed within 49.5 to 50.2 %; the least swing adds 3 to 5 ps of delay. Not simulated: supply ripple, mismatch (delvtrand), doubled wire loads. The table is of the cell with
single 3-fin pairs and 5-fin tails on its 10 uA-a-fin stand-in; benches/unit/out_buffer.sp still feeds vbn
from a 2-fin diode at 10 uA a fin, which puts twice the current in the 10-fin tails: not rerun on the
unit arrays. The oscillator bench runs this cell on bias_cgm. With bias_cgm's N6 at 6 units the ring's
swing at ff_cold is 0.174 V peak to peak a side about vdd - 0.146 V (band 8, the oscillator bench): a copy
of benches/unit/out_buffer.sp at ff_cold with that swing and 0.15 V, that common mode, vbn from a 2-fin
diode fed 8.5 uA (about 50 uA in the 12-fin tails), at 2.3, 4.5 and 8.5 GHz (this cell, 2026-12-20, a
deck not kept): the output switches, duty 49.7 / 49.6 / 49.4 % (0.174 V) and 49.7 / 49.5 / 49.3 % (0.15
V), falling delay 48 / 41 / 36 ps and 51 / 42 / 37 ps.
