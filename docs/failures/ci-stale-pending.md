# The .ci/run of c3fefe6 failed on pending rows that it had met

## Seen
The `.ci/run` of c3fefe6 (clean clone, empty HOME, CI=true, 2026-12-21/22) met every row of the spec
group at every corner, but ended SIGNOFF FAIL, exit 2: "nothing fails under the pending row
avrin:spec:band_low: remove the row", and so for 14 rows (spec group 30 of 44 items).

## Cause
signoff/pending still held the 14 rows that had lost a corner's value in the `.ci/run` of 25961a6. The
changes that mended them (d6927da, 928beab, 390a9a9) were measured bench by bench with signoff sim,
which does not judge the pending list, and the list was not brought to those results before the whole
run. The sign-off fails a pending row under which nothing fails.

## Fix
4859de0 removed the 14 rows (loop_mc, a part not built in full, stays). Its `.ci/run` on a clean clone,
the same code otherwise, ended SIGNOFF PASS, exit 0, with the same figures (values.csv identical).
Before a whole run, signoff/pending is read against the benches' latest signoff sim results.
