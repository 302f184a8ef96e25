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
(by source stepping). At 1 GOhm a node carries 0.7 nA at most: 0.7 % of the smallest bias branch.
What this note once added, 0.03 ps of static phase from the shunt, holds for one node only: the
~450 nodes at vctrl's potential drew about 170 nA together, which the pump supplied in lock, about
12 ps of static phase at tt (docs/failures/node-shunt-current.md). The benches' runs now carry no
shunt; a shunt serves only the finding run of each operating point (benches/lib/fixture.tcl).

Seen later, at ss_hot: the loop bench's first short run of the whole PLL failed its operating point
with each of the three shunts ("Timestep too small; initial timepoint: trouble with node
xrefb1.n_m0_s", or ref_a: the first kit buffer of the reference chain). The same deck converged
(source stepping) with the two reference buffers taken out, or with the three kit cells on the
outputs taken out, or with .nodeset in place of .ic on the loop filter (but then vctrl sat at the
idle pump's 0.065 V, not at the preset); more gmin or source steps (gminsteps, srcsteps 50 to 100,
itl1 1000) did not help.

Cause: not found beyond this: the kit cells' extracted networks make the source-stepping path of the
whole deck fragile, and which shunt converges depends on the deck.

Fix (benches/loop.tcl, benches/lib/fixture.tcl): a first guess for the reference chain
(.nodeset of ref_a, ref_b and ref at 0 V, where the source starts), with which 1 GOhm and 10 GOhm
converged at ss_hot and 100 MOhm still failed; the shunts tried are now 1 GOhm, 10 GOhm, 100 MOhm,
3 GOhm and 300 MOhm, in that order.
