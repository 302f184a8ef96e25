# The model beside the transistors ran away once hold fell early

## Seen
`signoff sim signoff/avrin.toml loop --corner tt` on the tree of 2e41d50 (build/w_h3/tt1; hold falling
at 0.3 ns): the transistors settled (wander 2.38 ps), but model_error_pct was 2057 %: the model's phase
error grew from its first cycle's 100.7 ps by 140 to 330 ps a cycle, slipped a cycle by 35 ns, and came
back only at 70 ns.

## Cause
The model's divided clock (bhv_osc_core) runs from t = 0 with the phase phi0 that puts its compared edge
where the transistors' is, so it also has an edge a period before that one, at about 3.2 ns. The
transistor divider, starting from its operating point, has no edge between hold's fall and the first
reference edge (the pre-run makes sure of it). With hold high until 2 ns before the reference edge, as
before, the model's PFD was still held clear at its early edge; with hold falling at 0.3 ns the model's
PFD took that edge for a comparison, and its dn stayed on for 3.9 ns until the reference edge came.

## Fix (benches/lib/bhv_loop.tcl, benches/loop.tcl)
The step run may hold the model's PFD clear apart from hold (tclr): the loop bench holds it until half
a period before the first reference edge, while hold itself, with the filter's switch and its drag on
vctrl, falls at the transistors' time. The model run again on the records of that run (the bench's
procedures run apart from the bench, the run's own parameter folder): model_error_pct 4.66 % (its
largest gap 4.66 ps at 80 ns after the first reference edge), the model's first error 100.61 ps against
the transistors' 100.61 ps.
