# varactor: MOS varactor pair, the fine tuning inside a band

Ports: `outp outn vctrl vdd vss` (blocks.md's order). One pair sits on each of the four ring stages'
outputs (`spice/vco.spice`).

## Topology

```
 outp --| gate   N1 nmos_slvt l=60n 160 fins   drain d1 -- R3 10 ohm -- vctrl, source s1 -- R1 10 ohm -- vctrl, body vss
 outn --| gate   N2 nmos_slvt l=60n 160 fins   drain d2 -- R4 10 ohm -- vctrl, source s2 -- R2 10 ohm -- vctrl, body vss
 C1..C4: cwire from s1, s2, d1, d2 to vss
```

An inversion-mode MOS capacitor: its gate is the ring's output, its channel (drain and source) is on
vctrl. Vgs = Vout − vctrl = (vdd − I·R/2) − vctrl. At low vctrl the channel is inverted and the
capacitance is large (slowest); at high vctrl it is depleted and small (fastest): the gain is positive,
as the contract asks. The outputs' common mode is vdd − I·R/2 and vctrl is held to vdd by the loop
filter, so Vgs does not move with vdd: the varactor adds no supply pushing of its own (0.03 %/% for the
whole ring with the stand-in bias, tt).

## Sizes and why

| item | size | reason |
|---|---|---|
| device | nmos_slvt | the lowest threshold: its C-V step (Vgs about 0.1 to 0.35 V) falls inside the range that vctrl sweeps, Vgs from about 0.37 V (vctrl = 0.15 V) to about 0 (vctrl = vdd − 0.15 V) at tt. |
| l | 60n | three times the minimum length: the channel capacitance grows with l, the fixed overlap part does not; the capacitance ratio is about 6 (1.43 to 0.23 fF for 10 fins at tt). |
| nfin | 160 a side | The tuning range must exceed one bank unit by a third (25 % overlap) at every corner. The gate capacitance differs by process: for 10 fins, 1.10 fF at SS/125 C and 1.96 fF at FF/−40 C against 1.43 fF at TT. With 100 fins the overlap was 34 % at tt but a gap (−15 %) at ss_hot; 160 fins give 28.5 % at ss_hot, 58 % at tt and 81 % at ff_cold (see docs/failures/vco-varactor-spread.md). |
| R1..R4 | 10 Ω ·rscale each | straps of the source (R1, R2) and of the drain (R3, R4) to vctrl: with drain and source on one node, ngspice's operating point met singular matrices at the devices' internal nodes (docs/failures/vco-varactor-singular.md). Source and drain straps in parallel give 5 Ω a device, against 2.6 kΩ of reactance (10 fF, 6 GHz): the Q stays above 200. |
| wire loads | cwire on s1, s2, d1, d2 (C1..C4) | the four local nets. |

## Gain (kvco) at tt, benches/vco.tcl with bias_cgm

From end to end of the control range, 0.49 GHz/V (band 0) to 5.3 GHz/V (band 15): the varactor's
capacitance step is the same in every band, so the frequency step grows with f² (its share of the load
times f). Near 4 GHz (bands 11 and 12) it is 2.1 to 2.6 GHz/V. It is positive in every band, and the
frequency at mid control lies between the two ends in every band, but the gain is not constant over
the range: the C-V step sits in the lower half of vctrl's range, so the gain from 0.15 V to vdd/2 is
about 2.5 times that from vdd/2 to vdd − 0.15 V (band 12: 3.7 and 1.6 GHz/V). Only the two ends and
the middle were simulated per band. These figures are from before the cap bank's off bits got their
bias resistors; at the present tt lock point (band 11, vctrl 0.359 V) the local gain is 3.2 GHz/V
(transistor runs around that point, cells/loop_filter.md).

## What was simulated

- Small-signal C-V of single devices (slvt and lvt, l = 20n, 60n, 100n) at tt, ss_hot and ff_cold.
- In the ring: the band tables at the three corners with the stand-in bias; benches/vco.tcl.
- Not simulated: the varactor's noise (vctrl noise to frequency is kvco times it) and its Q alone.
