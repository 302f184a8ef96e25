# divider-op: the DC operating point of the divider does not converge

Seen: benches/unit/divider.sp (out_buffer then divider) stopped at the operating point ("Transient
op failed, timestep too small") at tt; div2_tspc alone with its clock held high did the same;
div_counter alone converged. At ff_cold, div_counter's start-up cases with states 6 (M = 5), 15
(M = 8) and 14 (M = 9) set by .ic still fail the operating point (gmin and source stepping fail).
Cause: the TSPC stage's dynamic nodes (a, b, s3) float with the clock high, and the counter's
bistable latches admit many solutions; Newton has no unique point to find.
Fix (benches): a deck that holds the divider sets the counter's state flip-flops by .ic (done in
benches/unit/divider.sp); that made the operating point converge at tt. The three ff_cold start-up
cases stay failed in benches/unit/div_counter.sp; a run of the same nine cases with uic (no
operating point) at ff_cold divided by M from every case, but at tt that form lost the set state,
so it is not the bench's form. Open: not solved in the circuit.

Later (tree of commit b555894, 2026-12-19): benches/unit/divider.sp's operating point also failed at
ff_cold in every case; with `.options rshunt=1e9` (as the loop and oscillator benches have) it
converges there, and the divider gives 2M for every M at 9.3 and 10 GHz (cells/div_counter.md).
