# cap_bank: 4-bit binary-weighted switched capacitors on one stage's outputs, with varactor slices switched with the bits, and a pair of band 0's own

Ports: `outp outn b0 b1 b2 b3 vctrl vdd vss` (blocks.md's order, with vctrl for the switched varactor
slices; spice/vco.spice is the one place the cell is used). One bank sits on each of the four ring
stages' outputs (`spice/vco.spice`); the four banks take the same band code b3..b0 (b3 = MSB).

## Topology (bit k, weight w = 2^k)

```
 outp --| Cp = w x 6.0 fF |-- xp --[ Nsw: 6w fins ]-- xn --| Cn = w x 6.0 fF |-- outn
                              |     gate gk              |
                           Npp 2w fins                 Npn 2w fins       (gates gk, sources vss)
                              |                          |
                             vss                        vss
 bk --[ inverter: pmos_lvt 2 fins, nmos_lvt 2 fins ]-- gk = NOT bk
 xp --[ Rbp 200k/w ]-- vss        xn --[ Rbn 200k/w ]-- vss
 varactor slices of bit k, each side (outp shown):
 outp --| 0.15 fF x nfin |-- v --[ 1.1 Mohm / nfin ]-- gk     v: gate of nmos_slvt l=60n 7w fins
 outp --| 0.15 fF x nfin |-- v --[ 1.1 Mohm / nfin ]-- gk     v: gate of nmos_sram l=60n 8w fins
 each slice's drain and source on vctrl through 10 ohm straps of its own, body vss
```

Band 0's own capacitors (on at code 0 alone), each side:

```
 outp --| Cz = 9.0 fF |-- xpz --[ Nz: 2 fins, gate z0 ]-- xnz --| Cz = 9.0 fF |-- outn
 xpz --[ RBPZ 200k ]-- vss        xnz --[ RBNZ 200k ]-- vss
 z0 = NOR(b0, b1, b2, b3): RZ 1 Mohm from vdd, four nmos_lvt of 1 fin (gates b0..b3) to vss
```

The slices: while bit k's capacitors load the outputs (bk low, gk = vdd), its slices' gates are biased
at vdd and tune as the vdd-biased slices of the varactor cell (steps at vdd − vctrl = 0.21 V, slvt, and
0.39 V, sram, tt; cells/varactor.md). While the bit is off (gk = 0) their gates sit at vss, Vgs = −vctrl
≤ −0.15 V: parked at their least capacitance, which does not move with vctrl. So the tuning capacitance
grows with the bank's capacitance, in proportion to each bit's weight, and Kvco/f rises less with the
band code: with one varactor for every band the capacitance step was the same in every band while the
bank's capacitance fell, and Kvco/f at one vctrl rose 2.8 times from band 0 to band 15 (transistor ramp
of the CI run of commit 6086f23). The gate bias gk is the bit inverter's output: static, no current.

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
| unit capacitor | 6.0 fF ·cscale a side | the 15 units must span the ring's load so that 2.5 GHz holds at ff_cold (R, C 15 % down) and 4.5 GHz at ss_hot (slow devices, R and C 15 % up). 7.2 fF before the switched slices, which add their own capacitance to each bit's; 6.0 fF keeps the coverage (fmin, fmax in the runs below) with the larger varactor load. 6.2 fF (commit 98d0001, reverted by 0e3badc) put ff_cold's band 0 back to 68 counts at vmid after the bias of 6342bd6, but left ss_hot's N = 10 1.0 % from band 8's end: docs/failures/capbank-unit-ff-band0.md. |
| slices | slvt 7w and sram 8w fins a side, l=60n | with the varactor cell's fixed slices, fitted for the least spread of Kvco/f where the bands hold N × 250 MHz (cells/varactor.md); two flavours whose steps sit in the upper and the middle part of the range. |
| slice Cc, R | 0.15 fF ·cscale and 1.1 MΩ ·rscale over nfin | as in the varactor cell: Cc about the device's largest capacitance, the gate's time constant 0.33 ns at most. |
| slice straps | 10 Ω ·rscale, a drain and a source strap a device | as in the varactor cell (docs/failures/vco-varactor-op-singular.md). |
| Nsw | nmos_lvt l=20n, 6w fins | 5.3 kΩ a fin at Vgs = 0.7 V (tt): 880 Ω for a unit, 440 Ω a side; with the pull-downs 380 Ω a side, Q about 12 at 6 GHz for 6.0 fF (4.4 kΩ of reactance; calculated), the same Q for every bit (binary-scaled). |
| Npp, Npn | nmos_lvt l=20n, 2w fins | DC hold of xp, xn at vss; they add 15 % to the switch's conductance. |
| off state | about 0.32w fF a side (8w fins of drain at 0.04 fF a fin) | 5.3 % of the bit's capacitance (6.0w fF) stays when off; the sum over the bank, about 5 fF a side, is part of the top band's load. |
| Rbp, Rbn | 200 kΩ/w ·rscale to vss | the DC of an off bit's xp and xn. Without them these nodes floated, set only by the off devices' leakage and the ring's swing through the junctions, and crept over tens of ns after the start: at ss_hot, band 13, from 0.034 to 0.064 V in 60 ns while the ring slowed by 0.9 %; with them the node sat within 5 mV of vss (transistors: the oscillator fixture's deck run for 40 to 80 ns under `signoff sim` at ss_hot and tt, 2026-12-19, a scratch script not kept; docs/failures/loop-ss-hot-drift.md). Calculated, not simulated: they settle the node in about 1.5 ns (200 kΩ/w against about 7.5w fF), and as a load through Cp they are about 217 kΩ/w on each output at 4 GHz: 15 kΩ with every bit off, 5 % of the stage's load conductance (its 750 Ω load resistors). The bank with them is in the vco and loop benches' runs that the README names. |
| inverters | 2 fins each | static (the code changes only in band search); drives 10w fins of gate and, through the slices' bias resistors, their gates (no DC current). |
| band 0's Cz | 9.0 fF ·cscale a side, on at code 0 alone | slows band 0 alone, so that at ff_cold, the one corner where band 0 is the only band that holds 2.5 GHz, it counts 65 of 64 at vmid at N = 10 (four counts inside the rule's fast limit, which accepts 69), against 69 without it (one count from a failed calibration: docs/failures/capbank-unit-ff-band0.md); bands 1 to 15 keep only its off-state load. 7 fF read 66.55 counts (2.600 GHz) and 9 fF 65.87 (2.573 GHz) against 69.58 (2.718 GHz) without, in the fixture's held run at vmid (scratch runs of the loop fixture's deck at ff_cold on the cells of commit a1f51ce with this cell, transistors): 0.62 % of band 0's frequency a fF. |
| Nz | nmos_lvt l=20n, 2 fins | the least off-state load on the other bands (its drain and cwire, about 0.23 fF a side in series with Cz: band 15 0.2 % slower at ff_cold in the same runs); on, 2.65 kOhm for 9 fF, Q about 6 at 2.5 GHz (calculated), in band 0 alone. No pull-downs: they would add their drains to the off state. |
| RBPZ, RBNZ | 200 kOhm ·rscale | the DC of xpz, xnz while Nz is off (every band but 0), as an off bit's Rbp, Rbn; they start warm in the oscillator bench like an off bit's nodes (benches/lib/vco_ramp.tcl, bank_nodes). |
| z0 decode | RZ 1 MOhm ·rscale from vdd, four nmos_lvt 1 fin to vss | a NOR of the band pins with no stacked devices: a CMOS NOR4's pmos stack left nodes between off devices set by leakage alone, and the fixture's and the oscillator bench's operating points then fell back to every-node-held starts in most bands at ff_cold, which moved f by up to 5e-4 and the supply pairs' pushing by up to 9 times (docs/failures/capbank-band0-decode-op.md). 0.7 uA from vdd a bank in bands 1 to 15 (2.8 uA, about 2 uW, for the four banks; none in band 0); z0 settles in about 0.4 ns (1 MOhm against about 0.4 fF), far inside the search's 32 ns wait. |
| wire loads | cwire on gk, xpk, xnk, z0, xpz, xnz, the slices' gates and straps | every local net. |

## What was simulated

- Before the switched slices (unit 7.2 fF): in the ring with the stand-in bias, all 16 codes at the ends
  of the control range at tt, ss_hot and ff_cold, and in benches/vco.tcl with bias_cgm, out_buffer and a
  divider (the CI run of commit 6086f23).
- With the slices: the unit ramp bench (benches/unit/vco_ramp.sp) at the three corners and the
  oscillator bench at the three corners; figures in cells/varactor.md and the runs named in tb/osc_*.svh.
- The slices' gates while their bit is low (biased at vdd, coupled to the outputs) swing above vdd: in
  band 0 at vctrl 0.15 V (every bit low) the largest of stage 4's peaks 0.764 / 0.752 / 0.778 V against
  the body at tt / ss_hot / ff_cold (benches/unit/vco_lock_op.sp, `make unit` on the tree of commit
  8a2a11c, transistors, a transient from the ring's start, 7 to 12 ns; docs/operating-points.md).
- Every stage's bank, both sides, benches/unit/varactor_peak.sp (`make unit`, transistors, bias_cgm, the
  vco, both out_buffers, div2_tspc; bands 15, 8, 7 and 0 at vctrl 0.15 V and vdd - 0.15 V, 7 to 12 ns
  of a transient from the ring's start; the same within 1 mV with the varactor's withdrawn try of
  docs/failures/vco-varactor-gate-peak.md): the slices of a bit that is on
  (gk = vdd) reach 0.791 / 0.774 / 0.808 V (ae78a09's cells; 0.791 / 0.766 / 0.816 V on 4a2a107,
  varactor_peak.sp, docs/operating-points.md) against the body at tt / ss_hot / ff_cold (band 8 or 7 at
  the top of the control range, stage 3's sram slice), over the supply's highest 0.735 V at every
  corner, as the varactor's vdd-biased slices (cells/varactor.md). Not repaired: a split of each slice's
  bias resistor (R / 0.87 to gk, R / 0.13 to vss) would keep them within the supply but moves their
  steps down the range, which in the varactor broke the band search at ff_cold
  (docs/failures/vco-varactor-gate-peak.md). The slices of a bit that is off (gate at vss) swing to
  -0.075 / -0.110 V (ff_cold / ss_hot, band 15) and reach 0.661 V against their channel at ff_cold
  (vctrl 0.585 V): within. The switches and pull-downs of a bit that is on: the gate at vdd against
  xp or xn, which the on-switch lets swing a few mV below vss, 0.709 / 0.677 / 0.742 V at tt / ss_hot /
  ff_cold (band 8 at the top, stage 3's bit 2): 7 mV over 0.735 V at ff_cold, not repaired.
- Band 0's own capacitors: the oscillator bench at the three corners on commit 00db2ad (`signoff sim
  signoff/avrin.toml vco --corner C`, transistors, 2026-12-22 17:27 UTC; figures before and after in
  docs/failures/capbank-unit-ff-band0.md); the loop fixture's held runs at vmid at ff_cold for the
  capacitor's size (scratch runs, the cell swapped into a1f51ce's netlist, not kept); the logic's bench
  on the tables of those runs. The loop bench at ss_hot on commit 6ca1091 (`signoff sim
  signoff/avrin.toml loop --corner ss_hot`, transistors): the search's counts 8 42, 12 58, 14 70, 13 64,
  band 13 as before, preset 0.3014 V (0.2964), wander 0.513 ps (0.403), static phase 1.271 ps (1.220),
  spur -78.48 dBc (-78.32), output frequency 1.06 ppm (0.32), model agreement 1.65 % (1.64), duty
  0.366 % (0.363), 1020 CPU-s (1053), in brackets the .ci/run of d4e15a0. Not run on this cell: the loop
  bench at tt and ff_cold (their N = 16 bands, 11 and 7, keep their counts at vmid, 64 and 62 of 64),
  varactor_peak.sp and vco_lock_op.sp. Run on
  00db2ad besides: the model bench at ff_cold (rtl/README.md, "What was run") and the mismatch bench at
  tt (`signoff sim signoff/avrin.toml mismatch --corner tt`: static_phase_error_mismatch 8.624 ps,
  mismatch_ring_start 0 seeds, mismatch_pump_current 16.937 %, 2591 CPU-s; 8.648 ps, 0, 16.940 % and
  2397 CPU-s in the .ci/run of d4e15a0).
- Not simulated alone: the bank's Q was computed from the switch's on-resistance (a DC figure at
  Vds = 10 mV, tt), not measured at 6 GHz; the slices' Q is calculated (cells/varactor.md).
