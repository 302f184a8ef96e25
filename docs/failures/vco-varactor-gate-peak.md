# Varactor: the vdd-biased slices' gates swing above the supply

Seen: the varactor's vdd-biased slices (N1..N4 and N7..N10 of every stage's varactor; the gate coupled
to the ring's output through Cc and biased to vdd through R) reached 0.810 V against their body (vss)
at ff_cold, whose vdd is the supply's highest, 0.735 V (the kit's devices are for 0.7 V ± 5 %).
benches/unit/varactor_peak.sp (`make unit DECK=benches/unit/varactor_peak.sp CORNER=C`, transistors,
the cells of ae78a09: bias_cgm, the vco, both out_buffers, div2_tspc; all four stages, both sides; each
case 12 ns from the ring's start, figures from 7 ns on), the largest Vgb of those slices:

| case (band, vctrl) | tt (vdd 0.70 V) | ss_hot (0.665 V) | ff_cold (0.735 V) |
|---|---|---|---|
| band 15, vdd - 0.15 V | 0.793 | 0.774 | 0.810 |
| band 15, 0.15 V | 0.763 | 0.748 | 0.776 |
| band 8, vdd - 0.15 V | 0.790 | 0.772 | 0.808 |
| band 7, vdd - 0.15 V | 0.790 | 0.772 | 0.807 |
| band 0, vdd - 0.15 V | 0.788 | 0.771 | 0.805 |
| band 0, 0.15 V | 0.764 | 0.751 | 0.778 |

Every one of the 32 vdd-biased slices was over 0.735 V in every case at every corner. At ff_cold, band
15 at the top of the control range, the four flavours read N1 slvt 0.800, N2 lvt 0.808, N3 rvt 0.810,
N4 sram 0.810 V; their |Vgs| and |Vgd| (the gate against its own channel straps, at vctrl) were at most
0.225 V there, and 0.628 V at vctrl 0.15 V. The runs of ff_cold and ss_hot's bands 15, 8 and 0 and
tt's bands 15, 8 (low control) and 0 (low control) were made with the first cut of the deck (the same
peak code; the frequency over 8 periods, the operating point at the case's own control, which failed
at tt in band 8 and band 0 at the top); band 7 and tt's missing cases with the committed deck on the
same netlist (ae78a09's varactor netlisted apart).

Cause: the gate's DC is its bias, vdd, through R, and the ring's swing reaches it through Cc: the
coupling Cc / (Cc + Cgate + cwire) is largest where the slice is depleted (vctrl near its top), so the
gate rose 0.075 V over vdd at ff_cold (the output's swing 0.487 to 0.672 V there) and 0.04 V at vctrl
0.15 V, where the inverted slice's capacitance divides the swing down.

## Try 1 (withdrawn): the vdd-biased slices biased from 0.87 vdd

Each bias resistor R (R3, R6, R9, R12 and R21, R24, R27, R30) is split into R/0.87 to vdd and R/0.13
to vss (RB1..RB4, RB7..RB10): the gate's DC is 0.87 vdd (0.609 / 0.579 / 0.639 V at tt / ss_hot /
ff_cold) and its source resistance is R as before, so the time constant R (Cc + Cgate) and the
resistor's noise at the gate are unchanged. 0.87: the gate's swing above its DC (0.075 V at ff_cold)
on 0.87 × 0.735 V leaves the highest gate 20 mV under 0.735 V. A divider per slice rather than one
shared divider node: a shared node would need either a capacitor, whose charge from the gates'
coupling to vctrl (about 70 fF a cell) relaxes with the divider's own time constant after a control
step (tens of ns against the oscillator bench's 3 ns waits), or a source resistance of 1 kOhm and
about 300 uA for the four cells. The eight dividers of a cell draw 25 uA from vdd at tt (0.7 V × 0.87
× 0.13 × the sum of 1/R), about 0.1 mA and 71 uW for the four cells, 3.5 % of the loop bench's 2.012 mW.

After (varactor_peak.sp, the same cases, the cell of this try):

| case (band, vctrl) | tt | ss_hot | ff_cold |
|---|---|---|---|
| band 15, vdd - 0.15 V | 0.703 | 0.689 | 0.715 |
| band 15, 0.15 V | 0.677 | 0.667 | 0.685 |
| band 8, vdd - 0.15 V | 0.700 | 0.686 | 0.712 |
| band 7, vdd - 0.15 V | 0.700 | 0.686 | 0.712 |
| band 0, vdd - 0.15 V | 0.697 | 0.686 | 0.709 |
| band 0, 0.15 V | 0.678 | 0.669 | 0.686 |

No vdd-biased slice is over 0.735 V in any case at nominal supply (C_over_vdd_n = 0). The cm-biased slices,
not changed, read 0.653 V at most before and 0.658 V after (ff_cold, band 15 at the top).

What it moves:
- The steps move down the control range by 0.13 vdd (0.091 V at tt): at Vgs 0.21, 0.25, 0.31, 0.39 V,
  now at vdd - vctrl = 0.30, 0.34, 0.40, 0.48 V at tt. At the top of the range the slices are further
  depleted and at the bottom a little less inverted, so each band's curve rises a little:

| corner | band 0, 0.15 V | band 7, 0.15 / top | band 8, 0.15 / top | band 15, 0.15 / top (GHz) |
|---|---|---|---|---|
| tt before | not read | 2.741 / 3.381 | 2.943 / 3.642 | 5.267 / 6.682 |
| tt after | 1.893 | 2.764 / 3.418 | 2.977 / 3.684 | 5.364 / 6.811 |
| ss_hot before | 1.617 | 2.392 / 2.747 | 2.579 / 2.966 | 4.775 / 5.583 |
| ss_hot after | 1.626 | 2.411 / 2.780 | 2.605 / 3.004 | 4.856 / 5.701 |
| ff_cold before | 2.334 | 3.343 / 4.459 | 3.570 / 4.786 | 6.104 / 8.432 |
| ff_cold after | 2.353 | 3.365 / 4.497 | 3.610 / 4.829 | 6.207 / 8.555 |

  (varactor_peak.sp's frequencies, 4 periods from 7 ns on, with bias_cgm; the first cut's before runs
  over 8 periods.) Band 7 to 8, the bank's largest step: their overlap 47.3 % before and 47.4 % after
  at ss_hot, 79.7 and 78.4 % at ff_cold (this deck's two ends; the oscillator bench's figure is the
  least over the 15 pairs). The lowest frequency, band 0 at 0.15 V, rises 0.8 % at ff_cold, the corner
  nearest the specification's 2.5 GHz (2.337 GHz in the oscillator bench before).
- The gain moves down the control range with the steps. Band 8's chords over the lower and the upper
  half of the control range (0.15 V to vdd/2 and vdd/2 to vdd - 0.15 V, GHz/V; f at vdd/2 the mean of
  the supply pair), before / after: tt 1.596 / 2.050 (+28 %) and 1.899 / 1.485 (-22 %); ss_hot 0.935 /
  1.184 (+27 %) and 1.186 / 1.002 (-16 %); ff_cold 2.540 / 3.324 (+31 %) and 3.050 / 2.282 (-25 %). The
  loop's lock points sat at 0.317 V at tt (band 11) and 0.227 V at ss_hot (band 13), in the lower
  half, and at 0.424 V at ff_cold (band 7), in the upper half (the datasheet's lock points), so Kvco
  there, and the loop's bandwidth with it, may rise by about a quarter at tt and ss_hot and fall at
  ff_cold: against bandwidth_typical's 7.2 to 8.8 MHz (8.046 at tt before) and bandwidth_least's 4 MHz
  (5.043 at ff_cold before) that is more than their margins. Not measured: the model bench was not run
  on this try, and the oscillator bench at ff_cold stopped before its lock points (below).
- Supply pushing: 0.87 vdd moves 0.13 of a vdd step less than vctrl, which the loop filter holds to
  vdd, so Vgs falls by 0.13 ΔVdd: 0.9 mV for 1 % of vdd at tt, the frequency rising with vdd. Band 8
  at mid control (this deck's supply pair, signed, %/%): ff_cold -0.0044 before, +0.0470 after;
  ss_hot +0.121 before, +0.149 after; tt -0.012 before, +0.027 after. The oscillator
  bench's worst before was 0.1438 (bands) and 0.1489 (lock points) at ss_hot, against 0.25; ss_hot's
  rise here, +0.028, would put them near 0.17 and 0.18 (an estimate: the bench was not run at ss_hot).
- Supply ripple reaches Vgs the same way, 0.13 of it at every frequency (before: none through this
  bias); the specification's stretch row on 100 MHz ripple was not rerun.
- The bank's slices (cap_bank, biased from their bit's gk = vdd) keep their steps at the old place, 0.09
  V above the varactor's vdd-biased ones.

The oscillator bench at ff_cold on this try (`signoff sim signoff/avrin.toml vco --corner ff_cold`,
transistors, 2026-12-21, run folder build/h_var/vco_ff): the 16 bands ran, fmin 2.3483 GHz (2.337
before), fmax 8.6335 (8.507), least overlap 75.23 % (75.07), pushing 0.0854 %/% over the bands (0.0059
before, the mid-control pair): coverage and overlap kept, pushing 14 times higher but within 0.25. Then
the lock points: N = 10 (2.5 GHz) failed the logic's band search, "calibration failed: band 0 counts 71
of 64 at vmid, beyond the pump's reach (fast; BAND_DOWN_PCT 8 %)": band 0 at the bias's vmid (0.3827 V)
counted 71 of 64, 11 % fast (2.752 GHz at 0.3675 V), because the gain that moved down the range raised the curve at vmid (before,
N = 10 locked in band 0 at 0.287 V, the datasheet's lock points). The bench stops there, so no row of
it was recorded at ff_cold, and N = 10 would fail to calibrate in the loop at ff_cold.

Withdrawn: the cell is back to the bias at vdd (the cells of ae78a09), and its gates' peaks stand as
measured above. A bias below vdd must come with the steps put back where the tuning needs them: the
slices' flavours and fins re-fitted against the lower bias (the top of the range then has no flavour
with a threshold low enough: slvt's step moves from vdd - vctrl = 0.21 V to 0.30 V), or a bias whose
drop is smaller at the bottom of the control range, where the gates are inverted and reach only 0.778
V at ff_cold; or the gates' swing cut at the top of the range. None was tried here.

Left: the varactor's vdd-biased slices at 0.810 V at ff_cold (above), the cap bank's vdd-biased slices
(their bit on) at 0.808 V and the bank's switches' gate to xp or xn at 0.742 V (cells/cap_bank.md); that
cell was not changed.
