# The logic's bench stopped before its first case: its loop model still had the filter before the retune

## Seen
With the loop filter retuned to R1 5.1k, C1 79p, C2 0.8p (commit f4019e0), the logic's bench
(tb/run_logic.tcl) stopped before any case: it compares its loop model's filter numbers
(tb/loop_model.sv) with cells/loop_filter.sch, and the model still held 4.2k, 87p and 3.5p.

## Cause
The filter's values are written twice: in the schematic and in the SystemVerilog loop model that the
logic's bench closes its loops around. The retune changed the first only. The bench's own check caught it,
as it is meant to.

## Fix (commit 8b609a5)
tb/loop_model.sv takes the schematic's values. `signoff sim signoff/avrin.toml logic` (tt, 2026-12-20):
20 cases, 0 failures of 4811 model checks, no unknown output in the reset test.
