# loop_filter: passive third-order loop filter with hold preset

Ports: in vctrl hold vmid vdd vss.

## Topology and values
R1 in series with C1 from in to vdd, C2 from in to vdd, R3 from in to vctrl, C3 from vctrl to vdd.
The capacitors return to vdd, so vctrl moves with vdd and the varactor (whose other side sits at
vdd - IR/2) keeps its bias. The values come from the loop design (model/loop_design.py, small-signal,
continuous time) at the oscillator gain that benches/vco.tcl measured at tt before the cap bank's off
bits got their bias resistors (docs/failures/loop-ss-hot-drift.md): band 11, then 3.31 / 3.90 / 4.16
GHz at vctrl 0.15 / 0.35 / 0.55 V, so about 1.5 GHz/V where 4 GHz fell, near 0.43 V; and the pump's
Icp of about 97 uA (charge_pump.md). **The filter was designed for 1.5 GHz/V**, and that is no longer
the gain where the loop locks (see "The gain at the present lock point" below).
- R1 = {4.0k*rscale}: sets the loop bandwidth, 8 MHz (-3 dB of the closed-loop phase transfer) at
  N = 16 and 1.5 GHz/V; damping 1.5 (the design aims: near 1.4 peaks under 1 dB).
- C1 = {62p*cscale}: with R1, the stabilising zero at 0.64 MHz.
- C2 = {1.2p*cscale}: C1/50, the pole 1/(2 pi R1 C2 C1/(C1+C2)) near 34 MHz.
- R3 = {4.8k*rscale}, C3 = {0.2p*cscale}: the third pole near 166 MHz (20 times the bandwidth),
  against the 250 MHz reference ripple.
The design's figures at the gain it was designed for (model/loop_design.py --icp 97e-6 --kvco 1.5e9
--n 16 with these values): bandwidth 7.95 MHz, peaking 0.76 dB, phase margin 70.7 degrees, a 300 ps
step settled to 10 ps peak to peak in about 352 ns at tt; 6.55 MHz / 1.09 dB at ff_cold's R and C,
9.71 MHz / 0.56 dB at ss_hot's (the model's, with the gain held at the tt value; not the transistors').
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
  Cost: 2 nA at 0.2 V from vmid, which the pump restores every cycle: 2n/100u x 4 ns = 0.08 ps of
  static phase error; its pole with C1 is near 27 Hz, far below the loop's bandwidth.
hold: transmission gates N3/N4 (vctrl to vmid) and N5/N6 (in to vmid), 8 fins each at l=20n;
holdb from the inverter N1/N2 inside the cell. Presetting both in and vctrl avoids a slow settle
through R3.

## The gain at the present lock point
Since the cap-bank fix the transistor loop at tt locks in band 11 from a preset of 0.359 V (the loop
bench in CI, `.ci/run` on a clean clone of commit 2211996, 2026-12-19: band 11, preset 0.359 V), on
the steep lower part of the band's curve. Band 11 at tt, transistors (the oscillator bench's deck
form: vco, bias_cgm, the divider's out_buffer and the divider at M = 8, vctrl held to vdd; one deck
made for it and not kept, run on the tree of commit b555894): 3.609 / 3.934 / 3.973 / 4.002 / 4.063 /
4.194 GHz at vctrl 0.25 / 0.339 / 0.35 / 0.359 / 0.379 / 0.45 V. The gain at 0.359 V is **3.2 GHz/V**
(the difference over 0.339 to 0.379 V). The loop bench's preset uses the parabola through three points
0.1 V apart (0.25 / 0.35 / 0.45 V); through these runs' points it reaches 4 GHz at 0.3595 V, with a
slope of 2.8 GHz/V there, less than the local gain because the curve bends within 0.1 V. Either way the
loop's gain at the lock point is about twice the 1.5 GHz/V that the filter was designed for. With
these values and 97 uA, model/loop_design.py (model, small-signal; --kvco 3.2e9, N = 16) gives a
bandwidth of 18.6 MHz, peaking 0.46 dB and a phase margin of 61.8 degrees at tt (16.1 MHz, 0.49 dB,
64.0 degrees at 2.8 GHz/V), against 7.95 MHz at 1.5 GHz/V: at the present lock point this filter does
not give the specification's 8 MHz at typical. The filter has not been redesigned for it.

## Figures (benches/unit/loop_filter.sp; transistors for the switches, ideal R and C)
Run: `make unit DECK=benches/unit/loop_filter.sp CORNER=C` at each corner on the tree of commit
b555894 (the present values, R1 4.0k, C1 62p, C2 1.2p, R3 4.8k, C3 0.2p, R4 100M), 2026-12-19.
| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| transimpedance in -> vctrl at 1 / 10 / 100 MHz (Ohm) | 4644 / 3690 / 949 | 4994 / 4069 / 781 | 4445 / 3231 / 1136 |
| phase at 10 MHz (deg) | -26.1 | -31.7 | -21.5 |
| preset from vdd to within 5 mV of vmid, vmid from bias_cgm (ns) | 933 | 1194 | 717 |
| vctrl after the preset / vmid (V) | 0.3471 / 0.3471 | 0.3049 / 0.3047 | 0.3833 / 0.3833 |
| hold low: current through R4 and both switches, vctrl at 0.15 V (pA) | -2002 | -1618 | -2765 |
| hold low: the same, vctrl at vdd - 0.15 V (pA) | 2023 | 2216 | 2388 |

The table before these runs was from the first-cut values (R1 2.7k, C1 60p, C2 2p, R3 2k, C3 0.25p):
its transimpedance, phase and preset rows were the old filter's (3645 / 2450 / 651 Ohm, -27.6
degrees, 1048 ns at tt); its leakage rows, which depend on the switches, R4 and the bias, are what
these runs give again, and its preset levels within 1 mV.

The leakage rows hold vmid at vdd - 0.35 V, so R4 alone carries -2000 / +2000 pA of them at tt
(-1435 / +1739 pA at ss_hot, -2765 / +2353 pA at ff_cold); the switches' own part is the rest, as
before R4 was added (-2.4 / 23 pA at tt, -183 / 477 pA at ss_hot; from the earlier runs, not
separated in these). The ff_cold AC run became possible with R4 and the bias's off-state clamps.

Leakage effect: 2.8 nA worst (ff_cold, vctrl at 0.15 V, almost all of it R4) into the 62 pF filter
is 45 mV/us of drift with the loop open; in lock the pump restores it every cycle: 2.8 nA x 4 ns =
11 aC a cycle, against the pump's 100 uA, 0.11 ps of static phase error. During the band search
hold is high and R4 is shorted by the hold switches.

The preset time is set by R1 C1 (248 ns) and by the bias's vmid pull-down (about 62 uA into 62 pF):
0.7 to 1.2 us from a filter charged to vdd (table); from a filter already near vmid it is shorter
(not measured).

## Not run / open
- The AC run covers the filter alone (ideal R and C, switches off); the loop's own response is the
  loop bench's. WIRE=2 was not run for this cell.
