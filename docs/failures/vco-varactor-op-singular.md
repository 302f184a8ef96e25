# Oscillator bench: singular matrices in the operating point with shared varactor straps

Seen: with all varactor devices of a cell on one drain net and one source net (two 10 ohm straps to
vctrl for the cell), the oscillator bench's first band needed three shunt values before its operating
point converged without "singular matrix" warnings (the fixture counts a warning as a failure and
retries with the next shunt), and the next band failed its first shunt too. An operating point of the
bench's deck at vctrl = 0.15 V (rshunt 1e9, a scratch deck of the same netlist, not kept) warned in 7 of
the 16 bands at tt, at the devices' internal nodes (#t, #di) and at the slices' gates.

Cause: not isolated. The warnings come from ngspice's gmin stepping, which starts when the first Newton
solve fails; many parallel devices with drain and source at one voltage make that first solve harder.
The cell of the single varactor pair (a strap pair a device) warned in 2 of 16 bands in the same deck.

Fix: a strap pair of its own for every device (drain and source nets with 10 ohm each to vctrl, as the
single pair had). The same operating point then warned in 0 of 16 bands at tt and ff_cold and in 3 of
16 at ss_hot (one at the divider stage's node); the fixture's retries cover those.
