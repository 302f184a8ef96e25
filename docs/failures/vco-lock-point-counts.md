# The oscillator bench judged pushing at lock points the loop does not use

## Seen
The oscillator bench's lock points (benches/vco.tcl; the .ci/run of d4e15a0, transistors) took each
ratio's band by the logic's rule on counts made from the bench's own parabolas (each band's curve
through f at 0.15 V, mid control and vdd - 0.15 V) read at vmid. At ss_hot, N = 14, these counted band
11 at 61 and band 12 at 67, and the rule took band 11 (0.416 V); the loop's own search, on the loop
fixture's held runs at vmid 0.3035 V, counts 60 and 66 there and took band 12 (0.184 V, 34 mV above
the control range's end). supply_pushing_lock was judged in band 11.

## Cause
Two differences, each a few 1e-3 of f, that a count boundary turns into a band: the parabola through
three points against the curve at vmid, and the decks: the oscillator bench loads the ring with the
divider's out_buffer alone, the loop fixture (as the PLL, spice/pll.spice) with both out_buffers and
the clock root on clk_out. At vmid the fixture read 0.15 to 0.25 % below the bench's parabola in the
bands the loop uses (ss_hot bands 4, 8, 12, 13; tt bands 4, 11; ff_cold band 7), 0.9 % in ff_cold's
band 15 (the loop fixture's runs of the .ci/run of d4e15a0 against the same run's vco_bands.csv).

## Fix
The bench takes each ratio's band from the loop fixture's held runs at the bias's vmid
(::avrin::fixture::bias_vmid, then ::avrin::fixture::band_search_targets): one held run a code serves
every ratio (the count at vmid depends on the code alone), and only the codes the five searches visit
are run, side by side. The control on that band is still the bench's parabola's root, checked by the
supply pair's own f there (within 1 %, corrected once). The kit buffer of the clock root is in the
bench's cells for it (signoff/avrin.toml). Figures before and after: rtl/README.md ("Margins") and the
runs named there.
