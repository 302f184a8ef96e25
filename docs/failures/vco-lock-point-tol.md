# The oscillator bench stopped at ff_cold's first lock point: the parabola missed the curve near band 0's bottom

## Seen
`signoff sim signoff/avrin.toml vco --corner ff_cold` on the ring of commit e91ab65 (the tail stack at
half the current density, bias_cgm's N6 at 6 units; transistors, 2026-12-20, a clean clone): the 16
bands ran, then the bench stopped at N = 10: band 0 at the parabola's 0.3059 V ran 1.18 % below 2.5
GHz, past LOCK_TOL (1 %). Every oscillator row at ff_cold had no value. On the ring before (5a5886f)
the same point sat at 0.330 V, 0.51 % off.

## Cause
A lock point's control is the root of the parabola through the band's three held points (f_lo,
f_mid, f_hi). ff_cold's N = 10 can use only band 0 (its count is 67 of 64 at vmid), and there the
target lies in the curve's bend near the range's bottom, where a parabola through three points 0.2 V
apart misses the curve by some tens of mV: the curve's own root is near 0.326 V (the bench's run_push
at 0.326 V gave 2.5105 GHz, +0.4 %; docs/failures/vco-pushing-lock-ss.md).

## Fix (commit 5bedde5)
A point further than LOCK_TOL from its target gets one correction, lock_correct in
benches/lib/vco_ramp.tcl: a Newton step from the measured frequency with the parabola's slope, and its
supply pair again at that control; still further is an error, as before. Tests in
tests/test_vco_lock.tcl (the step, its sign, a factor 2 of the slope, the range, garbled inputs). The
whole bench at ff_cold with the fix was first run in the .ci/run of the tree that carries it.
