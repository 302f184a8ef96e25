# Oscillator bench: a supply step inside a run would miss the bias's share of the pushing

## Seen
bias_cgm's vbn now leaves through a 500 kOhm / 2 pF filter (commit 935a74a). Its time constant is 1.0
to 1.3 us; the oscillator bench stepped vdd to -1 % and +1 % inside one run and read the ring 5.5 ns
after each step. The bias's own noise note (cells/bias_cgm.md, transistors) gives vbn's DC move with
vdd at ss_hot as about 0.45 mV per 1 % of vdd, about 0.1 %/% of pushing at 4 GHz: the bench would have
read that much low (calculated from those runs; the stepped bench was not rerun on the filtered bias).

## Cause
A run's operating point settles every slow node; a step inside the run reaches vbn only through the
filter, microseconds later.

## Fix
Each supply level is a run of its own, vctrl at mid control and vdd at -1 % (or +1 %) from the start,
from its own operating point (benches/lib/vco_ramp.tcl's plan_level and run_push), in the oscillator
bench and in the model bench's pushing run; the hold and ramp stay in one run at nominal vdd.

## Later
The filter was withdrawn (docs/failures/bias_vbn_filter.md); the supply runs stay runs of their own,
which holds for any slow node of the bias (its OTA's pole took several ns: docs/failures/vco-bench-settling.md).
