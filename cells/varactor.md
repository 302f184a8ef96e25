# varactor: the fixed part of the fine tuning, AC-coupled MOS varactor slices

Ports: `outp outn vctrl vcm vdd vss`: blocks.md's order, with vcm before vdd, bias_cgm's replica level for
the cm-biased slices' gates (blocks.md lets bias_cgm add that output, its user taking it as a port). One cell sits on each of the four ring stages'
outputs (`spice/vco.spice`). The other part of the fine tuning, the slices switched with the band bits,
is in `cap_bank` (cells/cap_bank.md); the two are sized together.

## Topology (one side; outn's side is the same with N7..N12)

```
 outp --| Cc = 0.15 fF x nfin |-- g --[ R = 1.1 Mohm / nfin ]-- bias (vdd, or vcm)
                                  |
                          gate of Nk (nmos l=60n), drain dk -- 10 ohm -- vctrl, source sk -- 10 ohm -- vctrl, body vss
 slices:  N1 slvt 56 fins, N2 lvt 32, N3 rvt 64, N4 sram 24     bias vdd
          N5 rvt 68 fins,  N6 sram 58                           bias vcm
 vcm: port, bias_cgm's replica of the outputs' common mode (vdd - I R/2), held to vdd by 10 pF
 cwire on every gate and every strap net (vcm's at the level where it is local)
```

An inversion-mode MOS capacitor whose channel (drain and source) is on vctrl and whose gate is coupled
to the ring's output. Its DC is Vgs = Vbias − vctrl: low vctrl inverts the channel (large
capacitance, slow), high vctrl depletes it (small, fast): the gain is positive. Each slice's C-V step is
a tanh about 0.1 V wide at its threshold; the slices put their steps at different points of the control
range, so that their sum rises evenly from 0.15 V to vdd − 0.15 V:

- bias vdd, Vgs = vdd − vctrl: steps (small-signal C-V at tt, l=60n, half the capacitance step) at
  vdd − vctrl = 0.21 V (slvt), 0.25 (lvt), 0.31 (rvt), 0.39 V (sram), the upper part of the range;
- bias vcm, Vgs = vdd − I·R/2 − vctrl, 0.2 V later: 0.51 V (rvt) and 0.59 V (sram), the lower part.

Neither bias moves much against vctrl when vdd moves: vctrl is held to vdd by the loop filter, the bias
vdd is vdd, and vcm is vdd − I·R/2 of bias_cgm's replica (a cascoded tail on vbn through RV from vdd,
cells/bias_cgm.md), whose current holds with vdd because its cascode has the headroom that the ring's
lacks at ss_hot. Until commit b5d350a the cm slices took their bias from the ring's own outputs (cm, the
midpoint of 200 kΩ from outp and from outn): at ss_hot, where the ring's current moves 0.74 % for 1 % of
vdd, cm fell 1.77 mV against vdd for 1 % of vdd, which lowered those slices' Vgs and added to the
pushing at low control; vcm moves 0.36 mV there (benches/unit/ring_tail.sp, transistors; the figures and
the oscillator bench's runs: docs/failures/vco-varactor-cm-bias.md). cm was also a slow node in the
control path (vctrl reached it through the channels' capacitance: a doublet near 10 to 30 MHz); vcm is
held to vdd by 10 pF, so every slice's gate now lags only by its own R·(Cc + Cgate).

A gate coupled through Cc cannot take its DC from the output, which sits 0.2 V below vdd at every
threshold flavour's reach: with DC-coupled gates (the first design, one slvt pair of 160 fins) every
step falls in the lower half of the range and the top quarter was dead (2 to 5 %/V at tt, transistor
ramp of the CI run of commit 6086f23).

## Sizes and why

| item | size | reason |
|---|---|---|
| l | 60n | three times the minimum: the channel's capacitance outweighs the fixed overlap (ratio about 6.5 at tt, 0.23 to 1.5 fF for 10 fins). |
| flavours and fins | table above | chosen with a fitted model of the ring (the ramp tables of the CI run of commit 6086f23 give each band's fixed capacitance and delay constant; the slices' small-signal C-V at each corner, averaged over the gate's swing) for the least spread of Kvco/f at the points where the bands hold N × 250 MHz at tt, ss_hot and ff_cold, with 25 % band overlap and the coverage kept; then simulated (below). |
| Cc | 0.15 fF ·cscale a fin | about the slice's largest capacitance at tt. The series pair's capacitance saturates at Cc, an ideal capacitor that follows cscale like the ring's other loads, while the gate capacitance spreads much more over the corners (1.10 fF at ss_hot, 1.96 fF at ff_cold, against 1.43 fF at tt for 10 fins inverted): a Cc near the device's capacitance halves the corners' effect on Kvco/f (model: ss_hot to ff_cold 2.4 times with Cc large, 1.35 with Cc equal). |
| R | 1.1 MΩ / nfin ·rscale | the gate's time constant R·(Cc + Cgate) is 0.33 ns at most, so the gates follow a moving vctrl within the oscillator bench's 0.5 ns holds (with 3.3 MΩ / nfin, 1 ns, the bench's f_hi hold drifted 6e-4: docs/failures/vco-varactor-lag.md). R·Cgate sets the slice's Q, about 3 at 1.7 GHz and 8 at 5 GHz (calculated). For the loop the gates' lag is a pole-zero pair near 0.5 to 1 GHz. R's noise reaches the frequency through the slices' gain (not simulated; the model's budget should carry it). |
| vcm | a port (bias_cgm's replica level) | the cm slices' gates draw no DC current; the level is made once for the four varactors in bias_cgm (RV 5.19k ·rscale, CV 10 pF across it): vcm 0.5043 / 0.4314 / 0.5620 V at tt / ss_hot / ff_cold against the balanced stage's cm 0.5045 / 0.4402 / 0.5616 (ring_tail.sp on 6342bd6; 20 mV under cm at ss_hot on b5d350a's feed). The 200 kΩ pair from the outputs that it replaces loaded each output by 0.4 % of the stage's load conductance; that load is gone. |
| straps | 10 Ω ·rscale, a drain and a source strap a device | with all devices on one drain and one source net, the bench's operating point met singular matrices in 7 of 16 bands at tt; a strap pair a device gave none (docs/failures/vco-varactor-op-singular.md). 5 Ω a device against kilohms of reactance. |
| wire loads | cwire on every gate and strap net | the local nets; vcm, a port, carries its cwire where it is local (pll.spice, the benches). |

## Gain

Kvco/f (%/V) over the control range, each of 8 equal slices from 0.15 V up, from the oscillator
bench's tuning curves (vco_ramp.csv of `signoff sim signoff/avrin.toml vco --corner tt`, `ss_hot`,
`ff_cold`, run folder of this design, 2026-12-19, the tree of commit 7c70b63: the ring before the tail
stack of cb525b7 and the bias of 1ed66ed, so its frequencies are not the present ring's; not rerun here;
transistors, schematic with wire loads):

| corner | band | f (GHz), vctrl 0.15 V to vdd − 0.15 V | Kvco/f (%/V), 8 slices from 0.15 V up |
|---|---|---|---|
| tt | 0 | 1.796 to 2.163 | 39 38 47 53 52 48 49 47 |
| tt | 5 | 2.324 to 2.847 | 47 40 49 56 56 54 53 51 |
| tt | 10 | 3.263 to 4.067 | 56 46 51 57 61 60 57 53 |
| tt | 15 | 5.166 to 6.622 | 73 54 53 58 67 71 66 55 |
| ss_hot | 0 | 1.450 to 1.649 | 30 30 35 39 39 38 37 35 |
| ss_hot | 5 | 1.899 to 2.192 | 37 33 38 42 43 42 41 39 |
| ss_hot | 10 | 2.711 to 3.176 | 43 37 40 44 47 47 45 43 |
| ss_hot | 15 | 4.410 to 5.277 | 54 43 43 46 52 55 52 47 |
| ff_cold | 0 | 2.258 to 2.926 | 43 43 60 76 68 58 65 64 |
| ff_cold | 5 | 2.880 to 3.809 | 54 45 62 77 75 66 67 68 |
| ff_cold | 10 | 3.957 to 5.352 | 64 52 64 80 81 75 71 68 |
| ff_cold | 15 | 6.029 to 8.456 | 82 64 72 81 89 90 80 65 |

At the points where a band holds N × 250 MHz (N = 10, 12, ..., 18; 45 points over the three corners),
Kvco/f is 40.6 to 80.6 %/V: within ±33 % of 60.6 %/V (the slope over ±25 mV of the curve). With the
single DC-coupled pair it was 2.4 to 161 %/V at those points (the CI run of commit 6086f23's curves), the
top quarter of every band dead. At tt the logic's search (rtl/avrin_band_search.sv's rule) picked band 11
for 4 GHz, which held it at vctrl 0.382 V with Kvco/f 62 %/V, 2.49 GHz/V (3.16 GHz/V at 0.360 V before),
on that ring. On the present cells N = 16 locks in band 11 at 0.321 V at tt, band 13 at 0.227 V at
ss_hot and band 7 at 0.424 V at ff_cold (benches/unit/vco_lock_op.sp, below).
The ramp's curve lies below the held points by up to 7.3e-3 of f at mid control at ff_cold (1.6e-3 tt,
9.6e-4 ss_hot; vco_ramp_check.csv): the gates' lag behind the fast ramp, left over by the averaging of
the up and down passes.

The capacitance on vctrl (the channels' to the gates, held by their bias resistors at low frequency):
340 to 755 fF at tt (small-signal at 10 MHz, balanced operating point, bands 0, 8 and 15, vctrl 0.15 to
0.55 V, a scratch deck of the oscillator bench's circuit; the single pair's gave 93 to 229 fF). It sits on
vctrl beside the loop filter's C3.

## Operating points and limits (transistors)
benches/unit/vco_lock_op.sp (`make unit DECK=benches/unit/vco_lock_op.sp CORNER=C`, the tree of commit
8a2a11c, whose cells are those of the `.ci/run` of 96bf676, 2026-12-21): bias_cgm, the vco, both
out_buffers (the divider's one on div2_tspc); the band by the logic's rule at vmid, vctrl where the ring
runs at 4 GHz; then 12 ns transients from the ring's start, figures from 7 ns on, stage 4's varactor.

- The cm-biased slices (N5, N6, N11, N12) took their bias from the ring's own outputs on that tree
  (cm, the midpoint of the two 200 kOhm resistors from outp and outn: the outputs' common mode, which
  follows the tail current and carries their even harmonics). cm's mean at the lock point: 0.505 / 0.422
  / 0.577 V at tt / ss_hot / ff_cold. Since b5d350a they take bias_cgm's vcm (above); this deck was not
  rerun on it.
- The vdd-biased slices' gates (N1..N4, N7..N10; the bank's switched slices are vdd-biased while their
  bit is low) sit at vdd through R and are coupled to the outputs through Cc, so they swing above vdd.
  Their peak against the body (vss):

| case | tt (vdd 0.70 V) | ss_hot (0.665 V) | ff_cold (0.735 V) |
|---|---|---|---|
| lock point (band 11 / 13 / 7): N1 slvt / N2 lvt / N3 rvt / N4 sram (V) | 0.760 / 0.762 / 0.767 / 0.777 | 0.744 / 0.745 / 0.748 / 0.752 | 0.777 / 0.782 / 0.793 / 0.805 |
| band 0 at vctrl 0.15 V: N1 / N4; the bank's slices' largest (V) | 0.760 / 0.764; 0.764 | 0.746 / 0.751; 0.752 | 0.775 / 0.777; 0.778 |
| band 15 at vctrl vdd - 0.15 V: N1 / N4 (V) | 0.780 / 0.792 | 0.760 / 0.773 | 0.800 / 0.809 |

  (These rows: ae78a09's cells. On 4a2a107, with band 0's own pair in the bank, band 15 at vdd - 0.15 V
  reads 0.792 / 0.766 / 0.816 V for N4 at tt / ss_hot / ff_cold: vco_lock_op.sp, docs/operating-points.md.)
  At ff_cold the gates reach 0.809 V against their body, 10 % over the highest supply (0.735 V) and 16 %
  over the nominal 0.7 V. outn's side (N7, N10) read the same within 0.1 mV. The gate to channel is less
  (the channel sits at vctrl). docs/operating-points.md has these with the other cells' limits.

### The gates' peaks against the supply (benches/unit/varactor_peak.sp)

`make unit DECK=benches/unit/varactor_peak.sp CORNER=C`, transistors, the cells of ae78a09 (this
cell): bias_cgm, the vco, both out_buffers, div2_tspc; every stage's varactor and bank, both sides;
bands 15, 8, 7 and 0 at vctrl 0.15 V and vdd - 0.15 V, 7 to 12 ns of a transient from the ring's start.
The largest Vgb (gate against the body, vss) of the 32 vdd-biased slices:

| case | tt (vdd 0.70 V) | ss_hot (0.665 V) | ff_cold (0.735 V) |
|---|---|---|---|
| band 15, vdd - 0.15 V | 0.793 | 0.774 | 0.810 |
| band 8, vdd - 0.15 V | 0.790 | 0.772 | 0.808 |
| band 0, vdd - 0.15 V | 0.788 | 0.771 | 0.805 |
| band 0, 0.15 V | 0.764 | 0.751 | 0.778 |

  (ae78a09's cells. varactor_peak.sp on 4a2a107, the eight cases at nominal vdd: the vdd-biased slices
  0.793 / 0.766 / 0.818 V at most, the bank's 0.791 / 0.766 / 0.816 V, the switches' gate to xp or xn
  0.709 / 0.676 / 0.742 V, |Vgs| and |Vgd| 0.631 V at most; docs/operating-points.md, whose note says
  that the deck's supply-pushing cases did not all run.)

  Every vdd-biased slice is over the supply's highest, 0.735 V, in every case at every corner; at
  ff_cold, band 15 at the top: N1 slvt 0.800, N2 lvt 0.808, N3 rvt 0.810, N4 sram 0.810 V. Their |Vgs|
  and |Vgd| (against the channel's straps, at vctrl) are at most 0.628 V (vctrl 0.15 V, ff_cold); the
  cm-biased slices reach 0.653 V. A bias of 0.87 vdd (each R split into R/0.87 to vdd and R/0.13 to
  vss) kept every gate within 0.735 V (0.715 V at most, ff_cold) but moved the steps 0.09 V down the
  range, and the oscillator bench at ff_cold then failed the band search for N = 10: it was withdrawn
  (docs/failures/vco-varactor-gate-peak.md). The cap bank's slices of a bit that is on reach 0.808 V at
  ff_cold and its switches' gate to xp or xn 0.742 V (cells/cap_bank.md).

## What was simulated

- Small-signal C-V of single devices (slvt, lvt, rvt, sram; l = 60n; gate at vdd) at tt, ss_hot, ff_cold.
- The ring with these slices and the bank's: the unit ramp bench above at the three corners, and the
  oscillator bench (benches/vco.tcl) at the three corners; with the cm slices on bias_cgm's vcm, the
  oscillator bench at ss_hot on b5d350a and at the three corners on 6342bd6
  (docs/failures/vco-varactor-cm-bias.md, docs/failures/vco-tail-corner-rise.md).
- The gates' peaks against the supply, every slice of every stage's varactor and bank: the unit bench
  benches/unit/varactor_peak.sp at the three corners (above).
- Not simulated: the slices' noise and Q alone (Q calculated), mismatch.
