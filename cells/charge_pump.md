# charge_pump: current-steering charge pump with a sink-matching loop

**As drawn** (cells/charge_pump.sch, since 765310a): 40 transistor instances, 331 transistor units, 990
fins, and C1, C2 and 20 wire loads (the netlist). The source N1 (37 units of pmos_lvt l=80n, 1 fin) and its
replica NR1 (74 units) take their gate from bias_cgm's vbp, which bias_cgm ties to its core's pmos gate pb
(cells/bias_cgm.md, vbp); the sink N2 (36 units of nmos_lvt l=160n, 1 fin) and its replica NR2 (72 units)
on the matching loop's gc; the replica at twice the main path's scale. 7e7a3d2 changed the dummy node's
buffer alone: its mirrors N10/N11 and N15/N16 from 4 fins of lvt l=40n to 64 fins of slvt l=80n, so that dmy
no longer sags below out near the top of the control range (docs/failures/cp-dummy-sag.md); 765310a drew
the buffer's pairs and mirrors as arrays of 4-fin units (the same fins), so that under mismatch each unit
takes its own offset (255 units before). The cell of
ef6be5b to a1f51ce (the same but for the buffer's devices N8 to N16) is under "The cell of ef6be5b to a1f51ce"; the
sections after it describe the circuits before and name their trees. The mismatch attempt that made the
source and sink: docs/failures/mismatch-pump-reference.md.

Ports: up upb dn dnb vbn vbp out vdd vss. up high sources current into out, dn high sinks it. vbn is
still a port (the pll's and the benches' instance lines are unchanged) but no device of the pump uses it.

## Topology and sizes
- Mirrors as arrays of unit devices, sized for matching. The specification's mismatch is a threshold
  offset of 15 mV sigma on each transistor instance, whatever its size: n units in parallel average
  theirs to 15/sqrt(n) mV; a unit's offset moves its current by gm/Id x dVth. So each matched device is
  n units of one fin (the same fins as fewer wider units give the same nodes and currents, and average
  more offsets), long enough that gm/Id is low where the headroom allows. Each array is one instance of
  multiplicity m = n in the schematic (the nominal benches evaluate it once); only the mismatch writer
  (benches/lib/mismatch.tcl) writes its n units, each with its own offset (benches/unit/cp_mform.tcl
  checks that both forms give the same currents).
- Source N1: 37 units of pmos_lvt l=80n, 1 fin, on vbp (= the core's pb, whose units are pmos_lvt l=40n,
  1 fin at 2.5 uA). 37 sets Icp at tt: 51.18 uA at the lock point (cp_lock_op.sp), 1.38 uA a unit, within
  1 % of the 51.6 uA that the loop filter was designed for. l=80n: at pb's gate voltage the unit's gm/Id is
  about 13.5 /V at tt, about the l=40n unit's at 2.5 uA, but it takes 37 units for the current that 21
  l=40n units would carry (their share of the spread falls by sqrt(37/21)), with less channel-length
  modulation; its vdssat at ss_hot, 0.255 V, leaves 54 mV of saturation at the ss_hot lock point, 0.2974 V (cp_lock_op.sp
  on 4a2a107, transistors; 95 mV at ef6be5b's), and none above about 0.37 V there (the l=160n unit's 0.32 V
  would leave none at the lock point). Icp follows the core's law: 51.18 / 61.14 / 45.90 uA at tt / ss_hot /
  ff_cold; 21 units of l=40n (pb's own unit) gave 52.34 / 61.93 / 46.86 uA in the same deck (a scratch
  netlist), the same ratios to tt within 0.5 point, so the unit's length costs no corner spread.
  The reference is one mirror from the core: the two stages before (vbn's replica, then N17 into N18)
  and vbn's own spread were the larger part of the pump current's spread under mismatch.
- Sink N2: 36 units of nmos_lvt l=160n, 1 fin (1.42 uA a unit, gm/Id about 14.5 /V at tt), its gate gc
  set by the matching loop, not by a mirror. l=160n halves N2's share against l=80n at the same units
  (3.6 against 4.6 % at 24 units); 36 units rather than 24 because at ss_hot and 0.15 V the sink is deep in
  triode and the loop's balance there was 4.97 % with 24 units, 1.73 % with 36 (1.86 % with the cell
  before); l=320n gave 22.5 % there.
- Steering switches (l=20n): N3 (pmos, 32 fins, gate upb) source to out; N4 (pmos, 32 fins, gate up)
  source to dmy; N5 (nmos, 16 fins, gate dn) out to sink; N6 (nmos, 16 fins, gate dnb) dmy to sink.
  Source and sink never turn off, so their drains move only by the switch's drop and by dmy - out when
  they change path (docs/failures/cp-dummy-sag.md). 32 and 16 fins (16 and 10 before ef6be5b) for
  headroom: at ef6be5b's ss_hot lock point (0.2272 V) the pmos switch had only ps, 0.32 V, of gate drive,
  and dropped 131 mV with 16 fins at this current, 82 mV with 32 (36 mV at tt), the nmos 42 mV (31 mV at
  tt); at the lock point of d4e15a0's run (0.2926 V) they drop 58 and 50 mV (cp_lock_op.sp on 7e7a3d2).
- Matching loop (replica bias): NR1 (74 units on vbp), NR3 (pmos 64 fins, gate at vss: on), NR5 (nmos 32
  fins, gate at vdd: on) and NR2 (72 units, gate gc) copy the path source - switch - out - switch - sink
  at twice its scale (every array and switch twice the main one's), with its middle node rep. The
  amplifier NA1..NA18 compares rep with out and drives gc (the gate of NR2 and N2) until rep = out. The
  replica's sink then carries the replica source's current at out's own voltage, and N2, at the same
  gate, drain and source voltages as NR2's units, carries half of it: N1's. Whatever the channel-length
  modulation or the loss of saturation of either device near a rail, the sink follows the source; Icp is
  the source's. The down current's spread holds NR1 and NR2 with N2: at twice the scale their shares fall
  by sqrt(2) (the pump's down share 6.42 -> 5.28 %) for 51 uA more supply current and 73 units.
- The amplifier: an nmos_slvt pair (NA2/NA3, 16 fins, tail NA1 32 fins on vbt) and a pmos_slvt pair
  (NA7/NA8, 4 fins, tail NA6 5 fins of l=40n on vbp) in parallel, so that one of them works at any input
  level from 0.15 V to vdd - 0.15 V. Each pair's drain currents go through diodes (6 fins) and mirrors (6
  fins) to the output gc, so that gc can swing from about 0.1 V to vdd - 0.1 V at any input level. C2 =
  500 fF on gc is the loop's dominant pole. The nmos pair at 16 fins (4 before) runs at a quarter of its
  former density, so its gate-source voltage is lower and its tail's drain (ta) higher: 0.124 V at the tt
  lock point (0.071 V before). The nmos tails sit on vbt, the pump's own bias: NT1 (pmos_lvt l=40n, 4
  fins on vbp, about 10 uA) into the nmos_lvt diode NT2 (l=40n, 16 fins: 0.6 uA a fin), so that the tails
  (NA1 32 fins, N7 64 fins, 19 and 38 uA at tt) run at about 0.6 uA a fin with a vdssat of 0.091 V at tt
  (0.150 V on vbn before): saturated at tt and ff_cold (Operating points). NT1 at 2 fins and NT2 at 8
  (the same density) left cp_lock_op.sp's operating point at 0.25 V unfound at tt (gmin and source
  stepping failed); 4 and 16 fins converge at every level and corner run. The pmos tails on vbp (the
  core's density, 2.5 uA a fin of l=40n): NA6 5 fins (10.5 uA at tt), N12 10 fins.
- Unity-gain buffer holding dmy at out: an nmos_slvt pair N8/N9 (32 fins as m=8 units of 4; tail N7 64 fins
  on vbt, pmos mirror N10/N11) and a pmos_slvt pair N13/N14 (8 fins as m=2 units of 4; tail N12 10 fins on
  vbp, nmos mirror N15/N16) in parallel on dmy. C1 = 200 fF on dmy holds it through the pulses. dmy carries the source and the sink
  while both switches are off, the whole cycle but the reset pulse; at each switching ps and ns move from
  dmy's level to out's, so dmy - out is charge into out every cycle.
- The buffer's mirrors N10/N11 (pmos_slvt) and N15/N16 (nmos_slvt), 64 fins of l=80n each as m=16 units of
  4 fins (4 fins of lvt l=40n, one instance, before 7e7a3d2). Near either end of the range the pair that still works (the nmos pair near vdd -
  0.15 V, the pmos pair near 0.15 V) has its mirror's output at only 0.15 V of drain (vdd - dmy, or dmy),
  against the diode's |Vgs|. 4 fins of lvt at about 5 uA a fin left that output in triode, and dmy sagged
  to -60.6 / -77.3 / -46.9 mV under out at vdd - 0.15 V (tt / ss_hot / ff_cold; +11.2 / +16.3 / +7.1 mV at
  0.15 V). The slvt diodes' |Vgs| is lower and 64 fins lower the density, so the outputs stay saturated:
  dmy - out -2.28 .. +2.94 / -2.26 .. +5.52 / -2.08 .. +2.28 mV over 0.15 V .. vdd - 0.15 V (cp_dc.sp on
  7e7a3d2, below), 2.1 / -0.5 / 2.7 mV from the 5 mV aim; at ss_hot the aim is missed below 0.17 V only,
  where no lock point lies. What else was run (cp_dc's sweep on scratch netlists of a1f51ce's cell with the
  mirrors changed, ss_hot, 0.15 V / 0.50 V): 16 fins of lvt +8.9 / -12.8 mV, 32 fins of lvt +7.4 / -5.6, 64
  fins of lvt +6.6 / -2.7, 32 fins of slvt +6.0 / -2.1, 64 fins of slvt at l=40n +5.7 / -0.1, at l=160n
  +6.1 / -4.3; wider pairs (N8/N9 64, N13/N14 16 fins) or a larger pmos tail (N12 20 fins) moved the low
  end up, not down. The last millivolts are the weak pair's: its mirror's diode and output stand at
  different drains, and the two halves push against each other (at ss_hot and 0.30 V the nmos half
  sources 2.0 uA and the pmos half sinks 2.0 uA into dmy).
- The buffer under mismatch: its input offset is dmy - out, charge into out at every switching (about
  0.13 to 0.17 ps of static phase a millivolt at tt: cp_pulse at mid rail, below). Each device's threshold offset
  of 15 mV alone (a DC operating point at the tt lock point, XO, scratch netlists of the cells, the deck
  not kept) moved dmy - out by N8 +10.3 / N9 -10.3 / N13 -3.7 / N14 +3.7 / N10 -3.5 / N11 +3.9 / N15 +3.3 /
  N16 -3.9 / N7 -1.3 mV on a1f51ce's cell, the square root of the sum of squares 17.2 mV; by N8 +10.6 / N9
  -10.5 / N13 -3.7 / N14 +3.6 / N10 -8.5 / N11 +9.4 / N15 +6.0 / N16 -8.4 / N7 +0.4 mV with the slvt mirrors
  as single instances (7e7a3d2), 22.7 mV: in weak inversion the mirrors' offsets reach the input nearly one
  for one. As arrays of units each unit takes its own offset (the specification's 15 mV on each instance),
  so an array of m averages its share to 1/sqrt(m): about 7.7 mV in all for the arrays above (an estimate
  from those shares; 3.5 mV with 1-fin units, at 328 more units for the mismatch runs to simulate, against
  76 more for the 4-fin units). cp_mc.tcl with offsets on the buffer alone (The loop, mismatch and model
  benches, below) measured its share of the static phase's sigma at tt: 2.24 ps on a1f51ce's cell, 2.96 ps as single
  slvt instances, 1.11 ps as these arrays.
- The steering switches were kept at 32 (pmos) and 16 (nmos) fins. Doubling the pmos pair N3/N4 to 64
  fins (NR3 128) raised the up current at ss_hot by 0.36 point at 0.40 V and 1.9 points at vdd - 0.15 V
  against its N = 16 lock-point value (-5.27 against -5.63 %, -21.4 against -23.3 %; cp_dc's sweep on a
  scratch netlist of 7e7a3d2's cell): the switch's drop is not what the source lacks there (below), and
  twice its gate charge on the PFD's outputs was not worth the third of a point. The PFD is unchanged.
- en low: bias_cgm holds vbp (= pb) at vdd, so N1, NR1, NT1 and the pmos tails are off, vbt falls to vss
  through NT2 and the nmos tails are off.

## Figures of the present cell (transistors)
`make unit DECK=benches/unit/NAME.sp CORNER=C` (one ngspice thread, schematic with wire loads, vbn and vbp
from bias_cgm at the same corner), 2026-12-22: "before" on the cell of a1f51ce (the tree of the `.ci/run`
of d4e15a0), "after" on 7e7a3d2. The lock points are the oscillator bench's in that run (its
command.log: N = 16 in band 11 / 13 / 7 at 0.3209 / 0.2926 / 0.4041 V at tt / ss_hot / ff_cold; the
other ratios below). 765310a (the buffer as arrays of units, the same fins) gave the same figures in every
one of these decks at the three corners, to the printed digits but for cp_pulse at ff_cold and vdd - 0.15 V
(-0.058 against -0.053 ps, within the deck's 0.025 ps steps); benches/unit/cp_mform.tcl at tt on 765310a
(`tclsh benches/unit/cp_mform.tcl -corner tt`): the m-form and its 932 units (the bias's 268, two pumps of
331, two users) within 1.93e-4 % (the check's limit 0.1 %).

### The dummy node and the currents over the control range (cp_dc.sp)

| figure | tt before / after | ss_hot before / after | ff_cold before / after |
|---|---|---|---|
| dmy - out (XO, both off) at 0.15 V (mV) | +11.18 / +2.94 | +16.28 / +5.52 | +7.07 / +2.16 |
| dmy - out at mid rail (mV) | -1.69 / +0.72 | -7.63 / +2.05 | -0.67 / +0.36 |
| dmy - out at vdd - 0.15 V (mV) | -60.58 / -2.28 | -77.33 / -2.26 | -46.94 / -2.08 |
| dmy - out, least .. largest over 0.15 V .. vdd - 0.15 V (mV) | -60.58 .. +11.18 / -2.28 .. +2.94 | -77.33 .. +16.28 / -2.26 .. +5.52 | -46.94 .. +7.07 / -2.08 .. +2.28 |
| up / dn current at the N = 16 lock point (uA) | 51.17 / 51.16 | 60.14 / 60.03 | 46.16 / 46.16 |
| up current's move from it at 0.15 V / vdd - 0.15 V (%) | +1.38 / -12.90 | +2.53 / -23.28 | +1.98 / -7.36 |
| dn current's move from it at 0.15 V / vdd - 0.15 V (%) | +1.36 / -13.15 | +1.05 / -24.11 | +2.10 / -7.46 |
| the currents within 4 % of it from 0.15 V up to (V) | 0.451 | 0.378 | 0.536 |
| Icp at mid rail, mean of up and dn (uA) | 50.85 | 59.16 | 46.46 |
| worst balance (up - dn)/mean over the range (%) | 0.32 | 1.64 | 0.11 |

The up and dn currents, the balance and the leakage are the same before and after to the printed digits
(the buffer carries neither path when a switch is held). The dummy node is held within 5 mV over the
whole range at tt and ff_cold, and at ss_hot from about 0.17 V up.

The currents at every lock point of the oscillator bench (the same run's N = 10 .. 18), as moves from the
corner's N = 16 value, up / dn (%), and dmy - out before / after (mV), read from cp_dc's sweep (5 mV steps,
interpolated):

| N | tt: vctrl, up / dn, dmy - out | ss_hot: vctrl, up / dn, dmy - out | ff_cold: vctrl, up / dn, dmy - out |
|---|---|---|---|
| 10 | 0.3254 V, -0.09 / -0.09, -0.7 / +1.1 | 0.3487 V, -2.32 / -2.30, -10.9 / +1.8 | 0.2447 V, +1.86 / +1.86, +2.0 / +2.0 |
| 12 | 0.3348 V, -0.28 / -0.28, -1.0 / +0.9 | 0.2351 V, +1.49 / +1.37, +4.8 / +3.8 | 0.3887 V, +0.29 / +0.29, -1.2 / +0.1 |
| 14 | 0.3556 V, -0.74 / -0.74, -1.9 / +0.6 | 0.4156 V, -6.99 / -7.04, -33.2 / +0.6 | 0.3805 V, +0.44 / +0.44, -1.0 / +0.2 |
| 16 | 0.3209 V, 0 / 0, -0.5 / +1.1 | 0.2926 V, 0 / 0, -1.8 / +2.8 | 0.4041 V, 0 / 0, -1.6 / -0.1 |
| 18 | 0.3694 V, -1.09 / -1.09, -2.6 / +0.5 | 0.3266 V, -1.28 / -1.26, -6.6 / +2.2 | 0.3757 V, +0.52 / +0.52, -0.9 / +0.3 |

Icp holds within 4 % of its N = 16 value at every lock point but one: ss_hot N = 14 (band 11 at 0.4156 V
in the oscillator bench's pick), -7.0 %. The loop bench's own search at ss_hot N = 14 picked band 12 on
those circuits, whose lock point is near 0.18 V (about +2.2 % there).

On the band plan of 00db2ad (the rule by the margin left and band 0's own pair: rtl/README.md, "Margins";
the oscillator bench's lock points by the fixture's held runs on 00db2ad, transistors) the loop's own
search takes ss_hot N = 12 in band 9 at 0.4323 V and N = 14 in band 11 at 0.4191 V, the two with the
least margin to a band's end (3.7 and 4.5 %). The same cp_dc sweep (7e7a3d2's cell; the currents' path
is 765310a's too), read at those lock points, as moves from the N = 16 value (0.3232 / 0.2974 / 0.4047 V),
up / dn (%):

| N | tt | ss_hot | ff_cold |
|---|---|---|---|
| 10 | 0.3252 V, -0.04 / -0.04 | 0.3499 V, -2.22 / -2.21 | 0.3345 V, +1.15 / +1.15 |
| 12 | 0.3356 V, -0.25 / -0.25 | 0.4323 V, **-8.54 / -8.64** | 0.3881 V, +0.31 / +0.31 |
| 14 | 0.3571 V, -0.74 / -0.74 | 0.4191 V, **-7.17 / -7.23** | 0.3806 V, +0.45 / +0.45 |
| 16 | 0.3232 V, 0 / 0 | 0.2974 V, 0 / 0 | 0.4047 V, 0 / 0 |
| 18 | 0.3723 V, -1.13 / -1.13 | 0.3323 V, -1.37 / -1.36 | 0.3768 V, +0.51 / +0.51 |

So on the present band plan the aim misses at two lock points, both at ss_hot: N = 12 by 8.5 % and
N = 14 by 7.2 %. The band rule and the pump pull apart there: the bands that keep the most margin to
their ends at 3.0 and 3.5 GHz sit above 0.41 V, where the source leaves saturation (Why Icp still
falls). The loop's gain at those points falls by the same share; the sweep's loop runs at ss_hot N = 12
and 14 (make ratios, the datasheet's section "The loop at every ratio") show what that costs.

### Static phase (cp_pulse.sp) and the sag's share
cp_pulse.sp (40 ps up and dn pulses together at 250 MHz, out on 10 pF; 100 pF up to 7e7a3d2, whose steps of
0.0125 fC a cycle were 0.25 ps: the deck's header), and benches/unit/cp_pulse_dmy.tcl (`tclsh
benches/unit/cp_pulse_dmy.tcl -corner C`): the same deck on a copy of the cell whose buffer N7..N16 is
replaced by an ideal follower dmy = out (the same for both cells: the buffer is all that changed).
Static phase at 0.15 V / mid rail / vdd - 0.15 V (ps):

| run | tt | ss_hot | ff_cold |
|---|---|---|---|
| before (a1f51ce's cell) | +0.94 / -0.27 / -6.49 | +2.31 / -0.71 / -7.66 | +0.39 / -0.16 / -5.26 |
| dmy held ideally | +0.25 / +0.03 / -0.01 | +1.44 / +0.09 / +0.42 | -0.05 / +0.02 / +0.02 |
| after (7e7a3d2) | +0.43 / +0.13 / -0.17 | +1.75 / +0.29 / +0.22 | +0.07 / +0.08 / -0.05 |
| the sag's share before (before - ideal) | +0.69 / -0.30 / -6.48 | +0.87 / -0.80 / -8.07 | +0.44 / -0.18 / -5.28 |

So the sag was the whole of the static phase at vdd - 0.15 V (6.5 / 8.1 / 5.3 ps of it) and most of it at
mid rail; the rest (the switches' charge, the source's and sink's drains, the matching loop's balance) is
+0.42 ps or less at vdd - 0.15 V and +1.44 ps at ss_hot's 0.15 V, where the sink is deepest in triode. On
100 pF the same decks gave before -6.51 / -7.64 / -5.26 ps at vdd - 0.15 V, after (ss_hot) +0.22 ps, ideal
-0.00 / +0.43 ps (tt / ss_hot): within the 0.25 ps steps. Icp at mid rail 50.86 / 59.21 / 46.46 uA, at 0.15 V
51.87 / 61.66 / 47.08, at vdd - 0.15 V 44.57 / 46.14 / 42.76 uA, before and after alike.

### Why Icp still falls toward vdd - 0.15 V
With up held, the source N1's |Vds| is vdd - out less the switch's drop; its vdssat is set by its gate,
bias_cgm's pb: 0.168 / 0.255 / 0.117 V at tt / ss_hot / ff_cold (cp_lock_op.sp). At ss_hot's vdd - 0.15 V
the whole headroom is 0.15 V, under the vdssat, and near 3 kT/q at 125 C: even a source in weak inversion
would lose about 4 % there (a calculation: exp(-0.11 V / 34 mV), with 40 mV of switch drop). Tried on scratch netlists (cp_dc's sweep, up current against its N = 16 value
at ss_hot, 0.40 / 0.45 / 0.50 V; the cell's -5.63 / -10.84 / -19.61 %):
- the source and its replica at l=40n (21 and 42 units, the core's own unit): -6.46 / -12.07 / -21.09 %
  (more channel-length modulation, the same vdssat);
- at l=160n (37 and 74 units): -4.66 / -9.11 / -17.03 %, half the current;
- of pmos_rvt l=80n (37 and 74 units): -3.78 / -7.08 / -12.99 %, but 31.9 / 18.7 / 10.8 uA at ss_hot / tt /
  ff_cold for the same units: a corner spread of 1.7 : 1 : 0.58 against the lvt units' 1.18 : 1 : 0.90,
  which would take ff_cold's least bandwidth (4.58 MHz against a limit of 4) to about 3 MHz (in
  proportion to Icp, an estimate); pmos_sram
  worse still (20.8 / 9.2 / 3.7 uA);
- the pmos switches doubled: +0.36 to +1.9 points (Topology and sizes).
What would hold it: a pmos core in bias_cgm at a lower density (a lower |Vgs| at pb, so a lower vdssat for
the pump's units), or a source whose gate a second loop raises as it leaves saturation; both move the bias
core's law or the pump's mismatch, and neither was done here. Where the lock points lie within 0.378 V at
ss_hot (0.451 V at tt, 0.536 V at ff_cold) Icp holds 4 %.

### The loop, mismatch and model benches on 7e7a3d2
`signoff sim signoff/avrin.toml loop --corner C` (transistors: the whole PLL; one ngspice thread a run),
each corner in its own clone of 7e7a3d2's circuits (the runs started on 7e7a3d2 and d11953e: the same
netlists), 2026-12-22, side by side with other benches (a load of 8 to 10 on 8 cores); before: the `.ci/run`
of d4e15a0 (spec/values.csv and each bench's command.log). Every row met before is met.

| figure (row) | tt before / after | ss_hot before / after | ff_cold before / after |
|---|---|---|---|
| wander, ps (lock_tt, lock_corners; at most 10) | 0.393 / 0.475 | 0.403 / 0.432 | 0.105 / 0.177 |
| static phase, ps (static_phase_error; at most 40) | 0.090 / 0.193 | 1.220 / 0.931 | 0.725 / 0.576 |
| the mean phase error's sign and the charge balance's, ps | +0.090, +0.364 / -0.193, +0.101 | +1.220, +1.564 / +0.931, +1.301 | +0.725, +0.822 / +0.576, +0.641 |
| output frequency, ppm (output_frequency; at most 100) | 5.79 / 5.73 | 0.32 / 0.29 | 0.70 / 1.12 |
| reference spur, dBc (reference_spur; at most -35) | -82.56 / -78.47 | -78.32 / -77.41 | -93.94 / -87.11 |
| power, mW (power, at tt; at most 20) | 2.0845 / 2.0856 | 2.0218 / 2.0241 | 2.2553 / 2.2561 |
| model agreement, % (model_agreement; at most 20) | 1.285 / 1.323 | 1.642 / 1.656 | 2.217 / 2.176 |
| duty cycle error, % (duty_cycle; at most 5) | 0.072 / 0.083 | 0.363 / 0.345 | 0.251 / 0.241 |
| Icp at the preset (uA) | 51.119 / 51.119 | 60.006 / 60.006 | 46.162 / 46.162 |
| the bench's CPU (s) | 1121 / 1255 | 1053 / 1162 | 1402 / 1592 |

Causes of the moves:
- Icp, the settle time (60.05 / 60.06 / 76.04 ns) and the model's parameters but one are the same: the
  buffer carries neither current. The model's reset charge q_rst moved -40.3 / -95.8 / -12.9 aC to
  -30.0 / -78.0 / -2.6 aC (tt / ss_hot / ff_cold): the pump's own charge a cycle at the lock point, which
  the sag had made more negative.
- Static phase: the loop sits where its net charge is zero, so it follows the pump's own offset. cp_pulse at
  mid rail moved -0.27 / -0.71 / -0.16 ps to +0.13 / +0.29 / +0.08 ps (dmy - out at the lock points -0.5 /
  -1.8 / -1.6 mV before, +1.1 / +2.8 / -0.1 mV after): at tt the loop's mean phase error went from +0.09 to
  -0.19 ps, at ss_hot and ff_cold it fell by 0.29 and 0.15 ps. The wander (the phase error peak to peak over the judged 32 cycles) grew by
  0.03 to 0.08 ps, not separated (the last cycles' error ends on the new offset: -0.3 ps at tt, against 0.0).
- The spur rose 4.1 / 0.9 / 6.8 dB, with 43 / 42 / 52 dB to its limit. It is the 250 MHz part of clk_out's
  edge times: 9.5 / 10.7 / 3.5 fs of modulation after (5.9 / 9.7 / 1.6 fs before). The pump's ripple
  did not grow: a scratch deck of the PFD, the pump and the filter at the tt lock point (ref and fb edges together, vmid held at the lock point,
  transistors) gave 15.5 uV of vctrl at 250 MHz on 7e7a3d2's cell against 17.0 uV on a1f51ce's (its
  ff_cold run found no operating point). Not separated further.
- Power: +1 to +2 uW (the same currents; within the runs' settling).
- CPU: 11 to 14 % more, run beside two other loop benches and other benches' runs (the instance count is
  the same).
- On 765310a (the buffer as arrays of units) the loop bench at tt gave the same figures within 0.0014: wander
  0.4746 ps, static phase 0.1925 ps, 5.734 ppm, -78.47 dBc, 2.0856 mW, model agreement 1.324 %, duty 0.0833
  %. ss_hot and ff_cold were not rerun on 765310a (its unit decks give 7e7a3d2's figures: Figures, above).

The mismatch bench (`signoff sim signoff/avrin.toml mismatch --corner tt`, seeds 0..20, every transistor
instance its own offset of 15 mV sigma, transistors) on 7e7a3d2's circuits (the run on d11953e), 2026-12-22,
against the `.ci/run` of d4e15a0: static_phase_error_mismatch 8.648 -> 9.364 ps (seed 20 the worst in both;
at most 40), mismatch_pump_current 16.940 -> 16.940 % (seed 5's dn current; at most 25), mismatch_ring_start
0 -> 0 seeds; the nominal's static phase 0.574 -> 0.426 ps, its up / dn currents 51.126 / 51.113 uA in both.
The seeds' static phases moved by -1.09 to +1.15 ps (seed 1 5.62 -> 6.77, seed 2 4.71 -> 3.62, seed 14 -1.87
-> -0.82 ps): each seed's offsets on the buffer's ten devices give it its own dmy - out, and a millivolt of
it is about 0.17 ps at tt (cp_pulse at mid rail, above). The new mirrors run in weak inversion, so their
offsets reach the buffer's input nearly one for one (the lvt mirrors at 5 uA a fin less so): an estimate,
not separated by a run. The bench's CPU 2861 s (2397 before; run beside the loop benches).

The same bench on 765310a (the buffer as arrays of 4-fin units; the run on 765310a, 2026-12-22):
static_phase_error_mismatch 10.202 ps (seed 8, -10.20; at most 40), mismatch_pump_current 14.716 % (seed 5's
dn current; at most 25), mismatch_ring_start 0 seeds; the nominal's static phase 0.426 ps, its up / dn
currents 51.126 / 51.113 uA; CPU 2849 s. These seeds are another sample, not the same draws on a changed
circuit: the bench draws its offsets in the netlist's unit order, and the 76 added units move every later
instance's draw. The pump current row shows it: it moved 16.940 -> 14.716 % although no buffer device is in
the path of the current it measures (up or dn held into out). Over seeds 1..20 the static phase's sample
sigma is 3.94 / 4.07 / 4.95 ps on a1f51ce / 7e7a3d2 / 765310a (means +1.25 / +1.15 / +0.62 ps); a sigma of
20 seeds is known to about 16 % (one standard error), so the three do not tell the buffer's share apart.
The buffer's own share, from the DC shares above and cp_pulse's slope (an offset of 15 mV on N8 alone moved
dmy - out by +10.6 mV and cp_pulse's static phase at mid rail from +0.13 to +1.56 ps at tt: 0.135 ps a
millivolt), is about 2.3 / 3.1 / 1.0 ps of sigma on the three cells (an estimate). Measured: benches/unit/cp_mc.tcl
with offsets on the buffer's devices alone (`tclsh benches/unit/cp_mc.tcl -corner tt -seeds 0-10 -jobs 1
-only "xp.n7 xp.n7_* ... xp.n16 xp.n16_*" -tag buf`: bias_cgm, the PFD and the pump, out at mid rail, the
same seeds; transistors, 2026-12-22): the static phase's sigma over seeds 1..10 2.240 ps on a1f51ce's cell
(10 devices with offsets; worst 5.59 ps, the nominal -2.38 ps),
2.957 ps on 7e7a3d2's (10 devices with offsets; worst 6.39 ps off the nominal's -2.10), 1.112 ps on
765310a's (86 units; worst 4.11 ps); 459, 470 and 528 CPU-s. So the arrays cut the buffer's share to 38 % of
the single slvt instances' and to half of a1f51ce's buffer's; the rest of the mismatch bench's sigma is the pump's currents, the PFD and the bias.

The model bench at tt (`signoff sim signoff/avrin.toml model --corner tt`, model with block runs on the
transistors) on the same circuits: bandwidth_typical 8.0205 MHz, bandwidth_least 5.6697, bandwidth_most
8.8416, jitter_peaking 0.6231 dB, random_jitter 2.752 ps (an estimate), supply_ripple_jitter 0.5374 ps, all
as before to the printed digits (the pump's DC currents, which the model takes, did not move); cold_start
3.091 us against 3.095 (the model's reset charge above). CPU 889 s (744 before). ss_hot and ff_cold not run
on the model bench; the loop bench's model_agreement at all three is in the table above.

## Operating points (transistors)
benches/unit/cp_lock_op.sp on a1f51ce's cell (before) and 7e7a3d2 (after), 2026-12-22: bias_cgm and the
pump, out held at the N = 16 lock point (0.3209 / 0.2926 / 0.4041 V, the oscillator bench's in the `.ci/run`
of d4e15a0; the deck held 0.3213 / 0.2272 / 0.4239 V before), both switches off (XO) or both on (XB);
vdssat is BSIM-CMG's. Only XO's figures that involve dmy moved; both-on (XB) figures are the same.

| figure | tt before / after | ss_hot before / after | ff_cold before / after |
|---|---|---|---|
| vbp (= pb) (V) | 0.3488 | 0.3047 | 0.3854 |
| source N1 (XO): abs(Vds) / vdssat (V) | 0.343 / 0.168; 0.342 | 0.315 / 0.255; 0.312 | 0.317 / 0.117; 0.316 |
| sink N2 (XO): Vds / vdssat (V) | 0.289 / 0.182; 0.290 | 0.241 / 0.252; 0.245 | 0.374 / 0.135; 0.375 |
| source / sink current, XO (uA) | 51.17 / 51.15; 51.16 / 51.17 | 60.18 / 59.98; 60.09 / 60.11 | 46.18 / 46.15; 46.16 / 46.16 |
| source / sink current, XB (uA) | 51.17 / 51.16 | 60.14 / 60.03 | 46.16 / 46.16 |
| switch drops, XO, source side / sink side (V) | 0.036 / 0.031 | 0.059 / 0.050; 0.057 / 0.051 | 0.015 / 0.029 |
| dmy - out, XO (mV) | -0.48 / +1.13 | -1.78 / +2.77 | -1.59 / -0.08 |
| amplifier tail NA1 (vbt, 32 fins): current (uA), Vds / vdssat (V) | 18.8, 0.124 / 0.091 | 21.2, 0.110 / 0.119 | 18.1, 0.198 / 0.072 |
| buffer tail N7 (vbt, 64 fins): current (uA), Vds / vdssat (V) | 37.6, 0.122; 37.7, 0.124 / 0.091 | 42.0, 0.106; 42.5, 0.110 / 0.119 | 36.3, 0.196; 36.3, 0.198 / 0.072 |
| amplifier tail NA6 (vbp, 5 fins): current (uA), abs(Vds) / vdssat (V) | 10.5, 0.131 / 0.159 | 11.4, 0.142 / 0.241 | 8.6, 0.077 / 0.111 |
| buffer tail N12 (vbp, 10 fins): current (uA), abs(Vds) / vdssat (V) | 20.9, 0.130 / 0.159 | 22.7; 22.8, 0.142 / 0.241 | 17.3, 0.077 / 0.111 |

Stepping out (XO, after): the source's margin |Vds| - vdssat at ss_hot +122 / +84 / +52 / +15 / -26 / -68 /
-111 mV at 0.15 / 0.25 / 0.30 / 0.35 / 0.40 / 0.45 / 0.50 V (before, with dmy sagged under out: +119 / +84 /
+56 / +25 / -3 / -26 / -50 mV, which the deck read at dmy, not at out); at tt +18 mV at 0.50 V and -28 mV at
0.55 V; at ff_cold saturated over the range. The sink is in triode at ss_hot below about 0.30 V (at the lock
point 0.2926 V, 7 mV under), at tt below about 0.21 V; the matching loop holds the balance there. The nmos
tails on vbt are in triode at ss_hot at the lock point (9 mV under; 62 mV under at 0.2272 V before), the pmos
tails at every corner (the pmos pair's common source 0.08 to 0.14 V under vdd).

## Not met / open (the present cell)
- Icp within 4 % of its N = 16 value at every lock point: met but at ss_hot N = 12 and 14 on the band plan
  of 00db2ad (0.4323 V: -8.5 %; 0.4191 V: -7.2 %; before that plan, N = 14 at 0.4156 V: -7.0 %); the
  currents hold 4 % up to 0.378 V at ss_hot, 0.451 V at tt, 0.536 V at
  ff_cold, and fall -23 / -13 / -7 % by vdd - 0.15 V (Why Icp still falls).
- dmy - out within 5 mV: met at tt and ff_cold over 0.15 V .. vdd - 0.15 V, at ss_hot from 0.17 V up (+5.52 mV
  at 0.15 V).
- The mismatch bench's static phase on 765310a is 10.20 ps (8.65 ps in the `.ci/run` of d4e15a0, 9.36 ps on
  7e7a3d2), met with 29.8 ps to its limit; the samples differ (The loop, mismatch and model benches). The
  buffer's own share, measured apart (cp_mc.tcl -only, 10 seeds), is 1.11 ps of sigma (2.24 ps on a1f51ce's
  cell, 2.96 ps on 7e7a3d2's).
- Under mismatch the down current's sigma was 9.9 % at tt on ef6be5b (cp_icp_mc, 80 seeds; not rerun: no
  device of either current's path changed), of which the pump's own share 5.3 % and bias_cgm's core's 8.9 %
  (linear): docs/failures/mismatch-pump-reference.md.
- The pmos tails and, at ss_hot, the nmos tails stay in triode (Operating points); the sink is in triode at
  the ss_hot lock point.
- The planted fault pump_mirror_doubled (tests/faults, a deliberate test bug) takes N1 from m=37 to 74 and
  NR1 from 74 to 148, so that both currents double; it applies to 7e7a3d2's cell unchanged (its lines did
  not move). Its run under `signoff run` is the CI run's faults group; no unit run of it was made here.

## The cell of ef6be5b to a1f51ce
The cell above with the buffer's mirrors N10/N11 (pmos_lvt) and N15/N16 (nmos_lvt) at 4 fins of l=40n, and
its pairs N8/N9, N13/N14 as single instances of 32 and 8 fins. Its
figures of ef6be5b's tree follow (its bias_cgm had vbp on pb too, before the K = 64 core: a1f51ce's runs
above agree with them within 0.1 uA in cp_dc's mid-rail Icp and 0.01 ps in cp_pulse on 100 pF; its
cp_lock_op figures are at the lock points of that tree, 0.3213 / 0.2272 / 0.4239 V).

### Figures of the cell (transistors)
All on the tree of ef6be5b with its bias_cgm (vbp tied to pb), 2026-12-21, `make unit DECK=... CORNER=C`
unless named; schematic with wire loads, vbn and vbp from bias_cgm at the same corner.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| cp_lock_op.sp: source current at the lock point (uA), both off / both on | 51.18 / 51.18 | 61.14 / 61.20 | 45.90 / 45.88 |
| cp_dc.sp: Icp at mid rail, mean of up and dn (uA) | 50.86 | 59.23 | 46.37 |
| cp_dc.sp: up current at 0.15 V / at vdd - 0.15 V (uA) | 51.89 / 44.58 | 61.74 / 46.18 | 46.98 / 42.68 |
| cp_dc.sp: dn current at 0.15 V / at vdd - 0.15 V (uA) | 51.87 / 44.44 | 60.73 / 45.60 | 47.03 / 42.63 |
| cp_dc.sp: mismatch (up - dn)/mean at 0.15 V / mid / vdd - 0.15 V (%) | 0.05 / 0.02 / 0.32 | 1.65 / 0.17 / 1.27 | -0.12 / 0.00 / 0.11 |
| cp_dc.sp: worst mismatch over 0.15 .. vdd - 0.15 V (%) | 0.32 | 1.65 | 0.12 |
| cp_dc.sp: output leakage, both off, mid rail (nA) | 0.003 | -0.016 | 0.010 |
| cp_pulse.sp: Icp at mid rail (uA) | 50.87 | 59.28 | 46.37 |
| cp_pulse.sp: static phase error at 0.15 V / mid / vdd - 0.15 V (ps) | 0.92 / -0.29 / -6.51 | 2.31 / -0.72 / -7.63 | 0.37 / -0.16 / -5.27 |
| cp_pulse.sp: Icp at 0.15 V / vdd - 0.15 V (uA) | 51.89 / 44.58 | 61.74 / 46.18 | 46.98 / 42.68 |

benches/unit/cp_mc.tcl (`tclsh benches/unit/cp_mc.tcl -corner tt -seeds 0-20 -jobs 2`: bias_cgm, the PFD and
the pump from one ref and fb edge, every unit its own offset, 627 units, out at mid rail, tt, on ef6be5b):
static phase sigma 3.57 ps, mean -3.11 ps, worst 10.13 ps (seed 16), seed 0 -2.38 ps; Icp 39.6 to 60.5 uA
over the seeds; 2807 CPU-s (beside other runs). The cell before on e8f9b6a: sigma 8.59 ps, worst 29.3 ps
(seed 18); the mismatch bench's static_phase_error_mismatch on the cell before, 23.81 ps, was seed 10's up
and down currents 35 % apart, the pump's own mirrors.

cp_pulse.sp's static phase at vdd - 0.15 V is about twice the cell before's (-2.72 / -3.22 / -2.09 ps on
e576a33); not split (the switches' doubled gate charge and the longer sink are the changes there; neither
was run apart); at the lock points (0.32 / 0.23 / 0.42 V) it lies between the
0.15 V and mid-rail figures. Its runs took 183 / 167 / 186 CPU-s.

The loop bench at tt in a clone at ef6be5b (`signoff sim signoff/avrin.toml loop --corner tt`, transistors,
2026-12-21): Icp 51.175 uA at the lock point (band 11, 0.32107 V), static phase 0.982 ps, lock 0.516 ps,
spur -82.24 dBc, power 2.021 mW; every loop row met (docs/failures/mismatch-pump-reference.md). ss_hot and
ff_cold not run.

### Operating points (transistors)
benches/unit/cp_lock_op.sp on the tree of ef6be5b (the same day): bias_cgm and the pump, out held at the
vctrl where N = 16 locks at the corner (0.3213 / 0.2272 / 0.4239 V), both switches off; vdssat is
BSIM-CMG's.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| vbp (= pb) (V) | 0.349 | 0.305 | 0.385 |
| source N1: abs(Vds) / vdssat (V) | 0.343 / 0.168 | 0.350 / 0.255 | 0.300 / 0.117 |
| sink N2: Vds / vdssat (V) | 0.289 / 0.182 | 0.191 / 0.258 | 0.388 / 0.134 |
| switch drops, source side / sink side (V) | 0.036 / 0.031 | 0.082 / 0.042 | 0.014 / 0.034 |
| amplifier tail NA1 (vbt, 32 fins): current (uA), Vds / vdssat (V) | 18.8, 0.124 / 0.091 | 16.6, 0.057 / 0.119 | 18.3, 0.217 / 0.072 |
| buffer tail N7 (vbt, 64 fins): current (uA), Vds / vdssat (V) | 37.6, 0.122 / 0.091 | 33.1, 0.057 / 0.119 | 36.5, 0.215 / 0.072 |
| amplifier tail NA6 (vbp, 5 fins): current (uA), abs(Vds) / vdssat (V) | 10.5, 0.130 / 0.159 | 12.9, 0.192 / 0.241 | 7.8, 0.062 / 0.111 |
| buffer tail N12 (vbp, 10 fins): current (uA), abs(Vds) / vdssat (V) | 20.9, 0.130 / 0.159 | 25.5, 0.188 / 0.241 | 15.6, 0.062 / 0.111 |

- (ef6be5b's cell and lock point, 0.2272 V at ss_hot; on 4a2a107 at 0.2974 V the source keeps 54 mV, cp_lock_op.sp,
  docs/operating-points.md) The source keeps 95 mV of saturation at the ss_hot lock point (30 mV before) and stays saturated up to
  about 0.40 V of vctrl there (0.30 V before): margins +119 / +84 / +56 / +25 / -3 mV at 0.15 / 0.25 / 0.30
  / 0.35 / 0.40 V. At tt it is saturated over the whole range (+27 mV at vdd - 0.15 V), at ff_cold too.
- The sink is in triode at the ss_hot lock point (67 mV under; 31 mV before: the longer units), saturated
  from about 0.31 V up there; at tt from about 0.20 V; at ff_cold over the whole range. The matching loop
  holds the balance in triode (cp_pulse.sp above).
- The nmos tails on vbt are saturated at tt (+33 mV) and ff_cold (+145 mV); at the ss_hot lock point
  (0.227 V of input) they are in triode (62 mV under): an nmos pair's common source there is 0.06 V, and
  the pmos pair carries the amplifier. The pmos tails are in triode at every corner by 29 to 49 mV (the
  pmos pair's common source sits 0.13 to 0.19 V under vdd); on 4a2a107 at the present lock points by 30 /
  103 / 35 mV at tt / ss_hot / ff_cold (cp_lock_op.sp, docs/operating-points.md).

### Not met / open (that cell)
- Under mismatch the down current's sigma is 9.9 % at tt (cp_icp_mc, 80 seeds), of which the pump's own
  share is 5.3 % and bias_cgm's core's 8.9 % (linear): docs/failures/mismatch-pump-reference.md.
- Icp follows the bias core's law: 51.18 / 61.14 / 45.90 uA at tt / ss_hot / ff_cold (51.6 / 56.5 / 49.3
  before). The model and loop benches were not rerun at ss_hot and ff_cold on this cell.
- The pmos tails and, at ss_hot, the nmos tails stay in triode (Operating points); the sink is in triode at
  the ss_hot lock point.
- The up current at vdd - 0.15 V is 88 / 78 / 92 % of its mid-rail value at tt / ss_hot / ff_cold (84 /
  73 / 90 % before): the loop gain still falls toward vdd, less than before.
- The planted fault pump_mirror_doubled (tests/faults, a deliberate test bug) takes N1 from m=37 to 74 and
  NR1 from 74 to 148, so that both currents double (the fault pump_diode_halved stood for it on the cell
  before, whose diode N18 is gone). Its run under `signoff run` is the CI run's faults group; no unit run
  of it was made.

## The cell before ef6be5b

The sections below are the cell of e576a33 to ae78a09 (source N1 10 units of 3 fins from the reference
N17, 4 units of 1 fin on vbn, into the diode N18, 4 units; sink N2 12 units of 2 fins; the replica at full
scale; switches 16 and 10 fins; the amplifier tails on vbn and on bias_cgm's former vbp). Their figures are
of those trees and name them.

### Topology and sizes
- Mirrors as arrays of unit devices, sized for matching. The specification's mismatch is a
  threshold offset of 15 mV sigma on each transistor instance, whatever its size: n units in
  parallel average theirs to 15/sqrt(n) mV, as a common-centroid array does; one wide device does
  not. A unit's offset moves its current by gm/Id x dVth, so the units are longer (l=80n) and fewer
  fins than the single devices before, at a higher current density: a lower gm/Id.
- Each array is drawn as one instance of multiplicity m = n (N1 with m=10, the layout's 10 units):
  the nominal runs evaluate it once, as one device (BSIM-CMG's instance multiplicity m in ngspice 45:
  an nmos_lvt and a pmos_lvt of l=80n with m=4 carry the current and the gate charge of four separate
  units to every printed digit, one-device decks at tt), and only the mismatch netlist writer
  (benches/lib/mismatch.tcl) writes it out as its n units N1_1 .. N1_10 on the same nodes, each with
  its own offset. An array costs the nominal benches one instance, not n (docs/failures/
  cp_mismatch.md, last section). The symbols (cells/devices/nfet.sym, pfet.sym) write m only when it
  is not 1.
- Source N1 (m=10: 10 units of pmos_lvt l=80n, 3 fins; gm/Id 12-13 /V at tt) from the cell's own
  mirror: N17 (on vbn; m=4 units of 1 fin with bias_cgm's N6 at 5 units since 1797781; the figures that follow are of m=5 with N6 at 6 units, e91ab65: vbn set for the ring's tails at
  about 4.5 uA a fin: 22.3 / 25.4 / 21.1 uA at tt / ss_hot / ff_cold at 0.25 V of drain, against 20.6 / 21.6 /
  20.0 with 2 fins before, an operating point of bias_cgm with the ring's tails on vbn, 2026-12-20, a deck
  not kept; benches/unit/cp_dc.sp on that tree: icp_mid 55.80 / 59.11 / 54.32 uA against 52.53 / 52.74 /
  51.94, mismatch_worst 0.34 / 2.67 / 0.22 % against 0.25 / 1.61 / 0.23) into the pmos diode N18 (m=4: 4
  units of the same). The amplifiers' tails on vbn: NA1 5 fins (was 2) and N7 9 fins (was 4); their
  currents follow vctrl and they run in triode over much of the range (Operating points, below).
  Icp by the ratio is 4 N17 units x 10/4: on the present cells N17's units carry 5.24 / 5.85 / 5.02 uA
  at tt / ss_hot / ff_cold at the lock point (cp_lock_op.sp), so 52.4 / 58.5 / 50.2 uA, against the
  source's 51.6 / 56.5 / 49.3 uA there (the diode N18 sits at |Vds| = |Vgs|, more than the source's
  |Vds|); benches/unit/cp_dc.sp gives 51.2 / 54.4 / 49.8 uA at mid rail (the table below). The loop
  filter (R1 5.1k, C1 79p, C2 0.8p) is set for this current on the model bench's block runs
  (cells/loop_filter.md); the single-device pump before the arrays (N1 76 fins, N18 32 fins, l=40n) gave
  52.5 uA at tt.
- Sink N2 (m=12: 12 units of nmos_lvt l=80n, 2 fins; gm/Id about 15 /V), its gate gc set by the
  matching loop below, not by a mirror.
- Steering switches (l=20n): N3 (pmos, 16 fins, gate upb) source to out; N4 (pmos, 16 fins, gate up)
  source to dmy; N5 (nmos, 10 fins, gate dn) out to sink; N6 (nmos, 10 fins, gate dnb) dmy to sink.
  Source and sink never turn off, so their drains move only by the switch's drop when they change path.
- Matching loop (replica bias): NR1 (m=10 units on gp), NR3 (pmos 16 fins, gate at vss: on),
  NR5 (nmos 10 fins, gate at vdd: on) and NR2 (m=12 units, gate gc) copy the path source -
  switch - out - switch - sink at full scale, with its middle node rep: each mirror's two sides have
  as many units, the least offset for the units spent (a half-scale replica gave 16 % of balance
  spread against 13 %, below). The amplifier NA1..NA18 compares rep with out and drives gc
  (the gate of NR2 and N2) until rep = out. The replica's sink then carries the replica source's
  current at out's own voltage, and N2, with NR2's units and the same gate, drain and source
  voltages, carries N1's. Whatever the channel-length modulation or the loss of saturation of either
  device near a rail, the sink follows the source; Icp itself is the source's.
- The amplifier: an nmos_slvt pair (NA2/NA3, 4 fins, tail NA1 5 fins on vbn) and a pmos_slvt
  pair (NA7/NA8, tail NA6 2 fins on vbp) in parallel (their tails' currents and regions: Operating
  points, below), so that one of them works at any input
  level from 0.15 V to vdd - 0.15 V. Each pair's drain currents go through diodes (6 fins) and
  mirrors (6 fins) to the output gc, so that gc can swing from about 0.1 V to vdd - 0.1 V at any input
  level. A first version with the output at the pairs' own drains (simple five-transistor stages)
  left the loop without gain at the ends: gc could not rise above the pmos pair's source near 0.15 V
  nor fall below the nmos pair's source near vdd - 0.15 V (10-15 % left at ss_hot). The mirrors
  were 2 fins first; 6 fins lower their saturation voltage, which was still limiting at ss_hot.
  C2 = 500 fF on gc is the loop's dominant pole; from zero node voltages the loop settles in about
  10 ns (a transient from uic at tt), from its operating point it is settled at once.
- Unity-gain buffer holding dmy at out: two single-stage transconductors in parallel on dmy, an
  nmos_slvt pair N8/N9 (8 fins, tail N7 9 fins on vbn, pmos mirror N10/N11) and a pmos_slvt
  pair N13/N14 (tail N12 4 fins on vbp, nmos mirror N15/N16). C1 = 200 fF on dmy holds it through
  the pulses.
- Supply current at mid rail, both switches off, with the first cut's 16-fin diode (a DC operating
  point of the pump with its bias; the deck used is not kept): 279 uA at tt, 276 uA at ss_hot, 289 uA
  at ff_cold, of which about 100 uA was the pump's, 50 uA the replica's and 20 uA the reference's; the
  rest is the two amplifiers. With the 32-fin diode the pump's and the replica's parts halve (about
  205 uA at tt, calculated from those parts, not simulated); the loop bench's power_mw is measured.

### Figures of the cells of 8a2a11c (transistors)
benches/unit/cp_dc.sp, `make unit DECK=benches/unit/cp_dc.sp CORNER=C`, on the tree of commit 8a2a11c
(its cells those of the `.ci/run` of 96bf676), 2026-12-21; schematic with wire loads, vbn and vbp from
bias_cgm at the same corner. cp_pulse.sp was not rerun on these cells (its figures below are of e576a33).

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Icp at mid rail, mean of up and dn (uA) | 51.23 | 54.45 | 49.82 |
| up current at 0.15 V / at vdd - 0.15 V (uA) | 52.31 / 43.13 | 57.17 / 39.79 | 50.44 / 44.90 |
| dn current at 0.15 V / at vdd - 0.15 V (uA) | 52.33 / 43.06 | 56.12 / 39.75 | 50.56 / 44.86 |
| mismatch (up - dn)/mean at 0.15 V / mid / vdd - 0.15 V (%) | -0.04 / 0.01 / 0.17 | 1.86 / 0.13 / 0.11 | -0.23 / -0.01 / 0.09 |
| worst mismatch over 0.15 .. vdd - 0.15 V (%) | 0.17 | 1.86 | 0.23 |
| output leakage, both off, mid rail (nA) | -0.0001 | -0.035 | 0.005 |

### Operating points (transistors)
benches/unit/cp_lock_op.sp (`make unit DECK=benches/unit/cp_lock_op.sp CORNER=C`, the same tree and day):
bias_cgm and the pump, out held at the vctrl where N = 16 locks at the corner (0.3213 / 0.2272 / 0.4239 V
at tt / ss_hot / ff_cold: benches/unit/vco_lock_op.sp, the logic's band rule at vmid, bands 11 / 13 / 7,
then 4 GHz in that band), both switches off (both on: the same within 8 mV); vdssat is BSIM-CMG's.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| source N1: abs(Vds) / vdssat (V) | 0.312 / 0.181 | 0.300 / 0.270 | 0.285 / 0.128 |
| sink N2: Vds / vdssat (V) | 0.272 / 0.152 | 0.176 / 0.207 | 0.368 / 0.117 |
| source current, 10 units (uA) | 51.6 | 56.5 | 49.3 |
| reference N17: a unit's current (uA), Vds / vdssat (V) | 5.24, 0.332 / 0.150 | 5.85, 0.287 / 0.198 | 5.02, 0.370 / 0.117 |
| amplifier tail NA1 (vbn, 5 fins): current (uA), Vds / vdssat (V) | 16.6, 0.071 / 0.150 | 7.5, 0.030 / 0.198 | 22.8, 0.160 / 0.117 |
| buffer tail N7 (vbn, 9 fins): current (uA), Vds / vdssat (V) | 30.6, 0.074 / 0.150 | 14.8, 0.033 / 0.198 | 41.1, 0.163 / 0.117 |
| amplifier tail NA6 (vbp, 2 fins): current (uA), abs(Vds) / vdssat (V) | 13.5, 0.115 / 0.294 | 15.9, 0.173 / 0.438 | 9.0, 0.056 / 0.204 |
| buffer tail N12 (vbp, 4 fins): current (uA), abs(Vds) / vdssat (V) | 27.0, 0.114 / 0.294 | 30.9, 0.167 / 0.438 | 18.1, 0.056 / 0.204 |

- At the ss_hot lock point the source is saturated by 30 mV and the sink is in triode (31 mV under);
  stepping out (the same deck): the source's margin is +49 / +22 / 0 / -56 / -106 mV at 0.15 / 0.25 /
  0.30 / 0.40 / 0.50 V at ss_hot, so above 0.30 V of vctrl it leaves saturation and Icp falls (to 39.8
  uA at vdd - 0.15 V); the sink is saturated from about 0.27 V up. At tt the source keeps saturation up
  to about 0.52 V and the sink from about 0.18 V; at ff_cold both over the whole range.
- The nmos tails (NA1, N7) are in triode at tt and ss_hot, their pairs' common source tens of mV above
  vss at these input levels; the pmos tails (NA6, N12) at every corner, with vbp low (0.174 / 0.049 /
  0.264 V) and large vdssat. Their currents follow vctrl: NA1 carries 1.0 uA at
  0.15 V and 24.9 uA at 0.50 V at tt, 2.3 and 27.2 uA at ss_hot. The "about 22 and 40 uA" of NA1 and N7
  in earlier text was a scaling of fins at a density, not a run.
- docs/operating-points.md has these with the other cells' limits.

### Figures (transistors, schematic with wire loads; vbn, vbp from bias_cgm at the same corner)
benches/unit/cp_dc.sp (up or dn held, out swept) and cp_pulse.sp (40 ps up and dn pulses together,
250 MHz, ideal sources through 200 Ohm, out on 100 pF), `make unit DECK=... CORNER=C`, one run at each
corner, 2026-12-20, on the tree of commit e576a33 (this file's design: the arrays as instances of
multiplicity m, with bias_cgm's K = 8 core of its own notes); in brackets the single-device pump before
the arrays (commit 29a3980's sizes, with the K = 4 bias core, runs of the same day):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Icp at mid rail, mean of up and dn (uA) | 52.5 (52.5) | 52.7 (57.2) | 51.9 (50.6) |
| up current at 0.15 V / at vdd - 0.15 V (uA) | 53.6 / 44.1 (53.5 / 47.6) | 55.3 / 38.8 (58.8 / 48.1) | 52.6 / 46.7 (51.6 / 46.5) |
| dn current at 0.15 V / at vdd - 0.15 V (uA) | 53.7 / 43.9 (53.8 / 47.7) | 54.4 / 38.7 (59.8 / 48.7) | 52.7 / 46.6 (51.7 / 46.5) |
| mismatch (up - dn)/mean at 0.15 V / mid / vdd - 0.15 V (%) | -0.02 / 0.01 / 0.25 | 1.61 / 0.10 / 0.33 | -0.23 / -0.01 / 0.12 |
| worst mismatch over 0.15 .. vdd - 0.15 V (%) | 0.25 (0.61) | 1.61 (1.74) | 0.23 (0.36) |
| output leakage, both off, mid rail (nA) | 0.00 | -0.03 | 0.005 |
| cp_pulse: static phase error at 0.15 V / mid / vdd - 0.15 V (ps) | 0.89 / -0.10 / -2.72 (0.84 / -0.19 / -4.67) | 2.08 / -0.09 / -3.22 (0.60 / -0.26 / -5.09) | 0.33 / -0.05 / -2.09 (0.39 / -0.10 / -3.87) |

The same arrays as separate unit instances with the K = 4 bias core (commits 6e630a8 and 8ca49f1, the
same benches) gave Icp 52.1 / 52.6 / 51.4 uA: the K = 8 core's unit current is 0.7 / 0.3 / 1.0 %
higher (bias_cgm.md), and Icp follows it.

The up current at vdd - 0.15 V is 84 % of its mid-rail value at tt, 74 % at ss_hot, 90 % at ff_cold
(91 %, 84 % and 92 % before): the units' lower gm/Id costs the source headroom there. These are
e576a33's runs; on the present cells 84 / 73 / 90 % (the table of the present cells, below). Where N = 16
locks on the present cells (benches/unit/vco_lock_op.sp) vctrl is 0.321 / 0.227 / 0.424 V at tt /
ss_hot / ff_cold (Operating points, below).

Operating point at tt, out at mid rail (up held), with the K = 4 bias core (commit 6e630a8, not
rerun): gm/Id of a source unit 12.4 /V, of the diode's 12.5 /V (|Vgs| 0.37 V; the source's |Vds|
0.29 V), of a sink unit 15.2 /V, of the reference N17 7.6 /V; before: 21.5 /V for N1 and NR1, 25.8 /V
for N2 and NR2.

#### The two forms: one instance of multiplicity m against its m units
benches/unit/cp_mform.tcl (`tclsh benches/unit/cp_mform.tcl -corner tt`, tree of commit e576a33): one
bias_cgm and two pumps (up held; dn held), out at 0.15 V, mid rail and vdd - 0.15 V, DC, once on the
product's netlists (m-form) and once on the mismatch writer's unit form at nil offsets (seed 1, sigma
1e-12 V: 269 units). Every figure within 2e-4 % (the limit of the check is 0.1 %): up 53.6491 /
52.5290 / 44.0534 uA and dn 53.6618 / 52.5221 / 43.9419 uA at the three levels, the bias's unit
currents 9.45643 uA (nmos on vbn, drain 0.18 V) and 10.2744 uA (pmos on vbp), vbn 0.448237 V, vbp
0.174391 V, vmid 0.346348 V, in both forms; the largest difference is iup at 0.15 V, 53.6491 against
53.6492 uA (1.9e-4 %).

#### Matching (threshold offsets of 15 mV sigma on each transistor instance)
- Balance spread, linear, with the K = 4 bias core (commit 8ca49f1, not rerun): each transistor's
  delvtrand set to 15 mV alone, (Iup - Idn)/Icp at mid rail, tt (a DC operating point per device; the
  deck is not kept): square root of the sum of squares
  13.1 % of Icp (N2 units 7.0 %, NR2 6.9 %, N1 6.1 %, NR1 6.1 %, each amplifier device 0.6 % or less);
  16.0 % with a half-scale replica (NR1 5, NR2 6 units); 74 % with the single devices before (N2 43 %,
  NR1 35 %, N1 35 %, NR2 33 %). Both are on together for the PFD's reset pulse, 45 ps at tt, so a
  sigma of balance is about 6 ps of static phase now, 33 ps before.
- benches/unit/cp_mc.tcl (PFD and pump from one ref and fb edge, every unit its own offset from
  benches/lib/mismatch.tcl, seeds 1..20 and the nominal seed 0, tt, out at mid rail), `tclsh
  benches/unit/cp_mc.tcl -corner tt -seeds 0-20 -bias ideal` (vbn and vbp held at the nominal bias's
  levels: offsets on the PFD's and the pump's 193 transistor units), on a clean clone of commit e8f9b6a
  with the change of e576a33, 2026-12-20: static phase sigma 7.84 ps, mean -6.29 ps, worst 20.3 ps
  (seed 11), no other seed beyond 18 ps, 9 of 20 beyond 10 ps; seed 0 -2.79 ps; Icp 37.7 to 63.9 uA;
  672 CPU-s. The same arrays as unit lines of their own (commit 8ca49f1, the same bench): sigma
  6.63 ps, mean -3.16 ps, worst 16.0 ps (seed 8); seed 0 -2.79 ps, the same. The circuit and the
  seeds are the same; the writer now meets the units in the schematic's order of the m-form, so a
  seed's draws land on other units, and the two runs are two samples of 20 (a sample sigma of 20 is
  within about 16 % at one standard error; the mean's standard error is about 1.7 ps). The half-scale
  replica (6e630a8): sigma 8.97 ps, worst 23.2 ps. The single-device pump: sigma 46.1 ps, worst
  117.1 ps, 5 of 20 seeds beyond 40 ps, seed 0 -3.47 ps.
- With bias_cgm in the deck and its offsets too (`-bias cell`), with the bias's K = 4 core as single
  instances (commit 8ca49f1, 236 transistors): sigma 12.8 ps, worst 46.3 ps at seed 11, where the
  bias's spread leaves Icp at 4.5 uA (4.5 to 93.2 uA over the seeds) and the pump's fixed charge a
  cycle (-0.145 fC at seed 0) is large against it; every other seed within 20 ps; 931 CPU-s
  (half-scale replica: sigma 20.3 ps, worst 67.9 ps at the same seed). The bias's spread of Icp is
  bias_cgm's (its constant-gm core).
  With this bias_cgm (K = 8, its arrays as instances of multiplicity m; 294 transistor units, the
  same clone and day as the -bias ideal run above, `tclsh benches/unit/cp_mc.tcl -corner tt -seeds
  0-20`): sigma 8.59 ps, mean -3.04 ps, worst 29.3 ps at seed 18 (Icp 34.0 uA), then 12.2 ps at seed 3
  (Icp 14.2 uA, the least), 11.9 and 11.5 ps; Icp 14.2 to 76.3 uA over the seeds; seed 0 -2.79 ps;
  1104 CPU-s. The bias's spread of Icp is a third smaller than with its K = 4 core (bias_cgm.md: its
  unit current's sigma 19 % against 55 % at tt).
- Supply: the full-scale replica draws 26 uA more than the half-scale one (the replica's current is
  the source's).

### Not met / open
- Icp itself still falls toward vdd - 0.15 V: to 84 % (tt), 73 % (ss_hot), 90 % (ff_cold) of its
  mid-rail value on the present cells (cp_dc.sp, 8a2a11c), where the source leaves saturation (above
  0.30 V at ss_hot: Operating points); the matching loop makes the sink follow, so the loop gain (not
  the balance) changes with vctrl. Icp at 0.15 V is 101-105 % of mid rail.
- (e576a33's runs:) Icp at ss_hot was 52.7 uA against 57.2 before; on the present cells 54.4 uA. The model bench with this pump and bias_cgm's
  K = 8 core (`signoff sim signoff/avrin.toml model --corner C`, on a clean clone of commit e8f9b6a with
  this change, 2026-12-20; model, block runs on the transistors; in brackets the CI run of be10c37):
  tt: bandwidth at N = 16 7.59 MHz (7.616; the row's 7.2 to 8.8 met), least 5.62 MHz (5.926),
  peaking 0.894 dB (0.879), cold start 3.239 us (3.307), random jitter 3.19 ps (an estimate; 3.45);
  ss_hot: least bandwidth 4.84 MHz (5.934; limit 4), peaking 1.277 dB (1.443; limit 1.5), cold start
  3.563 us (3.511; limit 4). The block runs' Icp at mid control: 52.72 uA at ss_hot. Every row met in
  be10c37's run at these two corners is met; supply_ripple_jitter at ss_hot (a stretch row, 8 ps)
  stays missed, 10.41 ps (10.30). ff_cold was not run (the estimate of commit 8ca49f1 on be10c37's
  folders: least bandwidth 4.74 MHz, peaking 1.27 dB).
- The buffer holding dmy can source or sink about 40-80 uA, less than Icp: with only up (or only dn)
  held for long, dmy leaves out (in the DC bench it goes to within 0.05 V of a rail). In lock both
  switches move together and dmy is barely disturbed; after long acquisition pulses the sink's or
  source's drain starts from dmy's level. Its effect on acquisition was not measured.
- With the bias off (en low: vbn at vss, vbp at vdd) the amplifier is off and gc is held by leakage
  only; the pump's off state was not run in a DC operating point at ff_cold.
- cp_dc and cp_pulse drive the pump from ideal pulse sources through 200 Ohm; cp_mc drives it from
  the PFD, at tt only. WIRE=2 was not run.
- The planted fault pump_diode_halved (tests/faults, a deliberate test bug) takes N18 from m=4 to m=2:
  Icp 96.4 uA at tt in cp_dc, and the model bench at tt on a copy with the patch applied (2026-12-20,
  model, block runs on the transistors) gives bandwidth_typical 12.2 MHz (7.2 to 8.8: caught) and
  peaking 1.95 dB. The fault's run under `signoff run` was not made.
