# cp_dc: the DC sweep stopped at ff_cold, M = 5

Seen: benches/unit/cp_dc.sp stepped over M = 5..9 ran at tt and ss_hot, but at ff_cold the sweep
of M = 5 stopped at vo = 0.44 V (also with M = 5 alone in the bench): gmin stepping, source stepping and
the transient operating point all failed, "Timestep too small; trouble with node xb.na" (the
bias_cgm's node), and the bench's figures for M = 5 were missing (make unit reported the failure).
The same with itl2=200, and with a 2.5 mV sweep step in place of 5 mV; with vbn and vbp taken
from the bias through unity-gain controlled sources the sweep stopped at its first point.

Cause: not known in full. The point that fails is the bias_cgm's (a beta multiplier with a
start-up, two stable states without it), whose Newton iteration does not converge from the
previous point's solution there; the pumps' gates draw no DC current from it.

Fix: `.options rshunt=1e10` in the bench (0.07 nA at most on a node at 0.7 V): every point of every
M converges at tt, ss_hot and ff_cold. At tt, where the bench runs without it too, the shunts
move Icp and the worst mismatch by less than 0.01 % but add about 0.1 nA to the leakage read on
the copy with both switches off (0.11 nA with them, 0.004 nA without, M = 8).
