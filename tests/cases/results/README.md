# Cases of scripts/results_table.py (tests/test_results.tcl)

Each run_* folder is shaped as a sign-off run leaves it: spec/values.csv and report.json (the spec
check's items and notes only), typed for the test.

- limits.toml: rows at three corners and at one, a max, a min, a range, a dBc bound, figures of the
  oscillator, loop, model and mismatch benches, a stretch row.
- run_good: unequal figures at each corner (a swapped column shows), the model bench's bandwidth rows
  (8.0463 printed as 8.046), a row missed and covered by the pending list, a row whose bench failed
  (an error item, no figure), a stretch row and its note.
- run_avrin: every row of signoff/avrin.limits.toml with the figures of the README's results table
  (the .ci/run of 96bf676); its report.json has one item a binding row (all pass but
  mismatch_pump_current, failed and pending) and one note a stretch row, written from the limits' rows.
- Inputs that must fail: run_garbled (a figure that is not a number), run_missing (no values.csv),
  run_noreport (no report.json), run_nospec (a report without the spec check), run_noitem (a binding
  row without its item), run_nonote (a stretch row without its note), run_passed_empty (a row passed
  with no figure), run_unit (a unit the limits do not hold), run_twice (a row twice at one corner,
  with unequal figures).
