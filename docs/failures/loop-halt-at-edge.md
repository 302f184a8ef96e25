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

## Met again, on the cells with the filter's switch on C1's node (2c67a29)
Seen: `signoff sim signoff/avrin.toml loop --corner ff_cold` on commit 621b47f (transistors, 2026-12-22)
stopped in its main run at 'resume' after the halt at 56.2 ns: "Timestep too small; time = 6.32054e-08,
timestep = 6.25e-24: trouble with node "ref_a"", 7 ns after the halt, near a reference edge; run again on
dd1b4f7 (the same benches), the same stop at the same time. tt ran to its end with the same bench (ec01d29).
What was run (copies of that main run's deck and start, transistors, not kept):
- in one batch run to 80 ns, from the bench's start of C1 and from C1 0.11 mV lower (the start before
  the bench measured C1's move at hold's fall): both went through;
- in pipe mode with the bench's ngspice procedures, halted at t0 + 17, 33, 49 and 65 ns exactly: went
  through to 85 ns;
- the same, each halt 16 ns after the last time point of the halt before, as run_steps took them (24.15306,
  40.15356, 56.15406 ns: the last point lies 0.5 ps past the halt asked for, and the drift adds up): the
  stop at 63.2054 ns on ref_a, as in the bench.
So the stop follows the exact sequence of steps (the reference chain's nodes, as above), and the
bench's halts had drifted off the quarter period that HALT_PHASE means them to keep.
Change (commit 940c319): the halts on the grid t0 + (k STEP_CYCLES + HALT_PHASE) tref
(pll_run.tcl's next_halt). As before, this avoids the stop met, not the ringing that sets it up.
