# loop_filter: passive third-order loop filter with hold preset

Ports: in vctrl hold vmid vdd vss.

## Topology and values
R1 in series with C1 from in to vdd, C2 from in to vdd, R3 from in to vctrl, C3 from vctrl to vdd.
The capacitors return to vdd, so vctrl moves with vdd and the varactor (its gates biased from vdd)
keeps its bias. R1, C1 and C2 were chosen on the model's loop figures (model/small_signal.py: small
signal, continuous time, every ratio N = 10..18 and every band that holds N x 250 MHz, each case at its
own gain and pump current, the oscillator's capacitance on vctrl beside C3, and the gain's transfer
Kvco(s) of the control path, the cm-biased varactor slices' lag near 10 to 30 MHz) over the parameter
folders of the model bench's block runs at tt, ss_hot and ff_cold on commit 5a5886f (a clean clone's CI
run), with kvco_ac.csv measured on those corners' cells (job_kac, benches/lib/model_blocks.tcl):

| filter (R1, C1, C2) | bw at tt | least | most | peaking (worst case) | peaking at 0.8 / 1.2 x the gain |
|---|---|---|---|---|---|
| 4.2k, 87p, 3.5p (before) | 7.61 MHz | 4.76 | 9.61 | 1.436 dB (ss_hot, N 16, band 14) | 1.50 / 1.95 dB |
| 4.46k, 83.5p, 2.72p (`--design`) | 8.16 | 5.02 | 10.31 | 1.191 (ss_hot and ff_cold) | 1.38 / 1.67 |
| 4.6k, 79p, 0.8p | 8.02 | 4.83 | 10.60 | 1.059 (ff_cold, N 12, band 5) | 1.25 / 0.93 |

(model: calculations on those folders' curves, the curve's local slope as the gain, not runs of these
filters; without the lag the 4.6k filter gives 7.98 / 4.72 / 9.89 MHz and 1.041 dB.) The worst peaking
of the filter before was set by C2's pole near 11 MHz, not by the zero: at that case C2 x 0.5 gave 0.49
dB, C1 x 1.5 gave 1.31 and 20 % more gain 1.94. With C2's pole near 44 MHz more gain lowers the
peaking, so a ring whose gain moves keeps the margin; the search's best (its typical bandwidth at the
edge of the 0.2 MHz it is held to, the least margin of the other rows 0.203) keeps its pole at 14 MHz and
rises to 1.67 dB with 20 % more gain.

The ring's tail stack at half the current density (cb525b7) lowered the gain: the model bench on
9944378 (R1 4.6k; clean clone, transistor block runs, held-step gains and the lag) gave bw_mhz 7.071
MHz at tt, under 7.2 (least 5.149, most 8.056, peaking 0.721 dB; build/w_model/m2), and at ss_hot least
4.494, most 7.034, peaking 0.642 (build/w_model/m1). R1 = 5.1k centres it again; on those two folders
(calculated, model): tt 8.047 MHz, least 5.810, most 9.149, peaking 0.614 dB; ss_hot least 5.092, most
8.005, peaking 0.546; on the ff_cold folder of 5a5886f (the ring before, with the lag) least 5.399, most
11.908, peaking 0.907 (N 12, band 5). The model bench's and loop bench's runs on the built filter are in
docs/failures/loop-filter-retune.md.
- R1 = {5.1k*rscale}: with icp and the gain, the loop bandwidth (8 MHz at tt, N = 16).
- C1 = {79p*cscale}: with R1, the stabilising zero near 0.4 MHz.
- C2 = {0.8p*cscale}: the pole 1/(2 pi R1 C2 C1/(C1+C2)) near 39 MHz, five times the bandwidth; with R3,
  C3 the ripple's filter at 250 MHz (about 10 dB less than with 3.5 pF: the reference spur estimated
  near -64 dBc from the -74.4 of the loop bench at tt on a72a865, against -35).
- R3 = {1.0k*rscale}, C3 = {0.2p*cscale}: with the oscillator's own capacitance on vctrl (0.34 to
  0.76 pF, the varactor slices' channels; the model bench measures it) the third pole is near 170 to
  330 MHz. At 4.8 kOhm (the first cut) that capacitance put the pole near 40 to 90 MHz, whose phase
  lag took the peaking over 1.5 dB at the low-gain cases unless C1 grew to about 180 pF.
- The first cut (R1 4.0k, C1 62p, C2 1.2p, R3 4.8k at 101 uA) was designed for 1.5 GHz/V at tt and
  gave 15.0 MHz at tt, N = 16, on the staggered varactor (the model bench at tt, tree of cc0d10d).
- R4 = {100meg*rscale} from vctrl to vmid: the DC path of in, vctrl and n1 while the pump and the
  hold switches are off. Without it their only path is the off switches' leakage (about 2e-11 S at
  ff_cold, where the voltage of zero leakage current is near 0.15 V, not vmid), and ngspice's
  operating point of decks holding the filter failed at ff_cold (docs/failures/bias_ff_op.md). A
  first value of 1 GOhm cured that, but the idle pump's own leakage falls as its output rises (its
  off switches follow dmy, which follows out): a negative conductance of up to about 2e-9 S at tt
  and 2e-8 S at ss_hot (charge pump bench with both switches off, out swept; deck not kept). With
  1 GOhm the operating point of bias, pump and filter then failed at tt; 100 MOhm converges at all
  three corners. (At ss_hot the pump's negative conductance is still the larger one; the operating
  point converges there all the same, but the idle DC level of vctrl is the pump's, not vmid.)
  Cost: 2 nA at 0.2 V from vmid, which the pump restores every cycle: 2n/51u x 4 ns = 0.16 ps of
  static phase error at the pump's 51 uA at tt (cp_dc.sp on 8a2a11c; 0.08 ps was the first cut's 100 uA);
  its pole with C1 is near 27 Hz, far below the loop's bandwidth.
  R4 is an ideal resistor (ASAP7 has none) of a value that no on-chip resistor of practical area
  gives: a circuit must take its place before layout (docs/operating-points.md).
hold: transmission gates N3/N4 (vctrl to vmid) and N5/N6 (in to vmid), 8 fins each at l=20n;
holdb from the inverter N1/N2 inside the cell. Presetting both in and vctrl avoids a slow settle
through R3.

## Figures (benches/unit/loop_filter.sp; transistors for the switches, ideal R and C)
Run: `make unit DECK=benches/unit/loop_filter.sp CORNER=C` at each corner in a clean clone of commit
f4019e0 (R1 5.1k, C1 79p, C2 0.8p, R3 1.0k, C3 0.2p, R4 100M; bias_cgm of cb525b7), 2026-12-20. The
first cut's figures (b555894: R1 4.0k, C1 62p, C2 1.2p, R3 4.8k) in brackets; the filter of 29a3980
(R1 4.2k, C1 87p) was never run in this deck.
| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| transimpedance in -> vctrl at 1 / 10 / 100 MHz (Ohm) | 5412 / 4801 / 1497 (4644 / 3690 / 949) | 6039 / 5337 / 1323 (4994 / 4069 / 781) | 4877 / 4177 / 1697 (4445 / 3231 / 1136) |
| phase at 10 MHz (deg) | -20.5 (-26.1) | -25.4 (-31.7) | -16.5 (-21.5) |
| preset from vdd to within 5 mV of vmid, vmid from bias_cgm (ns) | 1577 (933) | 2061 (1194) | 1183 (717) |
| vctrl after the preset / vmid (V) | 0.3481 / 0.3477 | 0.3093 / 0.3078 | 0.3830 / 0.3829 |
| hold low: current through R4 and both switches, vctrl at 0.15 V (pA) | -2002 (-2002) | -1618 (-1618) | -2765 (-2765) |
| hold low: the same, vctrl at vdd - 0.15 V (pA) | 2023 (2023) | 2216 (2216) | 2388 (2388) |

The preset from a filter charged to vdd takes 1.2 to 2.1 us, longer than the logic's BIAS_WAIT of
1.024 us (rtl/avrin_params.svh, not this cell's): its rest runs into the first search windows, as
before (0.7 to 1.2 us against the first cut's 62 pF). The model's cold start holds vmid ideal and
does not see it (model/README.md); a transistor cold start has not been run.

The table before these runs was from the first-cut values (R1 2.7k, C1 60p, C2 2p, R3 2k, C3 0.25p):
its transimpedance, phase and preset rows were the old filter's (3645 / 2450 / 651 Ohm, -27.6
degrees, 1048 ns at tt); its leakage rows, which depend on the switches, R4 and the bias, are what
these runs give again, and its preset levels within 1 mV.

The leakage rows hold vmid at vdd - 0.35 V, so R4 alone carries -2000 / +2000 pA of them at tt
(-1435 / +1739 pA at ss_hot, -2765 / +2353 pA at ff_cold); the switches' own part is the rest, as
before R4 was added (-2.4 / 23 pA at tt, -183 / 477 pA at ss_hot; from the earlier runs, not
separated in these). The ff_cold AC run became possible with R4 and the bias's off-state clamps.

Leakage effect: 2.8 nA worst (ff_cold, vctrl at 0.15 V, almost all of it R4) into the 80 pF filter
is 35 mV/us of drift with the loop open; in lock the pump restores it every cycle: 2.8 nA x 4 ns =
11 aC a cycle, against the pump's 50 uA, 0.22 ps of static phase error. During the band search
hold is high and R4 is shorted by the hold switches.

The preset time is set by R1 C1 (248 ns for the first cut, 365 ns with R1 4.2k and C1 87p, 403 ns now)
and by the bias's vmid pull-down (about 62 uA): 0.7 to 1.2 us from a filter charged to vdd for the first
cut's 62 pF, 1.2 to 2.1 us now (table). The logic waits 1.024 us
(BIAS_WAIT) before the search; the rest of the preset runs into the first search windows, whose
decision (the top bit) is the coarsest (rtl/README.md).

## Not run / open
- The AC run covers the filter alone (ideal R and C, switches off); the loop's own response is the
  loop bench's. WIRE=2 was not run for this cell.
