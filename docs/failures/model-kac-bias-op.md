# The model bench's control-path deck with bias_cgm in it: every point's operating point a long search at ff_cold

## Seen
`signoff sim signoff/avrin.toml model --corner ff_cold` on a clean clone of 8a63c92 (transistors for the
block runs; the varactor's cm-biased slices on bias_cgm's new output vcm), 2026-12-21, the machine
otherwise nearly idle: the control path's AC deck (m_kac: every band's varactor and cap_bank gates over
the control grid, one AC run a point, each from its own operating point) failed without a node shunt
and at 1e10 and 1e9 Ohm, and at 1e8 Ohm was still at its second hundred points after 14 minutes, each
point's operating point a gmin stepping with "Pivot for step ... not found" and "singular matrix"
warnings at the cm slices' internal nodes. The bench had passed 40 minutes, against 2381 CPU-s for the
whole model bench at ff_cold in the `.ci/run` of be78774; it was stopped.

## Cause
To give the cm slices their gate level, the deck had been given a bias_cgm instance (en high, its vcm
on the four varactor copies). Its core has no start in that deck, and at ff_cold the bias's operating
point is a hard search from ngspice's zero start (benches/unit/bias.sp's .op fails there too, on this
cell and on the cell before: cells/bias_cgm.md). The deck's `noopiter` makes every point go straight to
gmin stepping, and with the bias in the matrix each stepping was long or failed.

## Fix
The deck holds vcm by a voltage source at the bias's own DC level at that corner, which the level run
before it (m_kac_vo: a ring stage on its own outputs with bias_cgm's vbn, already in the bench) now
also prints (kac_vcm). At AC a source is what the cell's CV (10 pF across RV) makes of vcm: held to vdd,
an AC ground. The first 8 points of the same deck at ff_cold, vcm held at 0.561921 V (the level run's),
ran in 0.78 s without a shunt; their admittances at the sweep's end agree with the shunted run's within
0.02 % (scratch copies, transistors). tests/test_model_blocks.tcl checks the deck's source and that no
bias_cgm instance is left in it (commit 25961a6).
