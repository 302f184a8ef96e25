# Loop filter: the varactor's capacitance on vctrl and R3 took the peaking over 1.5 dB

## Seen
On the staggered, band-switched varactor (commit 7c70b63) the model bench measured 340 to 760 fF on
vctrl (the slices' channels; the ramp runs' control current, `signoff sim signoff/avrin.toml model` at
tt, ss_hot and ff_cold on the tree of cc0d10d). With the first cut's R3 of 4.8 kOhm, the design search
over those three folders (model/small_signal.py --design, small signal) found no filter meeting the
four rows with C1 under about 150 pF at the pump's 101 uA: peaking 1.6 to 2.5 dB at C1 = 60 to 100 pF
where the gain is least (model, calculated on those runs); its best needed C1 = 183 pF, C2 = 7 pF.

## Cause
R3 with C3 plus the oscillator's capacitance is the third pole: 4.8 kOhm x 0.5 to 1 pF is 33 to 66 MHz,
only 4 to 8 times the 8 MHz bandwidth, and its phase lag lowers the margin most where the loop gain is
least; C1 then has to grow to damp the loop.

## Fix
R3 = 1.0 kOhm (the pole at 170 to 330 MHz; the reference spur, -58 dBc at worst before against -35,
keeps most of its margin), and the pump's current halved (its mirror diode 32 fins: 52.5 uA at tt), so
that the same loop needs half the capacitance: R1 4.2k, C1 87p, C2 3.5p (the search's least margin
0.149 on the three folders with the pump scaled). The model bench then gave bandwidth 7.62 MHz at tt,
least 4.77 MHz (ff_cold), most 8.29 MHz (ff_cold), peaking 1.43 dB at worst (ss_hot) (`signoff sim ...
model --corner C` on the tree of commit 29a3980, model from transistor block runs).
