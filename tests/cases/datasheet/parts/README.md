# A 2x run in parts (tests/test_datasheet.tcl)

Folders of one 2x run that came in parts, for scripts/datasheet_table.py with --run2 given more than once.
Each folder with no report.json has the spec/table.md that `signoff sim` writes, its Status column the
sign-off's word on each row it ran (here: b push, fmax and spur missed; c push and fmax missed; d and e spur
met), which the table shows as that folder's status:

- a: a `signoff run` folder (report.json, verdict FAIL, an item for every binding row: push, fmax and spur
  error, bw pass, mc fail and pending; rj_stretch's note met): the model bench's rows (bw, rj_stretch); its
  vco rows have no figure (a bench that timed out there), its loop and loop_mc rows are absent.
- b: a `signoff sim vco loop` folder (no report.json): the vco and loop benches' rows at every corner.
- c: a `signoff sim vco` folder (no report.json): the vco bench again, with other figures, at tt and
  ss_hot only (push 0.10 and 0.40, fmax 4.8 and 4.2); its ff_cold comes from b in either order.
- d: a `signoff sim loop` folder (no report.json) whose ff_cold run left no figure: the loop bench's
  rows at tt and ss_hot only (spur -70 and -40).
- e: a `signoff sim loop --corner ff_cold` folder (no report.json): the loop bench's row at ff_cold
  alone (spur -60). With d, each corner of one bench from the folder that holds it, in either order.
- nolabel: b's values with no datasheet_run.txt.
