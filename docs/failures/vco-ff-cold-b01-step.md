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

## Cause (read in a copy of the deck)
The held try's deck rebuilt in a scratch folder beside the CI run (that run's vco_b01.sp with its
vco_b01.ic.used start and the options line of the held try, `gminsteps=0 srcsteps=0`; transistors, one
ngspice thread) stops the same way: 10.0253 ns, time step 6.25e-24 s, node en. The same deck with
ngspice's own operating point (the retry) ends. Saving every vector, the last accepted points are a
falling edge of the divider's clock (divclk at 0.34 V falling 150 V/ns, the TSPC stage's n1 and n2
switching, n2 42 mV below vss): the stop is Newton failing at one divider edge at any step, not a slow
node. en itself is still (0.735 V plus 20.7 uV: 20.7 nA of gate current out of the pin through R_PIN);
the node named is not where the trouble is: with 1, 5 or 20 fF more on en the run stops at the same
time (with 5 fF naming b0, the other pin tied to vdd through R_PIN). Single changes to the deck, each
tried alone:

| change | ends | f over the last 10 periods (GHz) | CPU-s |
|---|---|---|---|
| none (the held try) | stops at 10.0253 ns | | 22.7 to 10.03 ns |
| en tied to vdd through 1 mOhm | yes | 3.252478 | 32.9 |
| method=gear | yes | 3.237859 (-0.45 %) | 32.8 |
| reltol=1e-4 | yes | 3.252462 | 35.1 |
| chgtol=1e-16 | yes | 3.253311 | 36.0 |
| xmu=0.49 | yes | 3.255657 | 22.1 |
| abstol=1e-13, trtol=1, 1/5/20 fF on en | stops at 10.0253 ns | | |

## Fix
Every deck of the oscillator bench at `reltol=1e-4` (benches/lib/vco_ramp.tcl), a tenth of ngspice's
default: the tighter tolerance, not a looser one, and the only change of the table that ends the run at
the frequency of the run that has no R_PIN on en (gear's numerical damping moves it 0.45 %, xmu 0.1 %).
On this change (d6927da; signoff sim of the oscillator bench at each
corner in a clean clone, transistors, the three side by side beside other work, load 4 to 8 on 8 cores):

| corner | band_low GHz | band_high GHz | overlap % | pushing %/% | pushing_lock %/% | CPU-s |
|---|---|---|---|---|---|---|
| tt | 1.8745 | 6.7066 | 60.957 | 0.0132 | 0.0134 | 1637 |
| ss_hot | 1.5702 | 5.4746 | 35.692 | 0.0620 | 0.0554 | 1516 |
| ff_cold | 2.3723 | 8.6412 | 74.362 | 0.0067 | 0.0038 | 1841 |

No run stopped with "Timestep too small", and signoff took a value of every row at every corner. Against
the .ci/run of 25961a6 (reltol 1e-3) every figure is the same to the digits printed but tt's pushing
(0.0131 there) and ff_cold's pushing_lock (0.0063 printed there): the lock points' supply pairs differ by
a few tens of ppm of frequency, which is that figure's size at ff_cold. Finding runs (the operating point
at a node shunt, before the run) failed at a shunt more often at 1e-4: 1 / 16 / 6 failed tries (tt /
ss_hot / ff_cold, in 1 / 16 / 3 decks; "singular matrix" at the varactors' cm gates, or no operating
point) against 0 / 0 / 3 at 1e-3, each deck's finding run serving at a later shunt; every run of the
bench (step runs, supply pairs, lock points) ran its transient without a shunt (op_step, op_push and the
lock points' op all "free").


In the `.ci/run` of 4859de0 (clean clone, empty HOME, CI=true; SIGNOFF PASS) the oscillator bench ran
at the three corners with no "Timestep too small" and every row valued, the figures as above; 1352 /
1263 / 1632 CPU-s (tt / ss_hot / ff_cold).

## Since: reltol 1e-3 again, the pins damped
A pin of R_PIN (1 kOhm) into its wire's 0.15 fF is a node of 0.15 fs under trap's steps of up to 5 ps;
each pin (en, b0..b3) now has C_PIN (1 pF) to vss beside it, R_PIN C_PIN = 1 ns, and the decks run at
ngspice's default reltol 1e-3 (benches/lib/vco_ramp.tcl, RELTOL, C_PIN), on the warm start of
docs/failures/vco-cold-start-kick.md (the ring from its balanced operating point; the held start that
stopped band 1 is gone with it, so which of the two served was not told apart). `signoff sim` of the
oscillator bench at ff_cold on 8370343 with this change (transistors, beside the same bench at 1e-4):
every band and lock point ran without a shunt and without "Timestep too small"; every f of the 80 band
values and the ten lock-point runs within 3.3e-5 of the run at 1e-4 (band 3's f_hi), fmin, fmax,
overlap, pushing and pushing_lock the same to the digits printed (2.3724 / 8.6421 GHz, 74.364 %, 0.0055 /
0.0054 %/%); cpu_s 445.0 against 489.2 side by side. One deck (ss_hot, band 12, vdd -1 %, mid control)
run in turn on a load of about 7: 3.35 and 3.47 CPU-s at 1e-3 against 3.89 and 3.93 at 1e-4.
