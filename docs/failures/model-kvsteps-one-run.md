# The model bench's held pair in one run: kvco read low while the bias still settled

## Seen
The held pair at each lock point (job_kvsteps: the oscillator held 10 mV either side of the case's
control, kvco their chord) had been two runs a case, each from its own operating point. Made one run
(held at v_a, a 20 mV step of vctrl in T_EDGE, 1 ns, held at v_b) with f_a where the two-run pair had
it (T_SETTLE, 4.5 ns, after the ring's start), single job runs at ss_hot on the tree of 3f91377
(transistors; the lock points of the `.ci/run` of 9894128) read kvco 0.87 % low at N = 10 in band 6 and
1.35 % low at N = 16 in band 12 against that run's pairs. f_a was that run's to the digit (the same deck
up to the step); f_b lay 6.3e-5 and 1.0e-4 of f under its pair's.

## Cause
After the ring's start the bias's slow node (its OTA's dominant pole) still moves the frequency at
4.5 ns: the period-by-period frequency of the pair's v_b run at N = 16, band 12 fell from 4.0226 to
4.0208 GHz between 3.4 and 5.4 ns, by about a third each ns. In two runs both holds sit at the same time
after the start and carry nearly the same error, which the chord cancels; in one run f_b comes 2.4 ns
later, more settled than f_a, and the chord takes the difference (1e-4 of f is 1.3 % of a 20 mV chord at
ss_hot, where the pair spans 0.78 % of f). A wait of 0.5 ns after the step was too short as well: f_b
still rose through its hold (drift 1.0e-4 between its halves) and kvco read 0.70 / 0.93 % low.

## Fix
f_a is held from T_SETTLE + KVS_SETTLE (2 ns) on, f_b from KVS_WAIT (1 ns) after the step. In the same
single job runs kvco moved by -0.12 % and -0.59 % from the two-run pairs with 2 ns, and by -0.23 % and
-0.59 % with 4 ns: at 2 ns f_a is settled to about 1e-5 (f_a with 4 ns within 6e-6 of f_a with 2 ns at
N = 16, band 12), and the remaining move is the two-run pair's own error (its v_a and v_b runs settled
unequally; the settled f_b lies 1.2e-4 under that pair's v_b run). The one run at N = 16, band 12 took
11.8 CPU-s against 15.5 for the pair in the `.ci/run` of 9894128 (not the same load: the bench's figures
at every corner, measured side by side, are in the model bench's comment in signoff/avrin.toml).
Each hold's control is checked to lie within 0.1 mV of its level (kvs_held), so a deck whose step was
not written cannot pass as a pair. tests/test_model_blocks.tcl checks the plan, the control source's
levels and order, the deck and the held-level check.
