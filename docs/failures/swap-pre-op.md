# Swap runs 4 and 5b: operating points that failed with the 1 GOhm node shunt

**Seen.** In swap run 4 of docs/swap.md (loop bench, tt; behavioural vco, out_buffer and divider;
transistor pfd, charge_pump, loop_filter and bias_cgm), the first pre-run `pll_pre1` stopped at
its operating point with the first node shunt: "Error: Transient op failed, timestep too small"
at rshunt 1e9. The bench's run_shunted ran it again with 1e8 Ohm, which converged, and the run
went on (pre-run 2 and the main run converged at their first shunt). In run 5b (the deck of
run 5, behavioural vco and out_buffers, with the bench's working copy of 01:09, which starts the
transistor PFD with an .ic on its nodes yu and yd) all three PLL decks (pll_pre1, pll_pre2,
pll_main) failed the same way at 1e9 and ran at the bench's next shunt, 1e10; run 5, on the bench
of 00:56 without that .ic, converged at 1e9 each time.

**Cause.** Not found. The retry writes the same log file (pll_pre1.log), so the failed attempt's
log, which would name the node, is gone; only the one-line message printed by the bench remains.
For run 5b the PFD's .ic is the one change from run 5 that reached the deck.
The same deck with the behavioural bias (runs 0 to 3) converged at 1 GOhm, and so did run 5
(transistor bias and divider, with the bench's later .nodeset of the reference chain at 0 V); so
the transistor bias_cgm beside the behavioural divider is one candidate, the operating point's
sensitivity to the shunt another (the bias's operating point has failed before:
docs/failures/bias_ff_op.md, docs/failures/loop-op.md). Neither was tested.

**Fix.** Open. Nothing to change in the model was found. For the bench: keeping each attempt's
log (e.g. NAME.rshuntN.log) would let the cause be read.
