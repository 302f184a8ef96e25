# bandwidth_typical at 9.86 MHz at tt with the ring's replica at 6 units

## Seen
`.ci/run` on a clean clone of commit d69e777 (2026-12-20; the model from block runs on the transistors):
bandwidth_typical 9.864 MHz at tt against 7.2 to 8.8 MHz. The typical case (N = 16 in the band that
the logic's search picks): band 11 at 0.3678 V, kvco 2.468 GHz/V (held steps), icp 55.50 uA. The model
bench at tt on 5b7e926 (the same filter, R1 5.1k, C1 79p, C2 0.8p, and bias_cgm's N6 at 5 units;
signoff sim in a clean clone, build/w_model/m3) had given 8.047 MHz: band 11 at 0.3215 V, kvco 2.211
GHz/V, icp 51.57 uA.

## Cause
Commit e91ab65 took the ring's replica N6 from 5 to 6 units (the tails' current down about 9 % at tt,
for the pushing at ss_hot: 0.053 against 0.149 %/% at the lock points) and grew vbn's other users to
match (the pump's N17 4 -> 5 units). Band 11's lock point at tt moved up by 46 mV into a steeper part
of its curve (kvco +12 %) and the pump's current rose by 7.6 %: icp x kvco +20 %, the bandwidth with it.
The filter had been chosen on 5 units.

The filter search (python3 model/small_signal.py --design on that run's tt, ss_hot and ff_cold folders)
found no R1, C1, C2 that meets bandwidth_typical, bandwidth_least and jitter_peaking together: its best
(R1 4.35k, C1 87.8p, C2 4.1p) gives 8.04 MHz at tt but least 3.91 MHz (ff_cold, N = 10, band 2 at
0.155 V, kvco 0.81 GHz/V) and peaking 1.534 dB; as built the least is 4.246 MHz. The spread of
icp x kvco / N over the cases, not the filter, sets it.

## Fix (commit 1797781)
N6 back to 5 units, N17 to 4, the out_buffers' tails to 2 units of 5 fins, with the band rule (7 / 9)
and the tt and ss_hot tables of those runs. The pushing at the lock points at ss_hot is then 0.1487
%/% (met, limit 0.25; signoff sim vco in a clean clone of cb525b7). The model bench at ff_cold, the
oscillator bench at ff_cold and the loop bench at ss_hot on this tree were run after the change
(the README's results name the runs). Narrowing the gain's spread (the varactor's low-control end and
the band plan) is what would let a lower ring current and the bandwidth rows hold together.
