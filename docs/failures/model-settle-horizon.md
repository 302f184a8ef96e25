# Behavioural loop: the settling time depends on the length of the run

**Seen.** The behavioural loop (icp 70 uA, proposed filter, tt) gave a settling time of 252 ns
for the 300 ps step; `model/loop_design.py` gave 348 ns for the same loop, although the two phase
error curves agree cycle by cycle within a few ps.

**Cause.** The step response has a slow tail (the filter zero at 0.63 MHz; about 25 ps decaying
with a time constant near 250 ns). "Within 10 ps peak to peak to the end of the run" is judged
against the record that the run has: with 140 cycles after the step the tail still held about
4 ps, so the record looked settled early. The design script used 400 cycles.

**Fix.** Compare like with like: the script's settling over the same 141 cycles is 276 ns
(model 252 ns, 9 % apart). Both are given with their horizon. The transient runs that the
settling time sizes must run at least the settling time plus 32 cycles *plus* enough tail that
the last 32 cycles show the settled value, or state the horizon they used.
