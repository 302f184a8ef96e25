# The band rule took bands 1.4 and 3.1 % from their ends at ss_hot

## Seen
On the loop fixture's held runs at vmid (as the loop bench's search counts) and the oscillator bench's
held ends (signoff sim signoff/avrin.toml vco on commit 00db2ad, transistors, 2026-12-22), the rule
k_hi iff (C_hi - W) x BAND_UP_PCT <= (W - C_lo) x BAND_DOWN_PCT (8 and 9) took at ss_hot N = 14 band 12
(66 of 64 at vmid), whose low end lies 1.4 % below 3.5 GHz (the loop's preset 0.184 V, 34 mV above the
control's low end, on a1f51ce's cells), and at N = 12 band 10 (65 of 64), 3.1 % above its low end,
where band 11 (60 of 64) keeps 4.5 % and band 9 (60 of 64) 3.7 % to their tops.

## Cause
The rule weighs each candidate's error by the reach it assumes below and above vmid, 8 and 9 % of the
target; at ss_hot the reach is 5.0 to 5.8 % below and 8.9 to 10.7 % above (the held runs against the
held ends). A band 2 counts fast there (3.1 to 4.7 %) keeps little of its 5.5 %; one 4 counts slow
(4.7 to 6.3 %) keeps much more of its 9.9 %. The weighted shares also took each count at its lower
edge, while a count C stands for a true ratio between C and C + 1.

## Fix
The choice compares the margins left, reach less error, with each count at the middle of its step, and
takes the reach of ss_hot, where the margins are least: BAND_REACH_DOWN_PCT 6, BAND_REACH_UP_PCT 10
(rtl/avrin_params.svh; k_hi iff e_lo - e_hi >= 4). It takes bands 11 (4.5 %) and 9 (3.7 %) there and
the same band as before at every other ratio and corner. The acceptance numbers (8 and 9) stay: they
decide only a code alone at an end of the bank. Every candidate and rule: rtl/README.md, "Margins".
3.7 % is the least margin left, set by where 3.0 GHz falls in the overlap of bands 9 and 10 at ss_hot.
