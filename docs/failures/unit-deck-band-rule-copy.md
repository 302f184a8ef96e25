# A unit deck kept its own copy of the band rule after the logic's rule changed

Seen: benches/unit/vco_lock_op.sp (the oscillator's N = 16 lock point and the varactor gates there)
chose its band by the weighted-error rule, (C_hi - 64) x 9 <= (64 - C_lo) x 8, written into its own
code, after the logic took the choice by the margin left (3fdb45a: k_hi iff
(e_lo - e_hi - 1) x 100 >= (BAND_REACH_UP_PCT - BAND_REACH_DOWN_PCT) x W, rtl/avrin_params.svh). At
N = 16 both rules take the same band at every corner (rtl/README.md, "Margins"), so its figures were not
wrong there, but the deck claimed the logic's choice and did not make it: at ss_hot N = 12 and 14 the two
rules differ. It also stopped where code 0 would have been counted (every trial fast) and did not check
the choice against the acceptance numbers.

Cause: the rule's numbers and its inequality were copied into the deck when it was written; the loop
bench (benches/lib/fixture.tcl) reads them from the logic's file, the deck did not.

Fix: the deck reads the numbers at its run (benches/unit/band_rule.tcl, the fixture's own reader,
read_params, writing ngspice `let` lines that the deck sources; a missing file or number stops the deck)
and writes the logic's rule in them: code 0 counted when no trial is slow, k_hi alone where code 0 is
fast, k_lo alone at 15, and "calibration failed" (exit 1) where the choice is beyond BAND_DOWN_PCT or
BAND_UP_PCT. tests/test_band_rule_unit.tcl checks the writer and that the deck carries no copied number.
Run on 4a2a107's circuits: docs/operating-points.md.

A trap met on the way (ngspice 45): `source FILE` inside a .control section makes FILE a new circuit,
the current one, even when FILE holds only a title and a .control block, so that the deck's next `tran`
ran on an empty circuit; `remcirc` after it drops that circuit and leaves the deck's own current (a
four-line deck, checked). ngspice's `shell` also passes its line to the shell without its quotes (a sed
program with spaces broke), hence a script with plain arguments.
