# The model's cold start failed calibration at ff_cold, N = 10, with the ring's replica back at 5 units

## Seen
`signoff sim signoff/avrin.toml model --corner ff_cold` on commit 1797781 in a clean clone (2026-12-20;
the model from block runs on the transistors): "cold start failed: N = 10: calfail", band 0 at the
search's end. The other four ratios locked (2.71 to 3.11 us). The `.ci/run` of d69e777 (the replica at
6 units, a slower ring at ff_cold) had locked all five, 3.239 us the longest.

## Cause
At ff_cold only band 0 holds 2.5 GHz, and it is fast at vmid: on the model's curve it counts 68 of 64
at the settled vmid (6.25 %), just under the rule's BAND_DOWN_PCT of 7. In the cold start the search
counts while vctrl still falls toward vmid (the filter's preset from vdd takes about 1.2 us at ff_cold,
cells/loop_filter.md, longer than BIAS_WAIT's 1.024 us), so band 0 counts faster than that and the rule
refuses it: calibration fails.

## Fix (commit 4b48288)
BAND_DOWN_PCT 8. A copy of the failed run's cold-start deck with the logic compiled at 7, 8 and 9:
calfail at 7, locked at 3.46 us at 8 and at 9. On the oscillator bench's curves at the three corners
8 makes the same band choice as 7 at every ratio (calculated, rtl/avrin_params.svh's comment). The
model bench at tt and ff_cold was run on 4b48288 afterwards (the README's results name the runs).
Left: the search still starts before vctrl has settled at ff_cold; a longer BIAS_WAIT would cost the
cold start about 1 us at every corner (3.55 us at ss_hot, against 4).
