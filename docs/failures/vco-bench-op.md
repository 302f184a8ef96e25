# The oscillator bench's operating point failed with the divider in the deck

Seen: decks of benches/vco.tcl (vco, bias_cgm, out_buffer, div2_tspc and div_counter) stopped at the
operating point: dynamic and true gmin stepping and source stepping failed, "Transient op failed,
timestep too small, trouble with node m0 (or b0, en)", every node NaN. Without the divider the same
deck converged. At tt it failed in most runs; once rshunt of 10 GOhm was added tt converged in all 80
runs, but ss_hot failed in band 0 at mid control (singular matrix in the counter, then NaN).

Cause: the divider's dynamic (TSPC) and latched nodes, with a clock that stands still in the operating
point, have no DC path but the leakage of off transistors; the ring's own operating point is a
balanced, high-gain one where Newton's steps are large. The nodes that ngspice names (the ratio pins,
m0) are only the first NaN.

Fix, in the bench: the ring's outputs are held apart by an .ic during the operating point (also the
kick that starts the ring), and `.options rshunt` gives every node a shunt to ground. No one value
served every corner: 100 MOhm converged at tt and ss_hot but met a singular matrix in the counter
(n102#t) at ff_cold, where 1 GOhm converged; 10 GOhm failed at ss_hot. So a run whose operating point
meets a singular matrix or fails is run again with the next of 100 MOhm, 1 GOhm, 10 GOhm; each run is
judged whole by the benches' ngspice runner and only a clean one gives a figure (at most 7 nA a node,
0.1 % of the bias's smallest branch). The divider's own note (divider-op.md) sets the counter's state
by .ic instead; a divider whose every node has a DC path would let both go, and that is the divider's
to change, not the bench's.
