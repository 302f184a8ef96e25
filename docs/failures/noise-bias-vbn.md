# Random jitter: bias_cgm's noise on vbn sets it (model, estimate)

## Seen
The whole run of the noise estimate (benches/lib/noise.tcl through a development command bench at
tt, `signoff sim` on the tree of this note's commit, 2026-12-19; loop parameters from a development parameter folder, kvco 3.2 GHz/V at band 11, vctrl 0.360 V, icp
101 uA, bandwidth 19.5 MHz) gave rj_ps = 13.0 (an estimate) against the specification's 4 ps: 98 % of the
variance from the bias, 1.6 % from the ring, 0.2 % from the filter, 0.02 % from the pump. Its parts
(transistors, same run): vbn's noise from bias_cgm's .noise is 80 nV/sqrt(Hz) white from 1 to 100 MHz
(1 uV/sqrt(Hz) at 1 kHz); the ring moves 9.15 GHz/V with vbn (a 2 mV step of vbn in the ISF run, 4.004 GHz);
the free-running ring alone is -82.2 dBc/Hz at 1 MHz (white part -83.8), 11.0 dB above the ring bound
7.33 kT/P at its 1.47 mW.

## Cause
vbn drives the ring's four tails and cascodes directly, with no filtering: 80 nV/sqrt(Hz) times 9.15 GHz/V
is 730 Hz/sqrt(Hz) of frequency noise, -66 dBc/Hz at 1 MHz, 16 dB above the ring's own noise, and it is
white up to about 100 MHz, so the loop (19.5 MHz here, 8 MHz as specified) removes only the part below its
bandwidth. A constant tail current fixes the swing, but the frequency still follows it (the outputs'
common mode, vdd - I R/2, is the varactors' bias, and the pair's gm moves the delay).

## Fix (not made here: the bias and the vco are other blocks)
Filter vbn where it enters the ring: a series resistor and a capacitor to vss at the tails' gates (the
tails draw no DC gate current), with its pole far below the loop's bandwidth, e.g. 200 kOhm and 5 pF
(160 kHz): the white part above the pole falls by 20 dB a decade, about 34 dB at 8 MHz, which brings the
bias's share under the ring's: the same budget with vbn's spectrum put through a 160 kHz first-order
pole (the same runs, a what-if of the model, not a circuit that was simulated) gives rj_ps = 1.84, the ring
78 %, the filter 11 %, the bias 10 %. Its flicker below the pole stays, and the loop removes it. The noise run is
then repeated at tt (the same proc) and the README's figure taken from it.

## Later
The filter of this fix was built (500 kOhm and 2 pF with a start-up bypass, commit 935a74a; the
estimate with it, a development parameter folder: 1.93 ps) and withdrawn: its DC drop from the vbn
users' gate leakage moved the ring's bias with temperature and with the load, and the loop bench's
start at ss_hot with it (docs/failures/bias_vbn_filter.md). The bias's noise sets random jitter again.
A second filter, 50 kOhm and 10 pF (318 kHz at tt) with the start-up bypass and a follower of 12 fins,
keeps the DC drop ten times smaller (commit 1b7f8fa; cells/bias_cgm.md). The model bench at tt on that
tree (`signoff sim signoff/avrin.toml model --corner tt`) gave rj_ps = 3.45 (an estimate): the ring
73.6 % of the variance, the bias 23.5 %, the loop filter 2.2 %.
