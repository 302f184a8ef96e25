# Cold start: the behavioural oscillator's integrator stopped at "Timestep too small" at ff_cold

## Seen
The model bench at ff_cold (`signoff sim signoff/avrin.toml model --corner ff_cold` on the tree of
commit 5227483, 2026-12-19): every one of the five cold starts stopped with "Timestep too small ...
trouble with node nosc#implicit_equation_0", at 11 ps or at 1 ns, at a largest step of 100 ps. The same
folder's numbers had run to lock on the tree of 29a3980 (parameters within 0.1 %). At 50 ps N = 12 to
18 ran to lock; N = 10 stopped the same way at 2.2 us.

## Cause
Not found. The oscillator's phase integrator (model/bhv_osc.va) with its step bound near fb's edges
meets a step that ngspice's truncation control cannot take; which runs meet it moves with tiny changes
of the parameters.

## Fix (a retry, not a cure)
The cold start runs at a largest step of 50 ps, and a run that stops at "Timestep too small" is run
again with 0.4 times the step, twice at most (benches/lib/bhv_loop.tcl); each N's result says the step
it ran at.
