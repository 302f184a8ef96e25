# The model bench at ss_hot refused its own band-14 curve: one control printed twice

Seen: in `.ci/run` on a clean clone of 8e51046 (2026-12-20, this machine) the model bench at ss_hot
stopped after its block runs: "small_signal (model): .../params/osc_curves.csv: band 14: fewer than 4
rows or vctrl not ascending". Band 14's rows held the control 0.45952 V twice (4.5858130e9 and
4.5858211e9 Hz). No model row at ss_hot got a figure. The other corners' model benches ran.

Cause: a band's curve holds the up pass's points and the down pass's (each averaged with the other
pass at its own control, benches/lib/vco_ramp.tcl both_ways), and `lsort -unique` drops only equal
controls. An up point and a down point fell within about a microvolt of each other, and
osc_curves.csv prints the control to 10 uV (%.5f), so they printed as one control twice, which
model/small_signal.py rightly refuses. The cap bank's change of this tree (its off bits biased at
vdd) moved band 14's curve onto such a coincidence; nothing prevented it before.

Fix (benches/lib/model_blocks.tcl, osc_rows): points within 20 uV (twice the print's step) are merged
into one, the mean of their fields, so no two printed controls coincide; tests in
tests/test_model_blocks.tcl (two points 0.8 uV apart merged to their mean, 1 mV apart kept, no control
printed twice). The model bench at ss_hot was run again on the fix (`signoff sim signoff/avrin.toml
model --corner ss_hot`, a run folder of be7293b, 857 CPU-s): it ran through, bandwidth least / most
5.974 / 8.381 MHz, cold start 3.491 us; its peaking, 1.5225 dB against 1.5, is that tree's cap bank's
(docs/failures/capbank-off-bias.md, last section).
