# cap_bank: 4-bit binary-weighted switched capacitors on one stage's outputs

Ports: `outp outn b0 b1 b2 b3 vdd vss` (blocks.md's order). One bank sits on each of the four ring
stages' outputs (`spice/vco.spice`); the four banks take the same band code b3..b0 (b3 = MSB).

## Topology (bit k, weight w = 2^k)

```
 outp --| Cp = w x 7.2 fF |-- xp --[ Nsw: 6w fins ]-- xn --| Cn = w x 7.2 fF |-- outn
                              |     gate gk              |
                           Npp 2w fins                 Npn 2w fins       (gates gk, sources vss)
                              |                          |
                             vss                        vss
 bk --[ inverter: pmos_lvt 2 fins, nmos_lvt 2 fins ]-- gk = NOT bk
 xp --[ Rbp 200k/w ]-- vss        xn --[ Rbn 200k/w ]-- vss
```

bk low: gk high, the series switch Nsw and the pull-downs are on, both capacitors load the outputs
(to the differential pair's virtual ground through Nsw, to vss through the pull-downs). bk high: all
three are off, and only the switches' off-state drain capacitance is left in series with the
capacitors; xp and xn are then held at vss by Rbp and Rbn alone (200 kΩ/w each), which the on state
shorts. So code 0 is the slowest band and code 15 the fastest (the frequency rises with
the code), as the contract asks; the inverter per bit does that with the nmos switches.

The series switch between the two capacitors serves both sides: for the same resistance a side it
needs a quarter of the fins of two switches to vss, so its off-state capacitance, which sets the top
band, is a quarter as well. The pull-downs hold xp and xn at vss (the switch's full gate drive) and
carry the common mode.

## Sizes and why

| item | size | reason |
|---|---|---|
| unit capacitor | 7.2 fF ·cscale a side | the 15 units must span the ring's load from about 40 fF (code 15) to about 150 fF (code 0): 1.7 to 7 GHz at tt, so that 2.5 GHz holds at ff_cold (R, C 15 % down: +40 %) and 4.5 GHz at ss_hot (−25 %). A unit moves the frequency by 3 % (code 0) to 13 % (code 15). |
| Nsw | nmos_lvt l=20n, 6w fins | 5.3 kΩ a fin at Vgs = 0.7 V (tt): 880 Ω for a unit, 440 Ω a side; with the pull-downs 380 Ω a side, Q about 10 at 6 GHz for 7.2 fF (3.7 kΩ of reactance), the same Q for every bit (binary-scaled). |
| Npp, Npn | nmos_lvt l=20n, 2w fins | DC hold of xp, xn at vss; they add 15 % to the switch's conductance. |
| off state | about 0.32w fF a side (8w fins of drain at 0.04 fF a fin) | 4.4 % of the bit's capacitance stays when off; the sum over the bank, about 5 fF a side, is part of the top band's load. |
| Rbp, Rbn | 200 kΩ/w ·rscale to vss | the DC of an off bit's xp and xn. Without them these nodes floated, set only by the off devices' leakage and the ring's swing through the junctions, and crept over tens of ns after the start: at ss_hot, band 13, from 0.034 to 0.064 V in 60 ns while the ring slowed by 0.9 %; with them the node sat within 5 mV of vss (transistors: the oscillator fixture's deck run for 40 to 80 ns under `signoff sim` at ss_hot and tt, 2026-12-19, a scratch script not kept; docs/failures/loop-ss-hot-drift.md). Calculated, not simulated: they settle the node in about 1.5 ns (200 kΩ/w against about 7.5w fF), and as a load through Cp they are about 217 kΩ/w on each output at 4 GHz: 15 kΩ with every bit off, 5 % of the stage's load conductance (its 750 Ω load resistors). The bank with them is in the vco and loop benches' runs that the README names. |
| inverters | 2 fins each | static (the code changes only in band search); drives 10w fins of gate. |
| wire loads | cwire on gk, xpk, xnk | every local net. |

## What was simulated

- In the ring (spice/vco.spice) with the stand-in bias: all 16 codes at vctrl 0.15 V and vdd − 0.15 V at
  tt, ss_hot and ff_cold (band tables), and in benches/vco.tcl with bias_cgm, out_buffer and a divider.
- Adjacent-band overlap is least at the MSB step (code 7 to 8): 28.5 % at ss_hot with the stand-in bias;
  the bank's off-state capacitance makes the 8-unit step slightly smaller than 8 units steps.
- Not simulated alone: the bank's Q was computed from the switch's on-resistance (a DC figure at
  Vds = 10 mV, tt), not measured at 6 GHz.
