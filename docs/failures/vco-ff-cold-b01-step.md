# The oscillator bench at ff_cold: band 1's first run stopped on the enable's node, and the run was void

## Seen
In the `.ci/run` of 25961a6 (clean clone, transistors) the oscillator bench at ff_cold printed every
figure (fmin 2.3723 GHz, fmax 8.6412, overlap 74.36 %, pushing 0.0067, pushing_lock 0.0063 %/%, the lock
points N = 10 to 18 without a node shunt), but the sign-off took no value from it: its first line was
band 1's step run, started from the finding run's voltages with the held blocks' nodes held, stopping
with "doAnalyses: TRAN: Timestep too small; time = 1.00253e-08 ... trouble with node en". The bench then
ran the same band from ngspice's own operating point search, without a shunt, which served (vco_b01.log
of that run ends its transient). The sign-off voids a run that prints an ngspice error, so every
oscillator row lost its ff_cold value (signoff/pending).

## Cause
Not found. The node en is bias_cgm's enable, tied to vdd through 1 kOhm in the bench's deck; 10.03 ns is
where that run's step sequence (the control stepped to its top) sits. The oscillator bench at ff_cold ran without any
"Timestep too small" in signoff sim on 6342bd6 (vcm and the mixed feed, the K = 8 core) and on f1cc00a
(the K = 64 core alone, before vcm and the mixed feed), each in its own clone (their command logs read);
the CI tree is the first to hold both, with the pump on vbp. Which of them sets the stop was not found;
on a clean clone of 00192a4 (the CI tree and the model's
PFD-deck fix, which this bench does not use), signoff sim of the oscillator bench at ff_cold stopped the
same way at the same place (band 1, 1.00253e-08 s, node en): the stop is deterministic. That rerun was
stopped there, after the stop was seen.

## Not mended here
A start that does not need a retry at ff_cold (the bias's core nodes started where its own operating
point puts them, as bias_mc.sp's .nodeset does), then the oscillator bench at ff_cold rerun.
