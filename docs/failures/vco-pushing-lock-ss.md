# Supply pushing at the lock points, ss_hot: 0.27 %/% at N = 12 against 0.25 (open)

## Seen
The oscillator bench's lock points (`signoff sim signoff/avrin.toml vco --corner ss_hot` on commit
4ba21e0, transistors; vco_lock_push.csv): at each ratio the band that the logic's search picks on the
bench's own curves, the control where that band's parabola through f_lo, f_mid, f_hi reaches
N x 250 MHz, and there vdd -1 % and +1 %, each from its own operating point:

| N | band | vctrl (V) | f there / target | pushing (%/%) |
|---|---|---|---|---|
| 10 | 8 | 0.3271 | -1.5e-4 | 0.2179 |
| 12 | 11 | 0.1995 | +1.3e-3 | **0.2677** |
| 14 | 12 | 0.3308 | -2.1e-5 | 0.2160 |
| 16 | 13 | 0.4101 | +2.4e-3 | 0.2062 |
| 18 | 14 | 0.4271 | +3.0e-3 | 0.2086 |

pushing_lock (the worst) is 0.2677 %/% against supply_pushing_lock's 0.25. On commit 7852a06 (the
operating points without a node shunt in the run, and the pump's and bias's arrays as instances of
multiplicity m) the same bench read 0.2176 / 0.2687 / 0.2155 / 0.2060 / 0.2075 at the same bands,
N = 12 at 0.1988 V: pushing_lock 0.2687, the miss is not the shunt's. The same run's pushing at mid
control (0.3325 V) is 0.2295 at worst (band 0) and 0.2150 in band 11: the lock point N = 12 sits 0.13 V
below mid control in the flat low end of band 11, where the pushing is 0.053 %/% higher than at mid
control in the same band. The N = 12 pair ran with a node shunt of 1e8 Ohm (1e9 and 1e10 each failed
one of its operating points); the mid-control pairs that ran at 1e8 (bands 1, 2, 5, 10, 13) lie on the
smooth run of their neighbours' pushing within 0.001 %/%, so the shunt does not make the miss.

## Cause
The ring's own supply sensitivity at ss_hot: the tail's cascode has little headroom there
(docs/failures/vco-ss-pushing.md), and the mid-control row, met with 8 % margin, does not show how the
pushing grows toward the low end of a band's control range, where the loop locks at N = 12. Which of
the ring's terms grows there (the tail current's move with vdd, or the varactor's response to the
outputs' common mode) was not separated in these runs.

## Fix
Open: the tail's headroom at ss_hot (the ways listed in docs/failures/vco-ss-pushing.md). The row
stands in signoff/pending with this figure until then.
