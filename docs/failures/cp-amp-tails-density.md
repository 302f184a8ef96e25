# The pump's amplifier tails lost half their current when the ring's tails went to half the density

## Seen
When bias_cgm's vbn replica went to 5 and then 6 units (commits cb525b7, e91ab65: the ring's tails at
about 4.5 uA a fin for their headroom), vbn's other users were grown to keep their currents: the pump's
reference input N17 and the out_buffers' tails. The pump's two amplifier tails on vbn, NA1 (2 fins) and
N7 (4 fins), were not: they carried about 43 % of their designed 20 and 40 uA.

## Cause
Every nmos_lvt l=40n device on vbn carries vbn's density times its fins; a change of the replica's
density changes every user that is not resized with it.

## Fix (commit 7b0dcab)
NA1 5 fins and N7 9 fins: about 22 and 40 uA. The pump's DC and pulse benches at tt and ss_hot after
the change (make unit, transistors, 2026-12-20): icp_mid 55.80 / 59.09 uA, mismatch_worst 0.29 / 2.63 %,
static phase -0.09 / -0.08 ps at mid rail. The loop and mismatch benches with it were first run in the
.ci/run of the tree that carries it.
