# Oscillator bench: a supply pair that found no common node shunt among its runs' own first choices

## Seen
`signoff sim signoff/avrin.toml vco --corner ss_hot` on commit 31dd582 stopped at band 1's supply pair.
Its vdd -1 % run's operating point failed at 1e9 Ohm (singular matrix at xvco.xv3.n11#t) and served
at 1e10; the +1 % run, made at 1e10 so that both runs carry one shunt, failed there (singular matrix at
xvco.xv2.n11#di) and served at 1e9; the -1 % run made again at 1e9 failed as before, and the bench
stopped with an error. At tt, on the same commit, band 14's pair stopped the same way: its +1 % run
failed at 1e9 (xvco.xv2.gp6), its -1 % run at 1e10 (xvco.xv3.gn11). Before the pairs shared a shunt the bench ran the two at 1e10 and 1e9 and took
their difference as the pushing.

## Cause
The pair tried only the two runs' own first shunts that served (run_shunted's order, 1e9 then 1e10):
at ss_hot band 1 neither of them serves both runs.

## Fix
Each shunt of the fixture's list, in its order, is given to both runs of the pair in turn, and the
first that serves both is taken (benches/lib/vco_ramp.tcl's run_push, commit 4ba21e0); none is an
error. In the rerun on that commit band 1's pair ran at 1e8 Ohm, both runs (vco_checks.csv's
rshunt_push).
