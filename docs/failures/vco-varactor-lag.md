# Oscillator bench: AC-coupled varactor gates lag a moving vctrl

Seen: the first staggered varactor (gates coupled to the ring's outputs by Cc, biased from vdd through
R = 3.3 Mohm / nfin, a gate time constant R (Cc + Cgate) of about 1 ns) tuned as designed in the unit
ramp bench (benches/unit/vco_ramp.sp, held points 4 ns apart), but the oscillator bench
(`signoff sim signoff/avrin.toml vco --corner tt`, run folder tree with that varactor, 2026-12-19) stopped
at band 0: the f_hi hold, which starts 0.5 ns after the control ramp's top, drifted by 6.1e-4 of the
frequency between its halves (at most 3e-4).

Cause: the gate is coupled to vctrl by the varactor's own capacitance. During a ramp of rate r it sits
r R Cgate away from its bias and relaxes with R (Cc + Cgate) once the ramp stops; the lag is r R Cgate
whatever Cc is, and R Cgate is also the slice's Q over omega. A DC-coupled varactor (the gate on the
output) has no such lag, but its bias is then the outputs' common mode, vdd - 0.2 V, which puts every
threshold flavour's step in the lower half of the control range: the top quarter stays dead.

Fix: R = 1.1 Mohm / nfin, a time constant of 0.33 ns at most. In the same bench band 0's f_hi then
drifted 1e-5 at tt; over all bands the f_hi hold drifted 2.6e-4 at most at tt, 2.95e-4 at ss_hot (band
5) and 1.0e-4 at ff_cold (vco_ramp_check.csv of the three runs of the final design): met, with little
margin against 3e-4. The lag also leaves the averaged ramp below the held points by up to 1.6e-3 of f
(tt), 9.6e-4 (ss_hot) and 7.3e-3 (ff_cold) at mid control, against 5e-4 with the DC-coupled pair; a
longer turn (T_TURN) and a slower ramp in the bench's settings would take both down. The cost is the slices' Q (about 3 at 1.7 GHz, 8 at 5 GHz).
For the loop the lag is a pole-zero pair near 500 MHz and 1 GHz, far above the loop's third pole.
