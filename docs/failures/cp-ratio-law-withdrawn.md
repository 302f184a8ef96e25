# The pump's current set by the ratio: withdrawn once the varactor follows the band

## Seen
The pump's current was made to fall as 1/M with the divider's ratio pins (a mirror diode of 4 M fins
switched by m0..m3; Icp x M within 1 % over M = 5..9 at every corner, cp_dc.sp stepped over M), to
hold the loop gain Icp Kvco / N while the oscillator's gain over f rose with the band. The same day the
varactor was redesigned with slices switched with the bank's bits (cells/varactor.md, commit 7c70b63),
so that Kvco/f holds from band to band. On that varactor the model bench at tt (`signoff sim
signoff/avrin.toml model --corner tt`, model from transistor block runs, with the 1/M pump) gave the
greatest bandwidth at N = 10 (band 5) and the least at N = 18 (band 13), the loop-gain spread 1.84.

## Cause
At lock f = N x 250 MHz, so the loop gain is Icp Kvco / N = Icp (Kvco / f) 250 MHz: the ratio cancels.
With the new varactor, Kvco/f at the lock points no longer rises with N (tt: 47 to 64 %/V over N = 10
to 18 and every band that holds the target, from the oscillator bench's ramp curves of that commit; no
trend with N), so a pump current of 1/M put the 1.8 spread of the ratios back into the loop gain.

## Fix
The pump is again the one of a fixed current (its mirror reference into a fixed diode; ports up upb dn
dnb vbn vbp out vdd vss, as blocks.md has them): the commit that made it follow the ratio and its
follow-ups are reverted. The gain follows the band through the varactor alone (cells/varactor.md).
