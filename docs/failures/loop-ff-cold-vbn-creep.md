# The loop at ff_cold settled at 343 ns and ran past its time-out

## Seen
In the `.ci/run` of 25961a6 (clean clone, transistors, the pump on vbp, the K = 64 bias core, vcm and the
vbn feed's mixed law) the loop bench at ff_cold (band 7, its main run from vctrl 0.4037 V) settled only at
343.2 ns (16 cycles within 10 ps and C1's drift at 0.300 mV/us; at 60 ns in the `.ci/run` of be78774),
the phase error falling from +9.3 ps at 120 ns to +3.0 ps at 424 ns and C1 drifting +2.83, +1.18, +0.71,
+0.44, +0.30 mV/us at 120, 184, 296, 360 and 408 ns: a tail of about 200 to 300 ns. Judging to 535 ns, the
run passed the bench's 90 minutes (it had begun at 17:46 beside 7 seed processes of the mismatch bench
and the other benches, load 14 to 15 on 8 cores for its first hour) and gave no figure: lock_corners,
output_frequency, reference_spur, static_phase_error and model_agreement have no ff_cold value.

## Cause (read in part)
A copy of that run's main deck run alone in batch (the CI run's .ic start, 150 ns, more vectors saved;
not the bench's reference step, which the bench's own steps place; transistors, scratch): vbn starts
41 uV below its filter's input vc (0.360510 against 0.360551 V) and creeps toward it, 13 uV in 148 ns
(RF CF is 361 ns at ff_cold); vcm rises 0.16 mV in the first 100 ns (RV CV, about 37 ns) as the cm
slices' gates take the ring's swing; pb, vbp, vc and y hold within 2 uV. A ring tail current 41 uV of
vbn low is about 0.04 % low (gm/Id near 10 /V), a few tenths of a mV of vctrl at this band's Kvco, which
the loop takes up at vbn's own time constant: the same order as C1's tail. vbn's start offset is the
DC gate current through RF (1.25 nA and 53 uV on the circuits of be78774); on those circuits it showed
as a C1 drift of -0.77 mV/us after a settle test passed at 60 ns. Why the tail is now in the settle
test's way and was not before was not found; nor was how much of it is vcm's.

## Not mended here
The start of vbn where the oscillating circuit holds it (or the bench judging after vbn's creep) is an
item of the model-and-transistors work that follows. The time-out's share: the mismatch bench started 7
seed processes at once (the machine's load at the sign-off's start was 0.92, before the other benches
had risen), which slowed every bench beside it; its start count is to follow the sign-off's own load,
not the load of the minute before it.
