# The model bench's divider run: its operating point

Seen, first (tt): the model bench's divider run (benches/lib/model_blocks.tcl, deck_div: out_buffer and
divider at M = 8 on two antiphase sines at 4 GHz through 750 Ohm, vbn from bias_cgm, the counter's
state set by .ic as benches/unit/divider.sp sets it) stopped at its operating point with every node
shunt that the fixture tries (1e8 to 1e10 Ohm): "singular matrix: check node n.xdiv.x2.n55#t" (a
device node of the counter). Cause: both sines started at their common mode (phase 0 and 180
degrees), so the buffer's inputs were equal at the operating point, its CMOS output near mid rail,
between its two states, and with it the divide-by-2's clock, whose dynamic nodes then have no unique
DC solution (benches/unit/divider.sp starts the same way but biases vbn with an ideal diode, not
bias_cgm). Fix: the sines start at their peaks (phase 90 and 270 degrees), the buffer's output at a
rail; the operating point converged at tt at the first shunt.

Seen, then (ss_hot, signoff sim of the model bench, 2026-12-19): the same run failed with every shunt,
"Warning: singular matrix: check node n.xdiv.x2.n39#t" and others. Run by hand, the log shows the
operating point converging all the same: the warnings come during ngspice's dynamic gmin stepping,
which then completes; but a run's log is judged whole (benches/lib/ngspice.tcl counts a singular
matrix as a failure), so the run was refused. With the sines' phases swapped the same. Cause: the
.ic that holds the counter's state flip-flops while the operating point is solved; with the state
given as a .nodeset (a first guess) the operating point converged with no such warning at tt, ss_hot
and ff_cold (decks run by hand, their logs read; transistors).

Fix (deck_div): the counter's state is a .nodeset; the counter starts itself from any state
(cells/div_counter.md), so the run lasts long enough for two divided edges from any state (its first
terminal count within 15 of q2's periods: 2.5 ns and 25 q2 periods, 15 ns), and each divided edge's
delay is measured from its own clock edges. t_div at ss_hot: 78.1 ps; CPU 38 s (the run by hand).
