# The loop's main run stopped at ff_cold after a halt on a reference edge (time step too small)

## Seen
`.ci/run` on a clean clone of commit d69e777 (2026-12-20, transistors): the loop bench at ff_cold ran
its fixture and pre-run, then its main run stopped at the resume after its second halt: "doAnalyses:
TRAN: Timestep too small; time = 3.92002e-08, timestep = 6.25e-24: trouble with node
"xrefb1.n_m0_s"" (an internal node of the first kit buffer of the reference chain). Every loop row at
ff_cold had no value; tt and ss_hot ran to their ends.

The main run halts every 16 ns to read its edges (pipe mode), from t0, the reference source's first
edge: every halt fell at the start of a source edge, t0 + k x 16 ns, 39.127 ns here, a breakpoint of the
source, and the step collapsed 73 ps after it.

## What was run, and what it shows
- The run's own deck with its start (pll_main.ic.used), in one batch run to 50 ns, no halts: it went
  through. The same with a largest step of 4 ps, with the reference's edges at 40 ps instead of 25, and
  with reltol 5e-4: each went through (copies of the deck, transistors, not kept).
- The same deck in pipe mode, halted at t0 + 16, + 32 and + 48 ns by the bench's own ngspice procedures
  in a script of its own: it went through as well (and with each halt 1 ns later).
So the stop depends on the run's exact sequence of steps (the bench's halts come a few ps after t0 +
k x 16 ns, with the records written between them), and none of these copies reproduced it: its cause is
not shown. docs/failures/loop-ff-cold-step.md met the same kind of stop on the reference chain's nodes
twice before (the trapezoidal rule's undamped ringing on nodes of tiny time constant).

## Change (commit of this note's tree)
The main run's halts now fall a quarter reference period past the source's edges (HALT_PHASE in
benches/lib/pll_run.tcl), where the source has no breakpoint and the divided edges are 0.9 ns away; the
run's end was already placed there. This is a change of where the run pauses, which avoided nothing
that a copy had shown; the loop bench at ff_cold with it was run whole in a clean clone (figures in the
README's results, and below when it ended).
