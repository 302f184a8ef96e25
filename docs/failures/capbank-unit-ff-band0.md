# ff_cold, N = 10: band 0 one count from a failed calibration after the bias of 6342bd6

## Seen
The oscillator bench at ff_cold on commit 6342bd6 (`signoff sim signoff/avrin.toml vco --corner ff_cold
--out build/h_push/vco2_ff`, transistors, 2026-12-21): band 0, the only band that holds 2.5 GHz there,
runs at 2.72 GHz at the bias's vmid (0.3827 V) and counts 69 of 64 (floor(64 x 2.72 / 2.5)). The rule
(rtl/avrin_params.svh) keeps a fast candidate while its error by the count, 5/64 = 7.8 %, is under
BAND_DOWN_PCT, 8: one more count (70, 9.4 %) is a failed calibration. On the bias before (ae78a09) band 0
counted 68; the model bench's cold start there once counted one more than the settled count while vctrl
still fell toward vmid (the rule's note in rtl/avrin_params.svh), and failed at 7 % for it.

## Cause
The replica feed of 6342bd6 (docs/failures/vco-tail-corner-rise.md) holds the stage current from tt to
ss_hot by a share of ~1/R current, which rises at ff_cold where R is 15 % low: a stage draws 544.0 uA
there against 494.2 before (+10 %), and band 0 runs about 2 % faster (band_low 2.3717 against 2.337 GHz).

## Try: the bank's unit capacitor 6.0 -> 6.2 fF (commit 98d0001)
The bank's capacitors are on in band 0 and off in band 15: a larger unit lowers the low bands most and
leaves the top band (band_high at ss_hot) nearly where it was. About 136 fF load a node in band 0 at
ss_hot (its frequency against band 15's, 1.571 against 4.659 GHz, with the bank's 90 fF on, calculated),
so 3 fF more is about 2 % of band 0's load, for about 1.5 to 2 % of its frequency (an estimate).

Figures: see "Runs" below.
