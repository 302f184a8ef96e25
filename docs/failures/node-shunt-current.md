# The benches' node shunt fed vctrl 170 nA, which the pump made up in lock

## Seen
Every transistor bench deck ran with a node shunt (ngspice's rshunt: a resistor from every node to
ground, for the whole run), at 1 GOhm unless that operating point failed (benches/lib/fixture.tcl,
run_shunted). At the loop's lock point the vco's vctrl then drew about 170 nA from the loop filter,
where the circuit itself draws about 2 nA. The unit bench benches/unit/vctrl_draw.sp (the vco on
bias_cgm, band 11, vctrl held at 0.374 V from vdd as the loop filter holds it; `make unit
DECK=benches/unit/vctrl_draw.sp CORNER=tt`, transistors) gave:

| tt, band 11, vctrl 0.374 V | no shunt | rshunt 1 GOhm |
|---|---|---|
| operating point (the ring balanced: the devices' leakage at its common mode) | 1.55 nA | 169.5 nA |
| running ring, mean over 40 periods from 10 ns | 2.19 nA | 170.4 nA |

The difference, 168.2 nA, is 450 nodes at vctrl's potential times 0.374 V / 1 GOhm: the varactors'
and the cap banks' source and drain straps and the devices' own nodes. With the shunt the ring ran
51 ppm slower. The same deck at ss_hot, at the same control (3.25 GHz there, not its lock point),
gave 1.59 and 2.22 nA without the shunt and 169.5 and 170.3 nA with it. The loop bench's own decks at the lock point, on commit b1a8d1b, gave the same
picture: 173 nA at tt and 185 nA at ss_hot with the shunt, 1.7 and 2.5 nA without. In lock the pump
supplies that current: 171 nA x 4 ns / 52 uA = +12.4 ps of static phase at tt, from the bench alone.
The behavioural model has no such current, and the transistors-minus-model gap in those runs was a
flat +9.2 ps (tt) and +12.8 ps (ff_cold) from cycle 20 on.

The retries also mixed shunts: the two runs of an oscillator bench supply pair could be made at
different shunts (docs/failures/vco-pair-shunt.md).

## Cause
The shunt was there for the operating point alone: the divider's dynamic (TSPC) and latched nodes
have no DC path but off devices' leakage while the clock stands still, and the whole PLL's operating
point fails without one (docs/failures/loop-op.md, docs/failures/vco-bench-op.md). But ngspice keeps
it in the whole transient. 0.7 nA a node is small on one node (loop-op.md's estimate, 0.03 ps, is that
of one node); about 450 nodes sit at vctrl's potential.

Tried on the whole PLL deck of the loop bench at tt (a 2 ns run, folder not kept): without a shunt,
`noopiter gminsteps=0` failed (source stepping failed), as did 1e10, 1e11 and 1e12 Ohm; ngspice's own
`op` took 221 s and gave nan. The shunted deck's node voltages as .nodeset, with no shunt, did not
converge either: Newton from that point failed in 1000 iterations (itl1=1000), then gmin stepping,
source stepping and the transient operating point. Explicit resistors on the nodes that have no DC
path alone were not tried.

## Fix
benches/lib/fixture.tcl, run_shunted: a transient deck's operating point is found with a shunt and
its run is made without one. The finding run is the deck cut to one time step, at 1 GOhm
(then 10 GOhm, 100 MOhm, 3 GOhm, 300 MOhm while it fails), straight to source stepping (`noopiter
gminsteps=0`, no transient operating point after it). Its initial transient solution (every node's
voltage, which ngspice lists in the log) starts the deck's own run, which has no rshunt. The nodes
of the divider, the PFD and the kit's cells are held there (.ic): these are the blocks whose dynamic
and latched nodes have no DC path. Every other node (the bias, the vco, the pump, the filter, the
buffers, the top-level nets) gets that voltage as a first guess (.nodeset) and is solved afresh by
Newton without the shunt, so the analog blocks start from their own operating point. The deck's own
.ic and .nodeset stay. If that operating point fails, every node is held, and a note says so. Then
a node that is slow to move keeps the shunt's offset, such as vbn behind its filter: on the vco and
bias at tt, vbn stayed 104 ppm low and the ring 55 to 73 ppm slow through 17 ns. A deck with no
transient runs without a shunt. A run at a shunt remains a fallback, and it prints "note: NAME:
operating point with a node shunt of R Ohm". run_group gives a group of runs (a supply pair) one
setting.

Measured (transistors, decks in a folder of this work, not kept; this machine ran under a load of 7
to 9, so CPU times scatter by about 10 %):
- The same circuit from two starts. The vco, bias_cgm and both out_buffers at tt (band 11, vctrl
  0.374 V, no divider, whose operating point converges without a shunt): ngspice's own operating
  point without a shunt, against the start from the finding run. Their 71 clk_out edges in 18 ns
  agree within 0.00015 ps, and vbn and the frequency agree to the 7 digits printed. With rshunt
  1 GOhm kept in the run, vbn was 106 ppm low and the frequency 33 to 48 ppm low.
- The 2 ns whole-PLL deck at tt with rshunt 1 GOhm kept in the run, its operating point found
  directly or held from the finding run's voltages: the 16 edges of clk_out agree within 0.0004 ps.
- The operating point alone, the loop bench's 12 ns pre-run deck: today's first try (1 GOhm, gmin
  stepping) against the finding runs: tt 28.5 against 4.1 CPU-s; ff_cold 24.0 against 10.2; ss_hot
  38.1 against 46.3 (1 GOhm failed there, 38.3 s, and 10 GOhm served, 8.0 s).
- The whole pre-run (pll_run.tcl's pre_run, 12 ns): tt 136.5 CPU-s before, 96.4 now; ss_hot 137.5
  and 109.0; ff_cold 143.7 and 126.8. Every corner served without a shunt in the run, its analog
  nodes solved. So did the loop bench's main run in pipe mode (first_step), tt, 4 ns of it.
- The oscillator fixture (band 11, vctrl 0.374 V, its 8 cycles from T_RING = 7 ns): tt 3.97650 GHz
  before, 3.97653 now; ss_hot 3.23717 both; ff_cold 4.94547 and 4.95199. At ff_cold neither start
  had settled at 7 ns. The same decks run to 30 ns gave 4.94546 and 4.95079 GHz at 15 and 25 ns
  with the shunt, 4.95124 and 4.95121 without: by 25 ns the shunt's share is -85 ppm. On the vco
  and bias alone it was -81 ppm, from 15 ns on.
- A supply deck of the oscillator bench (band 11, vdd -1 %, 6.7 ns): the last ring edge moved -0.26 ps
  (tt), -0.09 ps (ss_hot) and -0.03 ps (ff_cold, against 10 GOhm, where 1 GOhm failed); 18.6 / 25.5 /
  53.9 CPU-s before, 22.5 / 27.4 / 21.6 now.
