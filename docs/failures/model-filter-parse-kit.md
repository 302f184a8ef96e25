# Model bench: the filter's values read past its subcircuit once a kit cell joined the netlist

## Seen
The CI run of commit a47fd8a (`.ci/run` on a clean clone, 2026-12-19) failed the model bench at every
corner in its block runs: "loop_filter: c1 is not written {VALUE*cscale}: 0.00931856f". The same bench
had run at every corner before (signoff sim on the tree of commit 29a3980).

## Cause
The kit inverter (INVx1_ASAP7_75t_R, for the noise estimate's edge bound) was added to the bench's cell
list, and the sign-off appends kit cells after the project's cells in the netlist. filter_values took
the filter's body with one regexp whose non-greedy part Tcl makes greedy (the whole RE takes the
greediness of its first quantifier), so the body ran to the netlist's last .ends and held the kit
cell's plain-valued capacitors.

## Fix
The body is the lines after `.subckt loop_filter` up to the first `.ends` (benches/lib/model_blocks.tcl);
tests/cases/model_lf_kit_after.spice (a kit-like cell after the filter) is in its tests.
