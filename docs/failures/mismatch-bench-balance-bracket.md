# The mismatch bench's balance: the second pair of cycles did not bracket zero charge

## Seen
The mismatch bench's seed 1 (balance deck, tt, transistors, the pump and bias as single devices as
before e576a33, one seed's process run alone): the first
pair of cycles, at -59.9 and +59.9 ps, carried -2.047 and +7.471 fC, whose line crosses zero at
-34.2 ps; the second pair, set 8 ps either side of that, read -41.6 ps (-0.952 fC) and -26.0 ps
(-0.049 fC): both negative. The bench then took the zero from the bracketing pair among all four
points (-26.0 and +59.9 ps), -25.4 ps: a line across 86 ps and across zero offset.

## Cause
The charge is not one line through zero offset: where fb leads, the dn pulse is the one that grows,
and the slope is the down current; where fb lags, the up current. Seed 1's pump gives 94 uA up and
61 uA down (its pump's deck), so the wide pair's line (79 uA) puts the zero 9 ps too far from the
origin; the nominal's charge also bends at large offsets (51 uA over +-60 ps, 56 uA over +-8 ps).

## Fix
benches/mismatch.tcl, static_run: after the first pair, pairs of cycles at the last guess -+8 ps
until two bracket zero charge, each pair's line giving the next guess (STAGES = 4 pairs at most, one
run in pipe mode, the reference's PWL altered before each pair); no bracket by then is an error, and a
line across a wide span is never used.
