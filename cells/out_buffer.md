# out_buffer: differential CML to full-swing CMOS clock

**As drawn** (cells/out_buffer.sch): pairs of 3 units of 1 fin a side, tails N3 and N8 of 2 units of 5
fins on vbn (since cb525b7; 2 units of 6 fins in e91ab65, whose runs some paragraphs below quote and
name).

Ports: `inp inn out vbn vdd vss`. `out` is high while inp > inn.

## Topology
- Two mirror-loaded NMOS pairs on the same inputs, swapped, so that one output node `x` follows inp
  and the other `y` follows inn (a pseudo-differential pair of single-ended amplifiers). Amplifier A:
  N1 (gate inp) on the diode N4, N2 (gate inn) on the mirror N5, output x: x rises with inp.
  Amplifier B: N6 (gate inn) on the diode N9, N7 (gate inp) on the mirror N10, output y: y rises with
  inn. Each pair: nmos_lvt l=20n, 3 units of 1 fin a side (m=3), tail nmos_lvt l=40n, 2 units of 5 fins (m=2; 6 fins in e91ab65)
  from vbn (44.3 uA at tt with the inputs at the ring's balanced output: below), pmos_lvt nfin=4 diode and mirror. (Transistors, a DC operating point of this cell at tt in a deck made for it and not
  kept, vbn from a 2-fin diode fed 20 uA: with inp at vdd − 0.05 V and inn at vdd − 0.25 V, x 0.678 V,
  y 0.144 V, out at vdd; with the inputs swapped, x 0.144 V, y 0.678 V, out at 0 V. The schematic's
  text labels, "amp A: x follows inp" and "amp B: y follows inn", say the same.)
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
- Tail 10 fins as 2 units of 5 (m=2, since cb525b7). On the present cells (benches/unit/ring_bias_op.sp,
  the tree of commit 8a2a11c, the cells of the `.ci/run` of 96bf676; DC, both inputs at a balanced ring
  stage's output, bias_cgm with the ring's tails on vbn) a buffer's tail carries 44.3 / 31.7 / 47.3 uA
  at tt / ss_hot / ff_cold, its drain (the pair's source) at 0.129 / 0.072 / 0.211 V against 0.150 /
  0.198 / 0.117 V of vdssat: in triode at tt and ss_hot, where the input common mode (vdd - I R/2 of the
  ring) leaves the pair's source low (DC at the balance point; in the ring's swing the pair's source
  follows the higher input, not simulated here).
  The figures that follow are of e91ab65's tails, 2 units of 6 fins with N6 at 6 units: vbn is set for
  the ring's tails at about 4.5 uA a fin since N6 is 6 units (it was 10 uA a fin with 5 fins here); a
  12-fin user at 0.25 V of drain carries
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
