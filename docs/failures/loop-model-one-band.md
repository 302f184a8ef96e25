# The loop bench's model run wanted two bands and had one

## Seen
In the CI run of commit c009426 the loop bench exited 1 at every corner after its transistor run: "the
model beside the transistors did not run: avrin::bhv: osc_curves.csv holds 1 band; 2 at least are
needed". As the bench treats a model run that fails as a simulation that failed, every loop row went
unmeasured (lock_tt among them, so the fault pump_up_dn_crossed could catch nothing).

## Cause
The loop bench's parameter subset (benches/lib/model_blocks.tcl, loop_params) measures the band in use
alone, to keep the bench short; the behavioural deck (benches/lib/bhv_loop.tcl, loop_deck) built every
band's curve for both of its modes, and filling in the bands left out needs two measured bands. The
subset had been run only with the model bench's whole folder before it went into CI.

## Fix
The step run (no logic: its band is tied) takes its band's measured curve alone and fails if that band
has none; the cold start still builds every band. Tests: a one-band folder gives a step deck with that
band's curve only, and fails for another band and for the cold start (tests/test_bhv_loop.tcl).
