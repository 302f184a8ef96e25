# The whole PLL's operating point failed in the loop bench

Seen: the loop bench's first deck (the whole pll, its reference held low, tt) stopped at the
operating point: "singular matrix: check node n.xpll.xdiv.x2.n60#t" (then #di), dynamic and true
gmin stepping and source stepping failed, no transient. The deck then set the counter's state by
.ic (the unit benches' form, docs/failures/divider-op.md) and had no node shunt. With a shunt of
10 GOhm and the .ic kept it failed the same way; with 10 GOhm and no .ic it failed with "Timestep
too small; initial timepoint: trouble with node ref_a".

Cause: N60 is a pass-gate pmos of the counter's master latch between c2b and f2_sa, and the .ic
pinned both of its ends to the same voltage with its gate off: the device's internal nodes (#t,
#di) then had no conductance but gmin while Newton started from the pinned state. Without the .ic
the divider's dynamic and latched nodes have no DC path but off transistors' leakage (the
oscillator bench met the same, docs/failures/vco-bench-op.md).

Fix (benches/lib/fixture.tcl, run_shunted): no .ic on the counter (the counter starts by itself
from any state, cells/div_counter.md), and a node shunt from every node to ground, tried in turn
at 1 GOhm, 100 MOhm and 10 GOhm. With 1 GOhm and 100 MOhm the tt deck's operating point converged
(by source stepping). At 1 GOhm a node carries 0.7 nA at most: 0.7 % of the smallest bias branch,
and 0.03 ps of static phase error against the pump's 100 uA if all of it reached the filter.
