# Cold start: the behavioural oscillator's integrator stopped at "Timestep too small" at ff_cold

## Seen
The model bench at ff_cold (`signoff sim signoff/avrin.toml model --corner ff_cold` on the tree of
commit 5227483, 2026-12-19): every one of the five cold starts stopped with "Timestep too small ...
trouble with node nosc#implicit_equation_0", at 11 ps or at 1 ns, at a largest step of 100 ps. The same
folder's numbers had run to lock on the tree of 29a3980 (parameters within 0.1 %). At 50 ps (benches/
unit/bhv_coldstart.tcl on that folder) N = 14, 16 and 18 ran to lock; N = 10 stopped the same way at
2.20 us, and N = 12 stalled at 2.2156 us (its time no longer advancing). N = 10 at 20 ps stopped at
2.15 us, N = 12 at 8 ps at 2.21 us: a smaller step does not cure it.

## Cause
Not found. The oscillator's phase integrator (model/bhv_osc.va) with its step bound near fb's edges
meets a step that ngspice's truncation control cannot take; which runs meet it moves with tiny changes
of the parameters.

## Fixed (later)
The cold start runs at a largest step of 50 ps, and a run that stops at "Timestep too small" is run
again with 0.4 times the step, twice at most (benches/lib/bhv_loop.tcl; each N's result says the step
it ran at); at ff_cold that does not bring N = 10 or 12 to lock, so the model bench stops there and
its rows have no ff_cold figure (signoff/pending). The stop falls near the end of the band search
(BIAS_WAIT and the search take about 2.2 us), when hold falls and the loop starts to pull in; not yet
examined: the control voltage there against the tuning curves' table (0.15 V .. vdd - 0.15 V) and the
bands the folder leaves out at ff_cold (the model extrapolates them).

The cause was the varactor term. `I = V(csel) * 1e-15 * ddt(V(vctrl, vdd))`, a capacitance times a
derivative, made OpenVAF add a derivative unknown (the trouble node, implicit_equation_0), and the
trapezoidal rule could not hold it when the loop started to pull in after the search. The
varactors are now a charge, `I = 1e-15 * ddt(V(qsel))`, where qsel is the band's measured capacitance
integrated over vctrl from vmid (benches/lib/bhv_loop.tcl, charge_table). This adds no unknown. On the
same ff_cold folder (commit 5227483's model bench), `tclsh benches/unit/bhv_coldstart.tcl` ran
N = 10 to lock at 3.267 us in 35 CPU-s (band 0) and N = 12 at 2.851 us in 32 CPU-s (band 3). The
same N = 10 run with the product term stalled at 2.2208 us under trap (stopped after 12 CPU-minutes); a
copy of its deck under gear had not ended after 7 CPU-minutes when it was stopped.

With the charge in place, the retry at 0.4 times the step (described under "Fixed (later)" above) was
taken out (commit 99ed243). The runs are now limited by a count of time points (`stop after`, 2,000,000;
a cold start to lock took about 150,000) in place of a 900 s time-out.
