# Avrin datasheet: a local clock generator for a network-on-chip tile, ASAP7

**State: pre-layout, transistor schematics; the sign-off passed on them.** The last whole sign-off run is the
`.ci/run` of commit dc6e5b3 (a clean clone, 2026-12-22, an empty HOME, CI=true, 8 cores, nothing else
running but, for its first 4 minutes, the end of one loop run of `make ratios`): its verdict was
**SIGNOFF PASS**, 2225 s of wall and 13,118 CPU-s; every binding row of the spec group was met at every
corner it names (spec group 1624 s), and the four planted faults were all caught (519 s). The `.ci/run`
of 864f302 (notes, records and a test file's refactor after it) passed with the same values (2407 s,
13,025 CPU-s). The open
items are the whole loop under mismatch (loop_mc), a recorded sweep that is not a CI row, run on
a1ab20f's earlier circuits, and the doubled-wire-load report (wire_load_report), whose runs were on
be78774's circuits (section 12).
The circuits are those of the present tree: the pump's source mirroring the bias core's pmos gate, the
varactor's cm slices on bias_cgm's vcm, the vbn feed's mixed law, the K = 64 bias core, and since
2c67a29 the loop filter's third hold switch (C1's node to vmid) with bias_cgm's vmid sink at about 122 uA, and
since 7e7a3d2, 765310a and 00db2ad the pump buffer's 64-fin mirrors (the dummy node within 5 mV of the
output), band 0's own pair in the cap bank and the band rule by the margin left. The table,
the quantities and the plots (sections 6 and 9) are renewed from that run; the 2x wire-load columns were
not run on these circuits ("not yet run"). The hand-written sections keep figures of earlier runs where
they say so (the power by block, section 7; the loop filter, section 8): each names its run.

Every figure in this sheet names the run that made it, and says whether it comes
from the transistors (the schematic netlists with junction areas and wire loads, ideal R and C), from
the model (the behavioural loop and the small-signal figures, its parameters measured on the
transistors at the same corner), or is an estimate. Nothing here is from silicon or from a drawn
analog layout: no analog block is drawn.

The figures of the rows and the quantities behind them stand in two generated blocks (section 6),
which a whole run renews; the text around them is written by hand on the circuits of this tree
(cells/*.sch, spice/*.spice, rtl/*.sv) and keeps its own figures few, each with its run.

## 1. What it is

Avrin is an integer-N charge-pump PLL that gives one tile of a network-on-chip its own clock: 2.5 to
4.5 GHz in 500 MHz steps (N = 10, 12, 14, 16, 18) from the tile's 250 MHz reference, running on the
tile's own noisy 0.7 V digital supply (±5 %), −40 to 125 °C, on the ASAP7 predictive kit. Its
oscillator is a four-stage differential ring with fixed resistor loads and a constant tail current,
tuned in 16 bands by a switched capacitor bank and finely by MOS varactors, so that the supply pushes
its frequency little. The loop filter is passive (R1-C1 parallel C2, then R3-C3); there is no digital
loop filter or modulator. A small logic block (SystemVerilog, clocked by the reference) starts the
PLL by itself: bias, band search, tracking, lock and loss of lock, and four registers.

| | |
|---|---|
| output | 2.5, 3.0, 3.5, 4.0, 4.5 GHz (N = 2M, M = 5..9, from 250 MHz); CMOS, to the tile's clock root |
| supply, temperature | 0.7 V ±5 % (the tile's digital supply), −40 to 125 °C |
| loop | third-order type-II charge-pump loop; the specification's bandwidth 8 MHz at tt, N = 16, mid-band, within 4 to 20 MHz over corners, ratios and bands, with jitter peaking at most 1.5 dB |
| oscillator | four resistor-loaded differential stages, constant tail current, 4-bit cap bank (16 bands), AC-coupled MOS varactor slices |
| calibration | an on-chip band search by the logic (its fb count against the reference), then tracking and a lock detector of seven clean reference cycles |
| power | 2.012 mW at tt, 4 GHz, in lock (transistors, the loop bench, the `.ci/run` of 96bf676); by block: section 7 |
| every row at every corner | section 6 (generated from the run it names) |

## 2. Block diagram

```
 ref ──► pfd ──up,dn──► charge_pump ──icp──► loop_filter ──vctrl──► vco ──outp,outn──┬─► out_buffer ──► clk_out
 (250 MHz) ▲  │ wide          ▲ vbp             ▲ vmid, hold          ▲ vbn,vcm b3..b0 │
  ▲        │  │ clr ◄ hold  bias_cgm ─ vmid ────┴─ vbn, vcm ──────────┘ vbn to buffers └─► out_buffer ──► divider ──┐
  │        │  │              ▲ en                                                         (div2_tspc, div_counter) │
  │        └──┼────────────── fb (250 MHz at N = 2M) ◄───────────────────────────────────────────────┬──────────────┘
  │           ▼                                                                                       │ m3..m0
  │   ┌───────────────────────────────────────────────────────────────────────────────────────┐      │
  └───┤ avrin_ctrl (rtl/, SystemVerilog, clocked by ref): sequencer, band search (fb counted   │◄─────┘ fb_clk
      │ against ref), lock detector (7 clean cycles), loss of lock, registers CTRL RATIO BAND  │
      │ STATUS; drives en, hold, b3..b0, m3..m0                                                │
      └───────────────────────────────────────────────────────────────────────────────────────┘
```

bias_cgm's outputs as spice/pll.spice wires them: vbp to the pump's source and its replica (the pump's
vbn port is wired there but drives nothing inside cells/charge_pump.sch), vmid to the filter, vbn to
the ring's tails and cascodes and to both out_buffers, vcm to the varactors' cm-biased slices.

The blocks as drawn in this tree (the sizes are the schematics'; each cell's note, cells/NAME.md, gives
the reason for each size and what was simulated):

| block | cell | what it is |
|---|---|---|
| pfd | cells/pfd.sch (110 transistors) | tri-state PFD of two static resettable flip-flops (two complex gates each), an AND reset (two NANDs) whose loop delay sets the lock pulses, about 45 ps at tt (no dead zone); complementary outputs matched by pass gates; `wide` flags up or dn longer than a six-inverter delay (about 150 ps) until the next reference edge; `clr` (from hold) holds both flip-flops clear |
| charge_pump | cells/charge_pump.sch (40 transistor instances, 331 units, arrays of unit devices) | current steering: the source N1 (37 units of pmos_lvt l=80n, 1 fin) mirrors bias_cgm's pmos core gate through vbp, with no reference mirror of its own (its vbn port is not used inside the cell); the sink N2 (36 units of nmos_lvt l=160n, 1 fin) follows the source at the output's voltage through a replica at twice the scale (NR1 74, NR2 72 units) and an amplifier loop; switches 32 (pmos) and 16 (nmos) fins; the dummy node held at the output by a unity-gain buffer whose mirrors are 64 fins of slvt l=80n (its pairs and mirrors arrays of 4-fin units), within −2.3 .. +5.5 mV of it over 0.15 V .. vdd − 0.15 V at the three corners; Icp (up held) at the N = 16 lock points 51.17 / 60.14 / 46.16 µA at tt / ss_hot / ff_cold, within 4 % of that up to 0.451 / 0.378 / 0.536 V of vctrl (benches/unit/cp_dc.sp on 7e7a3d2, transistors, cells/charge_pump.md) |
| loop_filter | cells/loop_filter.sch | R1 5.1 kΩ in series with C1 79 pF, C2 0.8 pF, then R3 1.0 kΩ and C3 0.2 pF; every capacitor returns to vdd; R4 100 MΩ from vctrl to vmid (a DC path, section 8); `hold` ties in and vctrl to vmid through two transmission gates of 8 fins |
| ring_stage × 4 | cells/ring_stage.sch, level spice/vco.spice | pair nmos_slvt 120 fins, cascode nmos_slvt 320 fins on vbn, tail nmos_lvt l=40n 8 units of 14 fins mirrored from vbn, loads 750 Ω and 24 fF; about 523 µA a stage at tt (section 7) |
| cap_bank × 4 | cells/cap_bank.sch | 4-bit binary bank on each stage's outputs (6, 12, 24, 48 fF a side, a series switch and pull-downs per bit), with varactor slices switched with the bits so that the tuning capacitance follows the band's; and band 0's own pair, 9 fF a side through a 2-fin switch, on at code 0 alone (z0, a NOR of the band pins: four nmos of 1 fin and 1 MΩ from vdd, 0.7 µA a bank in bands 1 to 15), which slows band 0 alone: at ff_cold, N = 10, band 0 counts 65 of 64 at vmid (69 without the pair, one count from a failed calibration) |
| varactor × 4 | cells/varactor.sch | six AC-coupled inversion-mode slices a side (nmos slvt 56, lvt 32, rvt 64, sram 24 fins biased from vdd; rvt 68, sram 58 from the outputs' common mode), l=60n, their C-V steps staggered over the control range; channels on vctrl |
| out_buffer × 2 | cells/out_buffer.sch | CML to CMOS: two mirror-loaded nmos pairs (tails of 2 units of 5 fins on vbn), cross-coupled inverters for the duty cycle, a final inverter of 8/10 fins; one drives clk_out, one the divider |
| div2_tspc | cells/div2_tspc.sch (13 transistors) | nine-transistor TSPC divide-by-2 and two output inverters |
| div_counter | cells/div_counter.sch (166 transistors) | four static master-slave flip-flops counting down from M = m3..m0 (5..9), self-starting from any state, a fifth flip-flop retiming the terminal count to its own clock |
| bias_cgm | cells/bias_cgm.sch (40 transistor instances, 268 units, arrays of unit devices) | constant-gm (beta-multiplier) core, K = 64, R1 1570 Ω (I R1 127.1 / 170.6 / 99.0 mV at tt / ss_hot / ff_cold, benches/unit/bias_core_op.sp on 7e7a3d2, transistors), an OTA holding its pmos mirror's drains equal; vbn from a replica (5 units of 1 fin) fed half by the core's current and half by RX 24 kΩ, through a follower and a 50 kΩ / 10 pF filter, with a start-up bypass timed by RT 1.5 MΩ and CT 330 fF; vbp the core's pmos gate (through 1 kΩ, 100 fF to vdd), which the pump mirrors, 0.349 / 0.305 / 0.385 V (benches/unit/cp_lock_op.sp on 7e7a3d2); vmid about vdd − 0.35 V from a pmos diode on a sink of about 122 µA; vcm, a cascoded replica of the ring's output common mode for the varactor's cm-biased slices; start-up circuit; `en` low clamps it off (ports en vbn vbp vmid vcm vdd vss) |
| avrin_ctrl | rtl/*.sv, the rules' numbers rtl/avrin_params.svh | the logic: sequencer, band search, lock detector, loss of lock, registers ([rtl/README.md](../rtl/README.md)); routed by the kit's stock OpenROAD flow (flow/) |

## 3. Pins

The analog macro, `pll` (spice/pll.spice):

| pin | direction | what it is |
|---|---|---|
| vdd, vss | supply | the tile's 0.7 V digital supply (±5 %) and ground |
| ref | in | 250 MHz reference, CMOS |
| en | in | high: bias on; low: the PLL is off (bias_cgm clamps its outputs; cells/bias_cgm.md gives the off-state current) |
| hold | in | high: vctrl, the filter's node in and C1's node held at vmid (the band search's preset), and the PFD held clear (up and dn low) |
| b3..b0 | in | band code, the frequency rising with the code |
| m3..m0 | in | counter ratio M = 5..9, N = 2M = 10..18 |
| clk_out | out | the output clock, CMOS, to the tile's clock root |
| fb | out | the divided clock (250 MHz in lock), to the logic |
| wide | out | high once up or dn has lasted longer than the lock window (about 150 ps), until the next reference edge; to the logic |

The logic, `avrin_ctrl` (rtl/avrin_ctrl.sv):

| pin | direction | what it is |
|---|---|---|
| ref_clk | in | the 250 MHz reference: the logic's clock |
| rst_n | in | reset, low active: asserts at once, releases on ref_clk (two flops) |
| fb_clk | in | the pll's fb, counted against ref_clk in the band search (an 8-bit Gray count, two flops a bit into ref_clk) |
| pfd_wide | in | the pll's wide, sampled on ref_clk's rising edge (two flops): a clean cycle is one with it low |
| reg_wr, reg_addr[1:0], reg_wdata[7:0] | in | register write, on ref_clk |
| en, hold, band[3:0], m[3:0] | out | to the pll's en, hold, b3..b0, m3..m0 (en, hold and band are flops: no decoding glitch reaches the analog) |
| lock, lol | out | lock (seven clean cycles in a row, counted from 64 cycles after hold falls); sticky loss of lock |
| reg_rdata[7:0] | out | the register at reg_addr, read combinationally |

## 4. Registers and modes

| addr | name | bits | reset | meaning |
|---|---|---|---|---|
| 0 | CTRL | [0] enable, [1] restart, [2] manual | 1, 0, 0 | enable 0: off. restart: write 1 to search again (reads 0). manual 1: the band is BAND's written code, no search |
| 1 | RATIO | [3:0] M | 8 (N = 16, 4 GHz) | M = 5..9; any other byte is refused (M kept, STATUS.bad_ratio set); a valid write, even of the same value, retunes |
| 2 | BAND | [3:0] | 0 | write: the manual code (applied at once while manual is 1); read: the band in use |
| 3 | STATUS | [0] lock, [1] lol, [2] cal_failed, [3] bad_ratio, [4] searching | 0 | lol and bad_ratio sticky, cleared by writing 1; the others read the present state |

A write in the first two reference edges after reset is lost (the reset synchroniser holds the
registers that long).

| RATIO (M) | N | clk_out |
|---|---|---|
| 5 | 10 | 2.5 GHz |
| 6 | 12 | 3.0 GHz |
| 7 | 14 | 3.5 GHz |
| 8 | 16 | 4.0 GHz |
| 9 | 18 | 4.5 GHz |

Modes (the sequencer; rtl/README.md gives the rules in full, rtl/avrin_params.svh their numbers):

| state | en | hold | lock | leaves |
|---|---|---|---|---|
| OFF | 0 | 1 | 0 | to BIAS once CTRL.enable is 1 (its reset value) |
| BIAS | 1 | 1 | 0 | after 256 cycles (1.024 µs): to SEARCH, or with manual to TRACK on BAND's code |
| SEARCH | 1 | 1 | 0 | successive approximation over the four bits, the fb count against 64 reference cycles at vctrl = vmid, then of the two neighbouring codes (the highest slow one and the next) the one with the larger margin left to its end of the control range, by the reach from vmid that the rule assumes (BAND_REACH_DOWN_PCT 6 below, BAND_REACH_UP_PCT 10 above, % of the target, ss_hot's least reach; counts e_hi fast and e_lo slow of 64: the fast code iff e_lo − e_hi ≥ 4), accepted within BAND_DOWN_PCT 8 (fast) or BAND_UP_PCT 9 (slow) of the target (rtl/avrin_params.svh, rtl/README.md); 1.192 µs (1.488 µs where code 0 is measured); to TRACK, or to CALFAIL if no band holds N × 250 MHz |
| TRACK | 1 | 0 | 0 | to LOCKED after 7 clean cycles in a row, counted from 64 cycles after hold falls; after 512 cycles without lock, to SEARCH again |
| LOCKED | 1 | 0 | 1 | a wide cycle: lock 0, STATUS.lol set, back to TRACK |
| CALFAIL | 1 | 1 | 0 | STATUS.cal_failed; stays until a retune or enable 0 |

CTRL.enable 0 sends every state to OFF at once. hold drives the PFD's clear as well as the filter's
switch, so the PFD is clear in every state but TRACK and LOCKED.

## 5. Conditions and corners

Resistors and capacitors are ideal (ASAP7 has none), spread ±15 % over the corners; every local net
carries 0.15 fF of wire load, spread like the capacitors; the 2x column doubles it. Mismatch is a
threshold offset (delvtrand) of 15 mV sigma on every transistor instance, an array's every unit its
own: the short mismatch bench at 20 fixed seeds (CI), and the whole loop at 5 seeds (make loop_mc, a
recorded sweep, section 6).

| corner | process | vdd | temperature | R, C | wire load a net |
|---|---|---|---|---|---|
| tt | TT | 0.700 V | 25 °C | × 1.00 | 0.15 fF |
| ss_hot | SS | 0.665 V | 125 °C | × 1.15 | 0.1725 fF |
| ff_cold | FF | 0.735 V | −40 °C | × 0.85 | 0.1275 fF |

## 6. Every limit at every corner, at 1x and 2x wire loads

Transistors: the schematic netlists with junction areas and wire loads, ideal R and C at the corner's
spread, no node shunt in the loop's and the oscillator's transient runs (their operating points are
found with one in a finding run of one time step). Model: the behavioural loop and the small-signal
figures, its parameters from block runs on the transistors at the same corner. Random jitter is an
estimate (.noise on the transistors and the ring's impulse sensitivity, through the model's closed
loop). The table below gives each row at each corner it names, with its limit, margin, the
sign-off's status of the row (read from the run's report.json; the table judges no figure) and the 2x
column; the block after it gives the quantities behind the rows: the bands, pushing at every lock
point (vco_lock_push.csv), the cases where bandwidth and peaking fall, the loop bench's lock point,
the noise sources' shares, and the mismatch rows over their 20 seeds (nominal, mean, sigma, least,
most, the worst seed, the seeds beyond the limit). Both name the run they were made from.

<!-- datasheet_table.py: begin -->
<!-- Generated by scripts/datasheet_table.py from each run's spec/values.csv and report.json, the
     limits (signoff/avrin.limits.toml) and signoff/pending; do not edit by hand: `make datasheet`
     renews it (RUN1="name of the run"), `make wire2x` fills the 2x column. -->

- **1x wire loads**: the .ci/run of dc6e5b3, SIGNOFF PASS.
- **2x wire loads** (`-D wire_scale=2`): **not yet run**; `make wire2x` runs it and fills the 2x columns.
- Status: the sign-off's own word on the row in that run (its report.json: a binding row's item, met or missed, "pending" where the run's pending list covered it; a stretch row's note), over every corner the run measured, so the same on each of the row's corner lines; this table judges no figure. "not measured": the run gave no figure of the row at all.
- Margin: the distance from the figure to its bound in the row's unit, positive inside, and as a share of the bound; moved: the 2x margin less the 1x margin, in the row's unit (negative: less margin at 2x).

| row | corner | limit | figure, 1x | margin, 1x | status, 1x | figure, 2x | margin, 2x | status, 2x | margin moved | from |
|---|---|---|---|---|---|---|---|---|---|---|
| band_low | tt | <= 2.5 GHz | 1.779 | 0.7206 (+28.8 %) | met | not yet run |  |  |  | transistors (oscillator bench) |
| band_low | ss_hot | <= 2.5 GHz | 1.488 | 1.012 (+40.5 %) | met | not yet run |  |  |  | transistors (oscillator bench) |
| band_low | ff_cold | <= 2.5 GHz | 2.259 | 0.2408 (+9.6 %) | met | not yet run |  |  |  | transistors (oscillator bench) |
| band_high | tt | >= 4.5 GHz | 6.685 | 2.185 (+48.6 %) | met | not yet run |  |  |  | transistors (oscillator bench) |
| band_high | ss_hot | >= 4.5 GHz | 5.456 | 0.9563 (+21.3 %) | met | not yet run |  |  |  | transistors (oscillator bench) |
| band_high | ff_cold | >= 4.5 GHz | 8.614 | 4.114 (+91.4 %) | met | not yet run |  |  |  | transistors (oscillator bench) |
| band_overlap | tt | >= 15 % | 49.33 | 34.33 (+228.8 %) | met | not yet run |  |  |  | transistors (oscillator bench) |
| band_overlap | ss_hot | >= 15 % | 18.21 | 3.213 (+21.4 %) | met | not yet run |  |  |  | transistors (oscillator bench) |
| band_overlap | ff_cold | >= 15 % | 66.66 | 51.66 (+344.4 %) | met | not yet run |  |  |  | transistors (oscillator bench) |
| supply_pushing | tt | <= 0.25 %/% | 0.0128 | 0.2372 (+94.9 %) | met | not yet run |  |  |  | transistors (oscillator bench) |
| supply_pushing | ss_hot | <= 0.25 %/% | 0.0621 | 0.1879 (+75.2 %) | met | not yet run |  |  |  | transistors (oscillator bench) |
| supply_pushing | ff_cold | <= 0.25 %/% | 0.0073 | 0.2427 (+97.1 %) | met | not yet run |  |  |  | transistors (oscillator bench) |
| supply_pushing_lock | tt | <= 0.25 %/% | 0.0118 | 0.2382 (+95.3 %) | met | not yet run |  |  |  | transistors (oscillator bench) |
| supply_pushing_lock | ss_hot | <= 0.25 %/% | 0.0553 | 0.1947 (+77.9 %) | met | not yet run |  |  |  | transistors (oscillator bench) |
| supply_pushing_lock | ff_cold | <= 0.25 %/% | 0.0068 | 0.2432 (+97.3 %) | met | not yet run |  |  |  | transistors (oscillator bench) |
| lock_tt | tt | <= 10 ps | 0.4146 | 9.585 (+95.9 %) | met | not yet run |  |  |  | transistors (loop bench) |
| lock_corners | tt | <= 10 ps | 0.4146 | 9.585 (+95.9 %) | met | not yet run |  |  |  | transistors (loop bench) |
| lock_corners | ss_hot | <= 10 ps | 0.5423 | 9.458 (+94.6 %) | met | not yet run |  |  |  | transistors (loop bench) |
| lock_corners | ff_cold | <= 10 ps | 0.1051 | 9.895 (+98.9 %) | met | not yet run |  |  |  | transistors (loop bench) |
| output_frequency | tt | <= 100 ppm | 5.031 | 94.97 (+95.0 %) | met | not yet run |  |  |  | transistors (loop bench) |
| output_frequency | ss_hot | <= 100 ppm | 0.994 | 99.01 (+99.0 %) | met | not yet run |  |  |  | transistors (loop bench) |
| output_frequency | ff_cold | <= 100 ppm | 0.4465 | 99.55 (+99.6 %) | met | not yet run |  |  |  | transistors (loop bench) |
| reference_spur | tt | <= -35 dBc | -78.41 | 43.41 | met | not yet run |  |  |  | transistors (loop bench) |
| reference_spur | ss_hot | <= -35 dBc | -77.36 | 42.36 | met | not yet run |  |  |  | transistors (loop bench) |
| reference_spur | ff_cold | <= -35 dBc | -86.7 | 51.7 | met | not yet run |  |  |  | transistors (loop bench) |
| static_phase_error | tt | <= 40 ps | 0.2183 | 39.78 (+99.5 %) | met | not yet run |  |  |  | transistors (loop bench) |
| static_phase_error | ss_hot | <= 40 ps | 0.9603 | 39.04 (+97.6 %) | met | not yet run |  |  |  | transistors (loop bench) |
| static_phase_error | ff_cold | <= 40 ps | 0.6436 | 39.36 (+98.4 %) | met | not yet run |  |  |  | transistors (loop bench) |
| static_phase_error_mismatch | tt | <= 40 ps | 10.2 | 29.8 (+74.5 %) | met | not yet run |  |  |  | transistors, 20 mismatch seeds at tt (mismatch bench) |
| mismatch_ring_start | tt | <= 0 seeds | 0 | 0 | met | not yet run |  |  |  | transistors, 20 mismatch seeds at tt (mismatch bench) |
| mismatch_pump_current | tt | <= 25 % | 14.72 | 10.28 (+41.1 %) | met | not yet run |  |  |  | transistors, 20 mismatch seeds at tt (mismatch bench) |
| power | tt | <= 20 mW | 2.088 | 17.91 (+89.6 %) | met | not yet run |  |  |  | transistors (loop bench) |
| model_agreement | tt | <= 20 % | 1.073 | 18.93 (+94.6 %) | met | not yet run |  |  |  | model against transistors (loop bench) |
| model_agreement | ss_hot | <= 20 % | 1.629 | 18.37 (+91.9 %) | met | not yet run |  |  |  | model against transistors (loop bench) |
| model_agreement | ff_cold | <= 20 % | 2.402 | 17.6 (+88.0 %) | met | not yet run |  |  |  | model against transistors (loop bench) |
| bandwidth_typical | tt | 7.2 to 8.8 MHz | 8.027 | 0.773 (+8.8 %) | met | not yet run |  |  |  | model (block runs on the transistors) |
| bandwidth_least | tt | >= 4 MHz | 5.662 | 1.662 (+41.5 %) | met | not yet run |  |  |  | model (block runs on the transistors) |
| bandwidth_least | ss_hot | >= 4 MHz | 5.387 | 1.387 (+34.7 %) | met | not yet run |  |  |  | model (block runs on the transistors) |
| bandwidth_least | ff_cold | >= 4 MHz | 4.531 | 0.5307 (+13.3 %) | met | not yet run |  |  |  | model (block runs on the transistors) |
| bandwidth_most | tt | <= 20 MHz | 8.743 | 11.26 (+56.3 %) | met | not yet run |  |  |  | model (block runs on the transistors) |
| bandwidth_most | ss_hot | <= 20 MHz | 8.758 | 11.24 (+56.2 %) | met | not yet run |  |  |  | model (block runs on the transistors) |
| bandwidth_most | ff_cold | <= 20 MHz | 8.092 | 11.91 (+59.5 %) | met | not yet run |  |  |  | model (block runs on the transistors) |
| jitter_peaking | tt | <= 1.5 dB | 0.6237 | 0.8763 (+58.4 %) | met | not yet run |  |  |  | model (block runs on the transistors) |
| jitter_peaking | ss_hot | <= 1.5 dB | 0.5263 | 0.9737 (+64.9 %) | met | not yet run |  |  |  | model (block runs on the transistors) |
| jitter_peaking | ff_cold | <= 1.5 dB | 1.011 | 0.4887 (+32.6 %) | met | not yet run |  |  |  | model (block runs on the transistors) |
| random_jitter | tt | <= 4 ps | 2.757 | 1.243 (+31.1 %) | met | not yet run |  |  |  | model, an estimate (.noise and the ring's ISF) |
| cold_start | tt | <= 4 us | 3.515 | 0.485 (+12.1 %) | met | not yet run |  |  |  | model, the logic in d_cosim |
| cold_start | ss_hot | <= 4 us | 3.587 | 0.413 (+10.3 %) | met | not yet run |  |  |  | model, the logic in d_cosim |
| cold_start | ff_cold | <= 4 us | 3.319 | 0.681 (+17.0 %) | met | not yet run |  |  |  | model, the logic in d_cosim |
| logic_bench | tt | <= 0 checks | 0 | 0 | met | not yet run |  |  |  | RTL (logic bench, Icarus) |
| logic_cases | tt | >= 8 cases | 20 | 12 (+150.0 %) | met | not yet run |  |  |  | RTL (logic bench, Icarus) |
| logic_reset | tt | <= 0 outputs | 0 | 0 | met | not yet run |  |  |  | RTL (logic bench, Icarus) |
| flow_setup_slow | tt | >= 0 ns | 0.4565 | 0.4565 | met | not yet run |  |  |  | routed layout (OpenROAD flow, OpenSTA) |
| flow_hold_slow | tt | >= 0 ns | 0.0527 | 0.0527 | met | not yet run |  |  |  | routed layout (OpenROAD flow, OpenSTA) |
| flow_setup_fast | tt | >= 0 ns | 0.7275 | 0.7275 | met | not yet run |  |  |  | routed layout (OpenROAD flow, OpenSTA) |
| flow_hold_fast | tt | >= 0 ns | 0.0208 | 0.0208 | met | not yet run |  |  |  | routed layout (OpenROAD flow, OpenSTA) |
| flow_derate | tt | >= 5 % | 5 | 0 (+0.0 %) | met | not yet run |  |  |  | routed layout (OpenROAD flow, OpenSTA) |
| flow_violations | tt | <= 0 markers | 0 | 0 | met | not yet run |  |  |  | routed layout (OpenROAD flow, OpenSTA) |
| random_jitter_stretch (stretch) | tt | <= 3 ps | 2.757 | 0.2427 (+8.1 %) | stretch, met on the schematic | not yet run |  |  |  | model, an estimate (.noise and the ring's ISF) |
| supply_ripple_jitter (stretch) | tt | <= 8 ps | 0.5314 | 7.469 (+93.4 %) | stretch, met on the schematic | not yet run |  |  |  | model (block runs on the transistors) |
| supply_ripple_jitter (stretch) | ss_hot | <= 8 ps | 2.545 | 5.455 (+68.2 %) | stretch, met on the schematic | not yet run |  |  |  | model (block runs on the transistors) |
| supply_ripple_jitter (stretch) | ff_cold | <= 8 ps | 0.2499 | 7.75 (+96.9 %) | stretch, met on the schematic | not yet run |  |  |  | model (block runs on the transistors) |
| duty_cycle (stretch) | tt | <= 5 % | 0.08414 | 4.916 (+98.3 %) | stretch, met on the schematic | not yet run |  |  |  | transistors (loop bench) |
| duty_cycle (stretch) | ss_hot | <= 5 % | 0.347 | 4.653 (+93.1 %) | stretch, met on the schematic | not yet run |  |  |  | transistors (loop bench) |
| duty_cycle (stretch) | ff_cold | <= 5 % | 0.2537 | 4.746 (+94.9 %) | stretch, met on the schematic | not yet run |  |  |  | transistors (loop bench) |

Binding rows by the sign-off's status, 1x (30 rows): 30 met.
At 1x wire loads the sign-off's status of every binding row is met.

signoff/pending when this table was made:
- part loop_mc: run once (make loop_mc on a1ab20f, whose circuits are be78774's, earlier than this tree's: before the pump's source on the bias core's vbp, the varactor's slices on vcm, the vbn feed's mixed law, the K = 64 bias core, the filter's third hold switch, the pump buffer's 64-fin mirrors and band 0's own pair in the bank; not rerun on this tree's; each seed from its own band and preset; the README's known issues give the five seeds): seed 3's decks found no operating point without a node shunt, so its loop ran with 0.3 GOhm on every node and its static phase, 38.81 ps, carries that shunt's current (about 41 ps at that shunt, an estimate); seeds 1 and 5 had not settled by 400 ns, and seed 4's settling test fired at 4 ns while its phase still fell 0.5 ps every 32 ns (the test's 10 ps window holds its whole swing: with no phase step it does not tell settled from moving); the seeds' draws are not the short mismatch bench's, so the two are not compared seed by seed; a recorded sweep, not CI
- part wire_load_report: the report on how every margin moves with doubled wire loads (-D wire_scale=2) is not of this tree's circuits: its runs (make wire2x and signoff sim of the vco and loop benches on f349d4f, the mismatch bench on ba397a8: docs/datasheet.md, "How the margins move with doubled wire loads") were on be78774's circuits, before the pump's source on vbp, vcm, the mixed vbn feed, the K = 64 bias core, the filter's third hold switch, the pump buffer's 64-fin mirrors and band 0's own pair; and the loop at ff_cold was never measured at 2x (its main run had not settled at 440 ns, C1 still drifting -0.64 mV/us, and ran past the bench's 90 minutes), so its six ff_cold rows at 2x have no figure; make wire2x on this tree renews it
<!-- datasheet_table.py: end -->

<!-- datasheet_quantities.py: begin -->
<!-- Generated by scripts/datasheet_quantities.py from the run folders named below (each bench's
     files in spec/BENCH/CORNER/); do not edit by hand: `make datasheet` renews it. -->

- **1x wire loads**: the .ci/run of dc6e5b3, SIGNOFF PASS.
- **2x wire loads**: not yet run (`make wire2x`).
- Change: 2x less 1x, and as a share of the 1x figure; **against the load** marks a figure that moved the other way from what more capacitance on every net should do.

**Bands** (oscillator bench, transistors): each band's frequency with vctrl held at the low and at the high end of the control range, nominal vdd (vco_bands.csv), GHz.

| band | corner | f_lo 1x | f_lo 2x | change | f_hi 1x | f_hi 2x | change |
|---|---|---|---|---|---|---|---|
| 0 | tt | 1.779 | not yet run | not yet run | 2.142 | not yet run | not yet run |
| 1 | tt | 1.963 | not yet run | not yet run | 2.39 | not yet run | not yet run |
| 2 | tt | 2.063 | not yet run | not yet run | 2.518 | not yet run | not yet run |
| 3 | tt | 2.168 | not yet run | not yet run | 2.653 | not yet run | not yet run |
| 4 | tt | 2.296 | not yet run | not yet run | 2.814 | not yet run | not yet run |
| 5 | tt | 2.423 | not yet run | not yet run | 2.979 | not yet run | not yet run |
| 6 | tt | 2.572 | not yet run | not yet run | 3.17 | not yet run | not yet run |
| 7 | tt | 2.729 | not yet run | not yet run | 3.375 | not yet run | not yet run |
| 8 | tt | 2.938 | not yet run | not yet run | 3.635 | not yet run | not yet run |
| 9 | tt | 3.14 | not yet run | not yet run | 3.899 | not yet run | not yet run |
| 10 | tt | 3.382 | not yet run | not yet run | 4.212 | not yet run | not yet run |
| 11 | tt | 3.644 | not yet run | not yet run | 4.556 | not yet run | not yet run |
| 12 | tt | 3.982 | not yet run | not yet run | 4.99 | not yet run | not yet run |
| 13 | tt | 4.336 | not yet run | not yet run | 5.458 | not yet run | not yet run |
| 14 | tt | 4.774 | not yet run | not yet run | 6.031 | not yet run | not yet run |
| 15 | tt | 5.264 | not yet run | not yet run | 6.685 | not yet run | not yet run |
| 0 | ss_hot | 1.488 | not yet run | not yet run | 1.683 | not yet run | not yet run |
| 1 | ss_hot | 1.647 | not yet run | not yet run | 1.878 | not yet run | not yet run |
| 2 | ss_hot | 1.735 | not yet run | not yet run | 1.981 | not yet run | not yet run |
| 3 | ss_hot | 1.827 | not yet run | not yet run | 2.091 | not yet run | not yet run |
| 4 | ss_hot | 1.939 | not yet run | not yet run | 2.221 | not yet run | not yet run |
| 5 | ss_hot | 2.051 | not yet run | not yet run | 2.356 | not yet run | not yet run |
| 6 | ss_hot | 2.183 | not yet run | not yet run | 2.512 | not yet run | not yet run |
| 7 | ss_hot | 2.323 | not yet run | not yet run | 2.68 | not yet run | not yet run |
| 8 | ss_hot | 2.508 | not yet run | not yet run | 2.894 | not yet run | not yet run |
| 9 | ss_hot | 2.689 | not yet run | not yet run | 3.111 | not yet run | not yet run |
| 10 | ss_hot | 2.907 | not yet run | not yet run | 3.37 | not yet run | not yet run |
| 11 | ss_hot | 3.145 | not yet run | not yet run | 3.656 | not yet run | not yet run |
| 12 | ss_hot | 3.453 | not yet run | not yet run | 4.019 | not yet run | not yet run |
| 13 | ss_hot | 3.779 | not yet run | not yet run | 4.414 | not yet run | not yet run |
| 14 | ss_hot | 4.185 | not yet run | not yet run | 4.9 | not yet run | not yet run |
| 15 | ss_hot | 4.644 | not yet run | not yet run | 5.456 | not yet run | not yet run |
| 0 | ff_cold | 2.259 | not yet run | not yet run | 2.921 | not yet run | not yet run |
| 1 | ff_cold | 2.48 | not yet run | not yet run | 3.253 | not yet run | not yet run |
| 2 | ff_cold | 2.601 | not yet run | not yet run | 3.421 | not yet run | not yet run |
| 3 | ff_cold | 2.727 | not yet run | not yet run | 3.598 | not yet run | not yet run |
| 4 | ff_cold | 2.881 | not yet run | not yet run | 3.808 | not yet run | not yet run |
| 5 | ff_cold | 3.033 | not yet run | not yet run | 4.023 | not yet run | not yet run |
| 6 | ff_cold | 3.211 | not yet run | not yet run | 4.271 | not yet run | not yet run |
| 7 | ff_cold | 3.397 | not yet run | not yet run | 4.534 | not yet run | not yet run |
| 8 | ff_cold | 3.644 | not yet run | not yet run | 4.869 | not yet run | not yet run |
| 9 | ff_cold | 3.879 | not yet run | not yet run | 5.204 | not yet run | not yet run |
| 10 | ff_cold | 4.16 | not yet run | not yet run | 5.598 | not yet run | not yet run |
| 11 | ff_cold | 4.46 | not yet run | not yet run | 6.029 | not yet run | not yet run |
| 12 | ff_cold | 4.846 | not yet run | not yet run | 6.567 | not yet run | not yet run |
| 13 | ff_cold | 5.243 | not yet run | not yet run | 7.14 | not yet run | not yet run |
| 14 | ff_cold | 5.73 | not yet run | not yet run | 7.834 | not yet run | not yet run |
| 15 | ff_cold | 6.266 | not yet run | not yet run | 8.614 | not yet run | not yet run |

**Least overlap of two neighbouring bands** (the shared span over the narrower band; oscillator bench, transistors):

| corner | 1x | 2x | change |
|---|---|---|---|
| tt | 49.33 % (bands 0 and 1) | not yet run | not yet run |
| ss_hot | 18.21 % (bands 0 and 1) | not yet run | not yet run |
| ff_cold | 66.66 % (bands 0 and 1) | not yet run | not yet run |

**Lock points** (oscillator bench, transistors; vco_lock_push.csv): at each ratio the band that the logic's search picks on the curves, the control where it holds N x 250 MHz, the supply pushing there (vdd +-1 %, %/%, limit 0.25), and Kvco there: the slope of the parabola through the band's f_lo, f_mid, f_hi (GHz/V). Beside it the model bench's held steps in the same band at the control it finds on its own curves (kvco_steps.csv: two held runs 10 mV either side, transistors); not measured where the model bench has no pair in that band.

| N | corner | band, vctrl 1x | band, vctrl 2x | pushing 1x | pushing 2x | change | Kvco 1x | Kvco 2x | change | held Kvco 1x | held Kvco 2x | change |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 10 | tt | 4, 0.325 V | not yet run | 0.0088 | not yet run | not yet run | 1.268 | not yet run | not yet run | 1.423 (at 0.329 V) | not yet run | not yet run |
| 12 | tt | 7, 0.336 V | not yet run | 0.0114 | not yet run | not yet run | 1.593 | not yet run | not yet run | 1.738 (at 0.339 V) | not yet run | not yet run |
| 14 | tt | 9, 0.357 V | not yet run | 0.0114 | not yet run | not yet run | 1.909 | not yet run | not yet run | 2.057 (at 0.359 V) | not yet run | not yet run |
| 16 | tt | 11, 0.323 V | not yet run | 0.0114 | not yet run | not yet run | 2.227 | not yet run | not yet run | 2.227 (at 0.325 V) | not yet run | not yet run |
| 18 | tt | 12, 0.372 V | not yet run | 0.0118 | not yet run | not yet run | 2.566 | not yet run | not yet run | 2.733 (at 0.374 V) | not yet run | not yet run |
| 10 | ss_hot | 7, 0.350 V | not yet run | 0.0459 | not yet run | not yet run | 0.996 | not yet run | not yet run | 1.088 (at 0.350 V) | not yet run | not yet run |
| 12 | ss_hot | 9, 0.432 V | not yet run | 0.0466 | not yet run | not yet run | 1.291 | not yet run | not yet run | 1.327 (at 0.428 V) | not yet run | not yet run |
| 14 | ss_hot | 11, 0.419 V | not yet run | 0.0473 | not yet run | not yet run | 1.549 | not yet run | not yet run | 1.635 (at 0.415 V) | not yet run | not yet run |
| 16 | ss_hot | 13, 0.297 V | not yet run | 0.0526 | not yet run | not yet run | 1.663 | not yet run | not yet run | 1.6 (at 0.297 V) | not yet run | not yet run |
| 18 | ss_hot | 14, 0.332 V | not yet run | 0.0553 | not yet run | not yet run | 1.959 | not yet run | not yet run | 1.997 (at 0.333 V) | not yet run | not yet run |
| 10 | ff_cold | 0, 0.335 V | not yet run | 0.0068 | not yet run | not yet run | 1.465 | not yet run | not yet run | 1.819 (at 0.342 V) | not yet run | not yet run |
| 12 | ff_cold | 2, 0.388 V | not yet run | 0.0043 | not yet run | not yet run | 1.929 | not yet run | not yet run | 2.149 (at 0.389 V) | not yet run | not yet run |
| 14 | ff_cold | 5, 0.381 V | not yet run | 0.0051 | not yet run | not yet run | 2.308 | not yet run | not yet run | 2.574 (at 0.383 V) | not yet run | not yet run |
| 16 | ff_cold | 7, 0.405 V | not yet run | 0.0058 | not yet run | not yet run | 2.717 | not yet run | not yet run | 2.889 (at 0.406 V) | not yet run | not yet run |
| 18 | ff_cold | 9, 0.377 V | not yet run | 0.0047 | not yet run | not yet run | 3.072 | not yet run | not yet run | 3.299 (at 0.380 V) | not yet run | not yet run |

**Bandwidth and peaking** (model, its parameters from block runs on the transistors at the same corner): bw at N = 16 in the searched band; the least and most bandwidth and the most peaking over N = 10..18 and every band that holds N x 250 MHz, with the case where each falls.

| quantity | corner | unit | 1x | case, 1x | 2x | case, 2x | change |
|---|---|---|---|---|---|---|---|
| bw_mhz | tt | MHz | 8.027 | N 16, band 11, vctrl 0.325 V | not yet run | not yet run | not yet run |
| bw_min_mhz | tt | MHz | 5.662 | N 10, band 2, vctrl 0.536 V | not yet run | not yet run | not yet run |
| bw_max_mhz | tt | MHz | 8.743 | N 18, band 13, vctrl 0.211 V | not yet run | not yet run | not yet run |
| peaking_db | tt | dB | 0.6237 | N 10, band 2, vctrl 0.536 V | not yet run | not yet run | not yet run |
| bw_mhz | ss_hot | MHz | 7.944 | N 16, band 13, vctrl 0.297 V | not yet run | not yet run | not yet run |
| bw_min_mhz | ss_hot | MHz | 5.387 | N 10, band 6, vctrl 0.503 V | not yet run | not yet run | not yet run |
| bw_max_mhz | ss_hot | MHz | 8.758 | N 18, band 14, vctrl 0.333 V | not yet run | not yet run | not yet run |
| peaking_db | ss_hot | dB | 0.5263 | N 10, band 6, vctrl 0.503 V | not yet run | not yet run | not yet run |
| bw_mhz | ff_cold | MHz | 7.771 | N 16, band 7, vctrl 0.406 V | not yet run | not yet run | not yet run |
| bw_min_mhz | ff_cold | MHz | 4.531 | N 10, band 1, vctrl 0.167 V | not yet run | not yet run | not yet run |
| bw_max_mhz | ff_cold | MHz | 8.092 | N 10, band 0, vctrl 0.342 V | not yet run | not yet run | not yet run |
| peaking_db | ff_cold | dB | 1.011 | N 10, band 1, vctrl 0.167 V | not yet run | not yet run | not yet run |

**PFD and divider** (the model bench's block runs, transistors: params/blocks.txt), ps:

| quantity | corner | unit | 1x | 2x | change | from |
|---|---|---|---|---|---|---|
| PFD reset pulse, up | tt | ps | 44.59 | not yet run | not yet run | transistors (model bench's block runs) |
| PFD reset pulse, dn | tt | ps | 46.05 | not yet run | not yet run | transistors (model bench's block runs) |
| PFD delay, ref to up | tt | ps | 45.16 | not yet run | not yet run | transistors (model bench's block runs) |
| divider delay | tt | ps | 57.17 | not yet run | not yet run | transistors (model bench's block runs) |
| PFD reset pulse, up | ss_hot | ps | 62.52 | not yet run | not yet run | transistors (model bench's block runs) |
| PFD reset pulse, dn | ss_hot | ps | 64.69 | not yet run | not yet run | transistors (model bench's block runs) |
| PFD delay, ref to up | ss_hot | ps | 62.91 | not yet run | not yet run | transistors (model bench's block runs) |
| divider delay | ss_hot | ps | 78.26 | not yet run | not yet run | transistors (model bench's block runs) |
| PFD reset pulse, up | ff_cold | ps | 32.83 | not yet run | not yet run | transistors (model bench's block runs) |
| PFD reset pulse, dn | ff_cold | ps | 34.1 | not yet run | not yet run | transistors (model bench's block runs) |
| PFD delay, ref to up | ff_cold | ps | 33.53 | not yet run | not yet run | transistors (model bench's block runs) |
| divider delay | ff_cold | ps | 43.27 | not yet run | not yet run | transistors (model bench's block runs) |

**The divider's top frequency at ff_cold: not measured.** No bench of the sign-off measures it: the model bench's divider run is at a 4 GHz clock, and the oscillator bench loads the ring with the divider's first stage without judging its division.

**The loop bench** (transistors, the whole PLL at N = 16 after a phase step, over its last 32 reference cycles): static phase measured and from the charge balance (what the mean would be with the loop at rest), the tail between them, C1's drift.

| quantity | corner | unit | 1x | 2x | change | from |
|---|---|---|---|---|---|---|
| band | tt | code | 11 | not yet run | not yet run | transistors (loop bench) |
| vpre | tt | V | 0.3274 | not yet run | not yet run | transistors (loop bench) |
| kvco_ghz_per_v | tt | GHz/V | 2.223 | not yet run | not yet run | transistors (loop bench) |
| icp_ua | tt | uA | 51.1 | not yet run | not yet run | transistors (loop bench) |
| spur_dbc | tt | dBc | -78.41 | not yet run | not yet run | transistors (loop bench) |
| static_phase_ps | tt | ps | 0.2183 | not yet run | not yet run | transistors (loop bench) |
| static_phase_balance_ps | tt | ps | 0.08376 | not yet run | not yet run | transistors (loop bench) |
| tail_ps | tt | ps | -0.3021 | not yet run | not yet run | transistors (loop bench) |
| c1_drift_mv_per_us | tt | mV/us | -0.04628 | not yet run | not yet run | transistors (loop bench) |
| power_mw | tt | mW | 2.088 | not yet run | not yet run | transistors (loop bench) |
| run_end | tt | 1 settled, 2 lost, 0 neither | 1 | not yet run | not yet run | transistors (loop bench) |
| settle_ns | tt | ns | 64.05 | not yet run | not yet run | transistors (loop bench) |
| band | ss_hot | code | 13 | not yet run | not yet run | transistors (loop bench) |
| vpre | ss_hot | V | 0.3014 | not yet run | not yet run | transistors (loop bench) |
| kvco_ghz_per_v | ss_hot | GHz/V | 1.666 | not yet run | not yet run | transistors (loop bench) |
| icp_ua | ss_hot | uA | 59.9 | not yet run | not yet run | transistors (loop bench) |
| spur_dbc | ss_hot | dBc | -77.36 | not yet run | not yet run | transistors (loop bench) |
| static_phase_ps | ss_hot | ps | 0.9603 | not yet run | not yet run | transistors (loop bench) |
| static_phase_balance_ps | ss_hot | ps | 1.349 | not yet run | not yet run | transistors (loop bench) |
| tail_ps | ss_hot | ps | -0.389 | not yet run | not yet run | transistors (loop bench) |
| c1_drift_mv_per_us | ss_hot | mV/us | -0.06772 | not yet run | not yet run | transistors (loop bench) |
| power_mw | ss_hot | mW | 2.026 | not yet run | not yet run | transistors (loop bench) |
| run_end | ss_hot | 1 settled, 2 lost, 0 neither | 1 | not yet run | not yet run | transistors (loop bench) |
| settle_ns | ss_hot | ns | 56.06 | not yet run | not yet run | transistors (loop bench) |
| band | ff_cold | code | 7 | not yet run | not yet run | transistors (loop bench) |
| vpre | ff_cold | V | 0.4046 | not yet run | not yet run | transistors (loop bench) |
| kvco_ghz_per_v | ff_cold | GHz/V | 2.859 | not yet run | not yet run | transistors (loop bench) |
| icp_ua | ff_cold | uA | 46.16 | not yet run | not yet run | transistors (loop bench) |
| spur_dbc | ff_cold | dBc | -86.7 | not yet run | not yet run | transistors (loop bench) |
| static_phase_ps | ff_cold | ps | 0.6436 | not yet run | not yet run | transistors (loop bench) |
| static_phase_balance_ps | ff_cold | ps | 0.6288 | not yet run | not yet run | transistors (loop bench) |
| tail_ps | ff_cold | ps | 0.01485 | not yet run | not yet run | transistors (loop bench) |
| c1_drift_mv_per_us | ff_cold | mV/us | 0.002658 | not yet run | not yet run | transistors (loop bench) |
| power_mw | ff_cold | mW | 2.259 | not yet run | not yet run | transistors (loop bench) |
| run_end | ff_cold | 1 settled, 2 lost, 0 neither | 1 | not yet run | not yet run | transistors (loop bench) |
| settle_ns | ff_cold | ns | 76.04 | not yet run | not yet run | transistors (loop bench) |

**Jitter** (model; random jitter is an estimate: the ring's ISF and .noise on the transistors through the model's closed loop, tt only), ps and each source's share of the variance, %:

| quantity | corner | unit | 1x | 2x | change | from |
|---|---|---|---|---|---|---|
| rj_ps | tt | ps | 2.757 | not yet run | not yet run | model, an estimate |
| share_bias | tt | % | 13.11 | not yet run | not yet run | model, an estimate |
| share_divider | tt | % | 0.32 | not yet run | not yet run | model, an estimate |
| share_filter | tt | % | 2.91 | not yet run | not yet run | model, an estimate |
| share_pump | tt | % | 0.2 | not yet run | not yet run | model, an estimate |
| share_reference | tt | % | 0.11 | not yet run | not yet run | model, an estimate |
| share_ring | tt | % | 83.35 | not yet run | not yet run | model, an estimate |
| dj_ps | tt | ps | 0.5314 | not yet run | not yet run | model |
| dj_ps | ss_hot | ps | 2.545 | not yet run | not yet run | model |
| dj_ps | ff_cold | ps | 0.2499 | not yet run | not yet run | model |

**Mismatch rows at tt** (mismatch bench, transistors: 20 fixed seeds of 15 mV sigma on every transistor, seed 0 the nominal): the spread over seeds 1 to 20.

| quantity | over the seeds | 1x | 2x | change |
|---|---|---|---|---|
| static phase (ps) | nominal | 0.4514 | not yet run | not yet run |
| static phase (ps) | mean | 0.6283 | not yet run | not yet run |
| static phase (ps) | sigma | 4.942 | not yet run | not yet run |
| static phase (ps) | least | -10.2 | not yet run | not yet run |
| static phase (ps) | most | 8.133 | not yet run | not yet run |
| static phase (ps) | worst | 10.2 (seed 8: -10.2) | not yet run | not yet run |
| static phase (ps) | beyond | 0 of 20 (limit 40) | not yet run | not yet run |
| pump current deviation (%) | nominal | 0 | not yet run | not yet run |
| pump current deviation (%) | mean | 7.448 | not yet run | not yet run |
| pump current deviation (%) | sigma | 3.139 | not yet run | not yet run |
| pump current deviation (%) | least | 3.197 | not yet run | not yet run |
| pump current deviation (%) | most | 14.72 | not yet run | not yet run |
| pump current deviation (%) | worst | 14.72 (seed 5: 14.72) | not yet run | not yet run |
| pump current deviation (%) | beyond | 0 of 20 (limit 25) | not yet run | not yet run |
| ring stops (seeds) | nominal | 0 | not yet run | not yet run |
| ring stops (seeds) | mean | 0 | not yet run | not yet run |
| ring stops (seeds) | sigma | 0 | not yet run | not yet run |
| ring stops (seeds) | least | 0 | not yet run | not yet run |
| ring stops (seeds) | most | 0 | not yet run | not yet run |
| ring stops (seeds) | worst | 0 in all (seeds none) | not yet run | not yet run |
| ring stops (seeds) | beyond | 0 of 20 (limit 0) | not yet run | not yet run |
| pump up current (uA) | nominal | 51.1 | not yet run | not yet run |
| pump up current (uA) | mean | 52.02 | not yet run | not yet run |
| pump up current (uA) | sigma | 2.967 | not yet run | not yet run |
| pump up current (uA) | least | 46.21 | not yet run | not yet run |
| pump up current (uA) | most | 56.79 | not yet run | not yet run |
| pump down current (uA) | nominal | 51.09 | not yet run | not yet run |
| pump down current (uA) | mean | 51.79 | not yet run | not yet run |
| pump down current (uA) | sigma | 3.867 | not yet run | not yet run |
| pump down current (uA) | least | 46.42 | not yet run | not yet run |
| pump down current (uA) | most | 58.61 | not yet run | not yet run |

**Plots** (each drawn by a committed script by `make datasheet`; the run each is from):
- docs/plots/tuning_corners.png: scripts/plot_tuning_corners.py from build/signoff/avrin/spec/vco/{tt,ss_hot,ff_cold}/vco_bands.csv (the .ci/run of dc6e5b3; transistors, the oscillator bench); drawn 2026-12-22 19:56 UTC
- docs/plots/lock_tt.png: scripts/plot_lock.py from build/signoff/avrin/spec/loop/tt (the .ci/run of dc6e5b3; the loop bench, transistors and the model on the same step); drawn 2026-12-22 19:56 UTC
- docs/plots/phase_noise_tt.png: scripts/plot_phase_noise.py (model/noise_budget.py) from build/signoff/avrin/spec/model/tt/params and noise/noise (the .ci/run of dc6e5b3; model, an estimate, on the model bench's noise runs of the transistors); drawn 2026-12-22 19:56 UTC
- docs/plots/logic_layout.png: scripts/plot_layout.tcl from build/signoff/avrin/spec/flow/tt/orfs/results/asap7/avrin_ctrl/base/6_final.odb (the .ci/run of dc6e5b3; the routed logic, the stock OpenROAD flow); drawn 2026-12-22 19:56 UTC

The sign-off's status of every binding row is met in the runs named.

Every quantity above was measured in each run named.

<!-- datasheet_quantities.py: end -->

### How the margins move with doubled wire loads

**These runs are of be78774's circuits, not this tree's** (f349d4f, ba397a8 and be78774 hold the same
cells and levels as 96bf676; since then the pump's source mirrors the bias core's vbp, the varactor's
cm slices sit on vcm, the vbn feed has its mixed law, the bias core is K = 64, and since 2c67a29 the
filter has its third hold switch), and they were not rerun on this tree: the generated blocks above
hold no 2x run ("not yet run"), and signoff/pending lists wire_load_report. The figures below are as
those runs recorded them (this section was written at ee49497 and c02cff2), with every wire load
doubled (`-D wire_scale=2`). They came in four parts, because the first whole run's benches ran past
their time-outs on a loaded machine; the blocks of that sheet lettered each part and took each bench
at each corner from the first part that held it:
- **A**, `make wire2x` on f349d4f (`signoff run --only spec -D wire_scale=2`, 2026-12-21 09:14 UTC,
  5970 s of wall, 15,166 CPU-s, SIGNOFF FAIL): the model, logic and flow benches. Its vco and loop
  benches ran past their time-outs (75 and 90 minutes) at a load of 15 to 23 on 8 cores, and its
  mismatch bench was stopped at 10:29 with 10 of its 21 seeds begun, 16 minutes before its time-out.
- **B**, `signoff sim signoff/avrin.toml vco loop -D wire_scale=2` on f349d4f (10:48 UTC, 5402 s,
  11,432 CPU-s): the vco bench at every corner, and the loop bench at tt and ss_hot. Its loop bench at
  ff_cold ran past its 90 minutes unsettled, and with one corner missing `signoff sim` left no value
  for the loop's three-corner rows at tt and ss_hot either (only lock_tt and power): those figures are
  the bench's own lines in B's command logs, typed below.
- **C**, a `signoff sim` of the loop bench at ff_cold alone with every time-out 2.5 times longer (a
  copy of the configuration with patience = 2.5, not committed), started at 12:16 UTC and stopped at
  40 ns of its main run, to leave the machine to the final CI run: it left no figure.
- **D**, `signoff sim signoff/avrin.toml mismatch -D wire_scale=2 --corner tt` on ba397a8 (the mismatch
  bench's present form: figures at 1x as on 96bf676 within 0.001 ps and 0.001 %; 11:09 UTC, 5093 s,
  13,373 CPU-s with 4 seed processes beside other work).

**The loop bench at 2x** (transistors, B's command logs, each corner's own lines; the 1x figures of the
`.ci/run` of be78774 beside them, the bench's own lines too; the same as in the `.ci/run` of 96bf676):

| figure | tt, 1x | tt, 2x | ss_hot, 1x | ss_hot, 2x |
|---|---|---|---|---|
| lock point (band, preset) | 11, 0.3211 V | 11, 0.3671 V | 13, 0.2268 V | 13, 0.3176 V |
| static phase, measured (ps) | 0.054 | 2.446 | 1.109 | 1.908 |
| static phase by charge balance (ps) | 1.081 | 2.202 | 1.307 | 1.873 |
| wander (ps) | 0.362 | 0.505 | 0.494 | 0.160 |
| output frequency (ppm) | 4.91 | 6.45 | 3.17 | 0.55 |
| reference spur (dBc) | −82.2 | −75.2 | −80.1 | −76.9 |
| power (mW) | 2.012 | 2.021 | 2.017 | 2.034 |
| model agreement (%) | 4.33 | 4.28 | 13.06 | 5.91 |
| settled from (ns) | 56 | 64 | 64 | 76 |
| Kvco at the preset (GHz/V), pump (µA) | 2.209, 51.57 | 2.225, 50.98 | 1.346, 56.51 | 1.575, 54.88 |

Every one of these rows keeps a wide margin at 2x (static phase 2.45 ps against 40, spur −75 dBc
against −35, wander 0.5 ps against 10). **At ff_cold the loop did not settle at 2x**: in B its main run
reached 440 ns with the phase error at −1.0 ps but C1 still drifting −0.64 mV/µs (the settling test's
bound is 0.3 mV/µs over 16 cycles), and ran past the bench's 90 minutes; so the loop's ff_cold rows at
2x (lock_corners, output_frequency, reference_spur, static_phase_error, model_agreement, duty_cycle)
are **not measured**. At 1x the same corner settled from 60 ns, with C1 drifting −0.77 mV/µs over its
judged cycles in the `.ci/run` of 96bf676: the slow drift at ff_cold is there at 1x too, and at 2x it
keeps the test from firing. Its cause is not looked into here.

**What moved, and why** (1x: the `.ci/run` of be78774, whose figures are those of 96bf676's; 2x: the parts above; each from the transistors,
or the model where the row is the model's):
- **Frequency falls, as the extra capacitance should make it.** Every band edge is lower at 2x: the top
  band's high end 6.720 → 6.414 GHz at tt (−4.6 %), 5.602 → 5.330 at ss_hot (−4.9 %), 8.507 → 8.163 at
  ff_cold (−4.0 %); the lowest band's low end 1.880 → 1.868, 1.616 → 1.603, 2.337 → 2.329 GHz. The
  overlaps shrink a little (60.9 → 59.4, 33.7 → 31.4, 75.1 → 74.2 %): coverage and the 15 % overlap keep
  their margins at every corner.
- **The PFD's reset pulse lengthens, as it should**: 45.1 → 53.2 ps (up) and 45.9 → 54.1 ps (dn), its
  delay 43.4 → 51.6 ps (the model bench's PFD deck at tt from A, run once more at 1x: transistors on
  f349d4f). The static phase by charge balance doubles with it (1.08 → 2.20 ps at tt): the pump's
  residual up/dn mismatch is integrated over a longer overlap.
- **The loop's bandwidth rises at tt** (bandwidth_typical 8.046 → 8.237 MHz, model; its margin to 8.8 MHz
  falls from 0.75 to 0.56 MHz). This is not the capacitance slowing the loop: with the ring slower,
  band 11 reaches 4 GHz at a higher control (0.3670 V at 2x against 0.3215 V at 1x in the model
  bench's case), where the varactor's slices give more gain: its held-step Kvco 2.284 against 2.211
  GHz/V (+3.3 %), the pump 50.99 against 51.57 µA (−1.1 %), and bandwidth follows Icp Kvco / N
  (+2.4 %). Random jitter falls
  with it (2.793 → 2.743 ps, an estimate), the ring's noise being filtered by a wider loop.
- **The least bandwidth falls at ss_hot**, 5.095 → 4.547 MHz (model; its margin to 4 MHz 0.55 MHz,
  13.7 %): the case where it falls is in the quantities block.
- **Pushing at the lock points rises at ss_hot**, 0.1489 → 0.1579 %/% (its margin 0.092 %/% of 0.25),
  the lock control moving with the bands; at mid control it is unchanged (0.1438 → 0.1425).
- **The static phase under mismatch rises**, 23.81 → 29.04 ps (D, 20 seeds; margin 10.96 ps of 40):
  the same charge-balance term as above, grown with the reset pulse on each seed's own mismatch. The
  pump's current under mismatch is missed at 2x as at 1x (39.48 % against 25 %), and the ring starts at
  every seed.
- Cold start (model) 2.987 / 3.343 / 3.459 → 3.207 / 3.487 / 3.451 µs; peaking 0.614 / 0.545 / 0.982 →
  0.591 / 0.596 / 0.908 dB; ripple jitter at ss_hot 7.23 → 6.36 ps (stretch). The logic and its routed
  layout bear no wire load of the analog cells: their rows are the same in both runs.

**Rows that failed at 2x** on be78774's circuits: mismatch_pump_current (39.48 %, as at 1x on those
circuits; it is met at 1x on this tree's, 16.94 %). No other binding row failed at 2x where it was
measured; the loop's rows at ff_cold were not measured at 2x (above).

### The whole loop under mismatch: make loop_mc, as recorded on a1ab20f (be78774's circuits; not rerun)

The row static_phase_error_mismatch is judged in CI on the short mismatch bench (its 20 seeds: the
table and the quantities block above). The whole transistor loop under mismatch is a recorded sweep,
not CI: `make loop_mc` ran once, on a clean clone of a1ab20f (2026-12-21, tt, transistors, 15 mV sigma
on every one of a seed's 1020 transistor units; benches/loop_mc.tcl), whose circuits are be78774's,
earlier than this tree's (before the pump's source on vbp, vcm, the mixed vbn feed, the K = 64 bias
core and the filter's third hold switch). Each
seed found its own band and preset on fixture decks run on its own devices, then ran the whole loop
from there with no phase step, settled as the loop bench settles it. It was not rerun for this sheet.
The nominal, on the same fixture: band 11, preset 0.3211 V. The figures are as that run recorded them,
and **four of the five are not a settled seed's own figure**, as the last column says:

| seed | band | preset (V) | from nominal (mV) | static phase (ps) | wander (ps) | spur (dBc) | fout (ppm) | what the figure is |
|---|---|---|---|---|---|---|---|---|
| 1 | 11 | 0.3706 | +49.5 | 1.41 | 2.08 | −67.4 | 11.5 | **not settled** by the 400 ns limit (C1 −1.33 mV/µs): its last 32 cycles; its phase still rose about 0.5 ps every 32 ns to the end |
| 2 | 11 | 0.3270 | +5.9 | 15.69 | 0.03 | −74.5 | 2.0 | settled at 52 ns; flat at 15.7 ps from 64 ns on: the one settled figure of the five |
| 3 | 10 | 0.3626 | +41.5 | **38.81** | 1.40 | −52.4 | 14.3 | **ran with a 0.3 GOhm node shunt** on every node: no operating point of its decks was found without one; not settled |
| 4 | 11 | 0.3563 | +35.3 | 8.47 | 2.00 | −75.9 | 13.0 | "settled at 4 ns" by the test, but **still falling** about 0.5 ps every 32 ns (a peak of 10.0 ps, 7.5 ps at its end): not where the loop ends |
| 5 | 11 | 0.2768 | −44.3 | 10.34 | 0.22 | −69.4 | 1.6 | **not settled** (C1 −0.31 mV/µs), though within 0.5 ps of −10.5 ps from 100 ns on |

- Seed 3's 38.81 ps, the worst, is not that die's own figure: its shunt's current on the control
  nodes is of the order of the figure itself (1 GOhm drew 171 nA there at tt, +12.4 ps of static phase:
  docs/failures/node-shunt-current.md; 0.3 GOhm would give about +41 ps, an estimate scaled from that,
  not run). Its fixture runs had a shunt too, and picked band 10 where a shunt-free start of the same
  die picked 11. Its source stepping stalls at 0.30 V of supply with the divider's out_buffer's
  offsets (docs/failures/loop-mc-seed-op.md).
- Seeds 1 and 5 had not settled by 400 ns; their figures are their last 32 cycles.
- Seed 4's settling test fired at 4 ns because its whole swing stays within the test's 10 ps window:
  for a run with no phase step, whose offset to settle to is under 10 ps, that test does not tell a
  settled loop from a moving one.
- The seeds' draws are not the short mismatch bench's seeds of the same numbers (each deck draws in its
  own order), so the two runs are not compared seed by seed.
- Cost: 24,828 CPU-s (seeds 2,950 to 6,872; their fixture runs 602 to 959), about 116 minutes of wall.

### The loop at every ratio

The sign-off judges the whole transistor loop at N = 16 only; the model bench's cold start runs every
ratio on the behavioural loop. `make ratios` runs the transistor loop bench (benches/loop.tcl with the
ratio as its argument, benches/ratios.toml's entries loop_n10 .. loop_n18) at N = 10, 12, 14, 16 and 18
at tt, and at ss_hot and ff_cold at the ratio whose lock point lies nearest its band's end (the
Makefile's RATIO_EXTREMES: ss_hot N = 12 and 14, ff_cold N = 10, from the oscillator bench's lock
points on 00db2ad), side by side, each in its own folder build/ratios/nN_CORNER. Each run finds its
own band (the logic's search on the fixture's held runs at vmid, against N x 250 MHz), its own preset
and start, and takes the same 100 ps phase step, 1/40 of the reference period (benches/loop.tcl says
why). It is a recorded sweep, not CI: no row is judged on it. A run that failed or did not lock is a row
of the table, printed so.

The table below is generated: scripts/ratios_table.py writes it between the markers from the sweep's
folder (its figures from each run's command.log, its commit and start from sweep.txt; make ratios runs
it after the runs). `make datasheet` does not touch it (scripts/datasheet.tcl renews its own two blocks
only). Transistors: the schematics with their wire loads, `signoff sim`, one ngspice thread a run.

<!-- ratios_table.py: begin -->
<!-- Generated by scripts/ratios_table.py (make ratios) from build/ratios_n12, build/ratios: do not edit by hand. -->
The loop bench (benches/loop.tcl N) at each ratio, transistors (the schematics with their wire loads), `signoff sim` of each run (build/ratios_n12: commit 5c9572d, started 2026-12-22 19:00 UTC; build/ratios: commit 4a2a107, started 2026-12-22 18:36 UTC); each from its own band search, preset and start, the reference stepped by 100 ps. Lock: settled and held over the 32 judged cycles; wander, static phase, spur, output frequency and power over those cycles (after a slip: the cycles up to it).

| N | corner | target (GHz) | band | preset (V) | lock | settle (ns) | wander (ps) | static phase (ps) | spur (dBc) | fout (GHz) | fout (ppm) | power (mW) | model gap (%) | CPU (s) | commit | run |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 10 | tt | 2.50 | 4 | 0.3295 | yes | 60.0 | 0.252 | 0.122 | -81.9 | 2.500010 | +3.9 | 2.069 | 1.15 | 1222 | 4a2a107 | ok |
| 12 | tt | 3.00 | 7 | 0.3386 | yes | 64.0 | 0.253 | 0.137 | -101.1 | 3.000020 | +6.6 | 2.075 | 1.19 | 1222 | 4a2a107 | ok |
| 14 | tt | 3.50 | 9 | 0.3591 | yes | 64.0 | 0.065 | 0.054 | -79.4 | 3.500004 | +1.2 | 2.079 | 1.39 | 1285 | 4a2a107 | ok |
| 16 | tt | 4.00 | 11 | 0.3274 | yes | 64.0 | 0.415 | 0.218 | -78.4 | 4.000020 | +5.0 | 2.088 | 1.07 | 1239 | 4a2a107 | ok |
| 18 | tt | 4.50 | 12 | 0.3748 | yes | 56.0 | 0.079 | 0.988 | -67.8 | 4.500009 | +1.9 | 2.090 | 1.88 | 1337 | 4a2a107 | ok |
| 12 | ss_hot | 3.00 | 9 | 0.4280 | yes | 64.1 | 0.368 | 1.949 | -95.0 | 3.000004 | +1.3 | 1.998 | 2.14 | 1199 | 5c9572d | ok |
| 14 | ss_hot | 3.50 | 11 | 0.4154 | yes | 56.1 | 0.534 | 1.865 | -80.2 | 3.500007 | +2.0 | 2.005 | 1.63 | 1095 | 4a2a107 | ok |
| 10 | ff_cold | 2.50 | 0 | 0.3419 | yes | 68.0 | 0.064 | 0.006 | -80.4 | 2.500003 | +1.1 | 2.239 | 1.82 | 1430 | 4a2a107 | ok |

8 runs: 8 ran to their figures, 0 failed; 8 locked. Cost: the longest run 25 minutes of wall; 10,050 CPU-s in all (/usr/bin/time of each signoff sim).
<!-- ratios_table.py: end -->

The rows above are one sweep, `make ratios` on 4a2a107 (eight runs side by side, one ngspice each, in
a clone of its own beside no other work), but for ss_hot N = 12: there the transistor loop locked and
gave its figures, but the model beside it did not run (the model's PFD fit had one cycle on one side
of its kink: docs/failures/model-pfd-kink-offsets.md), and `signoff sim` failed the run (1,116 CPU-s).
Its row is the rerun after that fix, `make ratios RATIO_RUNS=12:ss_hot` on 5c9572d, alone: its
transistor figures are the first run's to the printed digit, its model gap 2.14 %. 4a2a107 and
5c9572d have the circuits and the transistor loop's decks of the sign-off's tree (5c9572d adds the
model's second PFD run where a side is short; the commits after it change two unit decks, tests and
notes).

The extreme runs (the Makefile's RATIO_EXTREMES) are the ratios whose lock point lies nearest its
band's end on the band plan of 00db2ad (rtl/README.md, "Margins"): ss_hot N = 12 (band 9, 3.7 % below
its top, the least margin at any ratio and corner) and N = 14 (band 11, 4.5 %), ff_cold N = 10 (band
0, 9.6 % above its bottom). The loop's own search picked the bands of that plan in every run.

Read as a designer reads it:
- Every run locked and settled in 56 to 68 ns after the 100 ps step; wander 0.06 to 0.53 ps, static
  phase 0.006 to 1.95 ps, spur -67.8 to -101.1 dBc, output frequency within 6.6 ppm, power 1.998 to
  2.239 mW: each inside the limits that the sign-off judges at N = 16 (10 ps, 40 ps, -35 dBc, 20 mW) by
  far.
- The pump's current is 55.1 and 55.9 µA at ss_hot N = 12 and 14 (lock controls 0.428 and 0.415 V)
  against 60.0 µA at ss_hot's N = 16 lock point: 8.2 and 6.9 % low, the bench's icp_ua. The pump's
  source leaves saturation above about 0.37 V at ss_hot (cells/charge_pump.md), and the band plan puts
  these two ratios above it, in the bands that keep the most margin to their ends. The loop's gain
  falls by that share there; these runs locked and settled as fast as the others all the same (64.1
  and 56.1 ns).
- N = 18 at tt has the largest spur (-67.8 dBc) and N = 12 at ss_hot the largest static phase (1.95 ps);
  N = 10 at ff_cold, in band 0 with its own pair, locks at 0.342 V.
- Beside the `.ci/run` of d4e15a0 at N = 16 (tt: band 11, 60 ns, wander 0.393 ps, static phase 0.090 ps,
  spur -82.6 dBc, 2.085 mW), this sweep's N = 16 at tt reads 64 ns, 0.415 ps, 0.218 ps, -78.4 dBc and
  2.088 mW: the pump's new buffer moves its own offset (cells/charge_pump.md).

## 7. Power by block

**The whole PLL: 2.012 mW at tt, 4 GHz, in lock** (transistors, the loop bench's power_mw in the
`.ci/run` of 96bf676: the PLL's own supply over the judged cycles; the bench's drivers and loads on a
supply of their own).

**By block** (transistors, benches/unit/power_blocks.sp by `tclsh benches/unit/power_blocks.tcl tt`
on a clean clone of commit 07aafc0, 2026-12-21: a finding run, then the run, one ngspice process at a
time, one thread, 7 minutes of CPU). The
deck instantiates the PLL's blocks as spice/pll.spice and spice/divider.spice connect them, each on
its own supply through a 0 V source, and closes the loop at the lock point of N = 16 in band 11 with
no phase step: the filter at the preset 0.3211 V (loop_mc's nominal on a1ab20f), hold falling at
0.3 ns, the reference's first edge at the divided clock's first edge (7.28 ns, found by a pre-run from
the same start). Its operating point is found as the loop bench's (a finding run with a node shunt,
then the run from its voltages with none), so no figure carries a shunt's current. The figures are
each source's mean current over 8 whole reference periods, 8 ns to 40 ns after the first
comparison. Over that window clk_out ran at 3.99948 GHz (−130 ppm: the start's small error still
being worked off), the phase at the PFD went from −4.16 to +0.03 ps and C1 drifted −0.84 mV/µs:
the loop at its lock point, not yet settled to the loop bench's test.

| block | supply current (µA) | power (µW) | share |
|---|---|---|---|
| ring: vco (4 ring_stage, their cap banks and varactors) | 2091.5 (523 a stage) | 1464.1 | 72.8 % |
| bias_cgm | 306.0 | 214.2 | 10.6 % |
| charge_pump (with its replica loop and buffer) | 242.6 | 169.8 | 8.4 % |
| out_buffer to clk_out (into the kit BUFx12f's input, 2.34 fF, and its wire) | 105.8 | 74.1 | 3.7 % |
| out_buffer to the divider | 100.1 | 70.1 | 3.5 % |
| div_counter | 15.6 | 10.9 | 0.5 % |
| pfd | 6.5 | 4.6 | 0.2 % |
| div2_tspc | 6.3 | 4.4 | 0.2 % |
| loop_filter (hold's inverter and switches; its capacitors' displacement current) | 0.08 | 0.06 | 0.0 % |
| **sum** | **2874.5** | **2012.1** | |

The sum, 2.01212 mW, is the loop bench's 2.012 mW of the `.ci/run` of 96bf676 to its four digits. The
filter's figure is not a static draw: its capacitors return to its vdd pin, so their charge moves
through it while C1 drifts (79 pF × 0.84 mV/µs is 66 nA); in a settled loop it is the hold switches'
and R4's leakage, about 2 nA (cells/loop_filter.md). The pump's current steers between the output and
its dummy branch, so its supply draw hardly depends on the phase. The ring's current is its constant
tails' (523 µA a stage against 521.5 µA at DC in benches/unit/ring_tail.sp on cb525b7, cells/ring_stage.md).
Not in these figures: the logic (avrin_ctrl; no power figure is made for it) and the tile's clock
root after clk_out.

## 8. Loop filter and passives

Values (cells/loop_filter.sch, nominal; × rscale and cscale at the corners):

| part | value | what it sets (calculated at nominal values) |
|---|---|---|
| R1 | 5.1 kΩ | with Icp and the oscillator's gain, the bandwidth: 8 MHz at tt, N = 16 (the model's figure is the row bandwidth_typical) |
| C1 | 79 pF | the stabilising zero, 1/(2π R1 C1) = 395 kHz (R1 C1 = 403 ns): the damping that keeps the peaking under 1.5 dB over every ratio, band and corner |
| C2 | 0.8 pF | its pole, 1/(2π R1 C1 C2 / (C1 + C2)) = 39.4 MHz, five times the bandwidth (b = 1 + C1/C2 = 99.8); with R3, C3 the ripple's filter at 250 MHz |
| R3, C3 | 1.0 kΩ, 0.2 pF | the third pole, with the oscillator's own 0.34 to 0.76 pF on vctrl (cells/varactor.md, tt): 1/(2π R3 (C3 + Cvco)) = 166 to 295 MHz |
| R4 | 100 MΩ, vctrl to vmid | a DC path for in, vctrl and C1's node while the pump and the hold switches are off, which ngspice's operating point of decks holding the filter needs (docs/failures/bias_ff_op.md); it costs about 2 nA, 0.08 ps of static phase (cells/loop_filter.md), and its pole with the filter's 80 pF is near 20 Hz |

**The loop filter's capacitance is 80.0 pF** (C1 + C2 + C3), 98.8 % of it C1. The other capacitors of
the IP (every one ideal, nominal, wire loads aside, from the schematics): bias_cgm 22.53 pF (its vbn
filter's CF 10 pF, vcm's CV 10 pF, the core's C2 2 pF, CT 330 fF, C1 and C3 100 fF each), the charge pump
0.70 pF (C1 200 fF on the dummy node, C2 500 fF on the matching loop's gate), the four cap banks 1.06 pF (band 0's own pairs, 2 x 9 fF a bank, 72 fF of it), the four varactors' coupling
capacitors 0.36 pF, the four ring stages' fixed loads 0.19 pF, the PFD 0.012 pF: **104.9 pF in all**
(the netlists of 7e7a3d2, and the cap bank's of 4a2a107, 265.5 fF a bank; 104.8 pF with the bank before
band 0's pair; 93.0 pF was written when bias_cgm's part was 10.73 pF, before its C2 of 2 pF
and vcm's CV of 10 pF).

**Area, at a stated density (an assumption, not a kit figure: ASAP7 has no capacitor).** At a
metal-insulator-metal capacitor of **2 fF/µm²** (assumed), the loop filter takes **40,000 µm²
(0.040 mm², a square of 200 µm)**, and all the IP's capacitors 52,400 µm². MIM is the density
assumed because it is linear and nearly free of voltage and temperature dependence, as the benches'
ideal capacitors are, and because the 65 nm form used MIM for this filter (its section 5.6). A
thin-oxide MOS capacitor at an assumed 10 fF/µm² would take 8,000 µm² for the filter, but its
capacitance moves with the voltage across it (vdd − vctrl, 0.15 to 0.55 V) and with temperature,
which would move the zero and the peaking: no bench has simulated that. No analog block is drawn, and
the transistors' area is not estimated here.

**Resistors.** Every resistor is ideal, {R*rscale} with the specification's ±15 % spread: ASAP7 has
none. The values range from the varactor straps' 10 Ω to R4's 100 MΩ: the ring's 750 Ω loads, the
bias core's R1 1570 Ω, R3 1.0 kΩ, the bias's RB 1 kΩ (vbp), R1 5.1 kΩ, the bias's RV 5.19 kΩ (vcm's
replica from vdd), RX 24 kΩ (vbn's feed) and vbn filter RF 50 kΩ, the varactor slices' bias resistors
(1.1 MΩ divided by a slice's fins: 16.2 to 157 kΩ), the cap bank's off-state holds (200 kΩ divided by a
bit's weight), then **RT 1.5 MΩ**
(bias_cgm's start-up timer) and **R4 100 MΩ** (the loop filter's DC path). Those last two are not
buildable as resistors (section 11).

## 9. Plots

Each PNG is drawn by a committed script from the files a run left, and `make datasheet` renews all four
from the run it renews the table from (scripts/datasheet.tcl); beside each, docs/plots/NAME.txt names the
run it was drawn from (its folder relative to the project the run was made in), and the quantities
block of section 6 lists those lines. The four PNGs are of the `.ci/run` of dc6e5b3, on this tree's
circuits (their NAME.txt lines say so).

**Tuning curves at the three corners** (transistors, the oscillator bench): docs/plots/tuning_corners.png,
by scripts/plot_tuning_corners.py from each corner's spec/vco/CORNER/vco_bands.csv.

![tuning curves at tt, ss_hot and ff_cold](plots/tuning_corners.png)

**Lock transient at tt, transistors and model** (the loop bench): vctrl and the phase error at the PFD
after the reference's step from the preset, the model's run on the same step beside it;
docs/plots/lock_tt.png, by scripts/plot_lock.py from the bench's tt folder (loop_phase*.csv,
loop_vctrl*.csv).

![lock transient at tt](plots/lock_tt.png)

**Phase noise by source at tt** (model, an estimate: .noise on the transistors at the cycle's bias
points and the ring's impulse sensitivity, through the model's closed loop): docs/plots/phase_noise_tt.png,
by scripts/plot_phase_noise.py (model/noise_budget.py on the model bench's tt folders, its jitter
checked against the run's). Each source's share of the variance is in the quantities block.

![phase noise by source at tt](plots/phase_noise_tt.png)

**The routed logic** (the kit's stock OpenROAD flow on avrin_ctrl; its slack and violation rows are in
the table): docs/plots/logic_layout.png, by scripts/plot_layout.tcl from the flow bench's database;
where a run holds none, the picture is kept and its line says from which run it is. The logic drawn is
dc6e5b3's, with the band choice by the margin left (BAND_REACH_DOWN_PCT and BAND_REACH_UP_PCT,
rtl/avrin_params.svh): 1003 cells (1039 before that rule), 0 violations; its detailed route took 324 s
against 126 s for d4e15a0's logic.

![the routed logic](plots/logic_layout.png)

## 10. What changed from the 65 nm form, and why

The starting point is the improved differential ring PLL of *Design of a Distributed Clock Generator
for Multiple Power Domain System-on-Chip Integrated Circuits* (master thesis, NXP Semiconductors and
TU Delft, October 2008; 65 nm LP-CMOS): its sections 4.2.2 and 5.2.3 (the ring with fixed resistor
loads, a constant tail current and a switched capacitor tank with varactors), 4.3 and 5.3 to 5.7
(divider, PFD, pump, filter, lock detector), 5.1 (the loop's equations), 6.1 (results) and Appendix 5B
(calibration). Its figures below are as that document gives them; Avrin's are of this tree's
circuits, each with its run.

| | 65 nm form (the thesis) | Avrin |
|---|---|---|
| supply | 1.2 V ±10 % (chapter 5's introduction) | 0.7 V ±5 %, the tile's digital supply |
| reference | 26 MHz crystal (section 5.1) | 250 MHz, the tile's reference |
| oscillator, output | ring at 624 to 1092 MHz, divided by 2 in the VCO part (312 to 546 MHz), then by a post-divider M = 1..8: 48.75 to 546 MHz (section 5.2.1, Table 5.1) | ring at 2.5 to 4.5 GHz, its own frequency at the output, no post-divider |
| N | 12 to 21 (Table 5.1) | 10 to 18, even (N = 2M: a TSPC divide-by-2, then a counter by 5 to 9) |
| bandwidth | fref/10 = 2.6 MHz, third pole b = 9, normalized bandwidth K' = 3, 53° (section 5.1, equations 5.2 to 5.4) | 8 MHz at tt, N = 16, mid-band: fref/31; 4 to 20 MHz over corners, ratios and bands; peaking at most 1.5 dB (the model's figures: section 6) |
| loop filter | R1 10 kΩ, C1 1 pF, C2 125 fF, Icp 15 µA (Table 5.6): 1.125 pF, MIM (section 5.6) | R1 5.1 kΩ, C1 79 pF, C2 0.8 pF, R3 1.0 kΩ, C3 0.2 pF (a third pole): 80.0 pF; Icp 51.2 µA at tt, N = 16 (46.2 to 60.1 µA over the corners: benches/unit/cp_dc.sp on 7e7a3d2, transistors) |
| ring's current | 100 µA a delay cell, about 550 µA the VCO (section 5.2.3.1) | 523 µA a stage, 2.09 mA the ring (transistors, section 7's run) |
| power | 1.2 V × 735 µA = 0.88 mW at 546 MHz (Table 6.3) | 2.012 mW at 4 GHz, tt (transistors, the loop bench, `.ci/run` of 96bf676) |
| jitter | 10 ps at 546 MHz (Table 6.3; the specification's measure there is RMS period jitter, Table 2.1) | integrated random jitter, 10 kHz to 125 MHz at 4 GHz, against 4 ps: the row random_jitter (model, an estimate); the two measures are not the same |
| area | the whole PLL 90 µm × 60 µm (section 5.8.2, Table 6.3), against a budget of 0.1 mm² (Table 2.1) | not drawn; the loop filter alone 40,000 µm² at an assumed 2 fF/µm² (section 8) |
| calibration | an initial calibration procedure (Appendix 5B) | an on-chip band search in the logic, 1.192 to 1.488 µs (rtl/README.md) |

**Headroom: 0.7 V against 1.2 V.** At 1.2 V the 65 nm stage had room for its resistor loads, the pair
and a tail in strong inversion, which the fixed loads made possible (section 5.2.3: "it increases the
voltage head room for the tail current source"). At 0.7 V, 0.665 V at ss_hot, the stack must fit the
load's drop (I R/2, about 0.2 V: the outputs' common mode sits near vdd − 0.2 V), the pair's
gate-source voltage, and under the pair's common source both a cascode (nmos_slvt, its gate on vbn)
and the tail. The cascode is there because without it the tail's drain followed the pair's common
source, and the ring's current followed vdd by channel-length modulation (docs/failures/vco-tail-clm.md);
the pair (120 fins), the cascode (320 fins) and the tail (112 fins) run at under half their first
current density, which lowers every gate-source and saturation voltage in the stack, so that it fits
at ss_hot (cells/ring_stage.md; docs/failures/vco-pushing-lock-ss.md). The least room is at ss_hot,
and that is where supply pushing is largest (the rows supply_pushing and supply_pushing_lock in
section 6; the operating points at the three corners in [docs/operating-points.md](operating-points.md)).
The same lack of room sets the rest: vctrl works from 0.15 V to vdd − 0.15 V; vmid sits at
vdd − 0.35 V; the filter's capacitors return to vdd, so that vctrl moves with vdd and the varactors'
bias (from vdd, or from the outputs' common mode, which follows vdd) stays still; and the pump's up
current falls toward vdd − 0.15 V, where its source leaves saturation (−13 / −23 / −7 % against the N = 16
lock point at tt / ss_hot / ff_cold; the source's vdssat, 0.255 V at ss_hot, is the bias core's pmos
overdrive), so a replica loop makes its sink follow the source at the output's voltage
(cells/charge_pump.md) and the balance holds where the gain does not. The same headroom held the pump's
dummy node, through a buffer whose mirrors had to be low-threshold (slvt) devices for their outputs to stay
saturated at 0.15 V of drain (docs/failures/cp-dummy-sag.md).

**Reference rate: 250 MHz against 26 MHz.** A reference ten times faster gives a small N: 10 to 18
for 2.5 to 4.5 GHz, where the thesis's 12 to 21 served a VCO part of 312 to 546 MHz. A small N
multiplies the reference path's and the divider's noise by less. It also allows a wider loop: 8 MHz is
about three times the thesis's 2.6 MHz, which suppresses the ring's own noise over a wider band, and
the ring is the largest source of the random-jitter estimate (the quantities block gives the shares).
But against the reference the loop is narrower: 8 MHz is fref/31, where the 65 nm loop sat at fref/10.
The specification fixes 8 MHz; the room above it is what holds the C2 pole (39.4 MHz) and the third
pole (166 to 295 MHz) between the loop and the reference, so that the ripple at 250 MHz is filtered
while those poles add little phase at 8 MHz: the spur at 250 MHz lies beyond the third pole (the row
reference_spur), and the PFD's reset pulse, about 45 ps at tt (cells/pfd.md), is about 1 % of the period, where the 65 nm PFD's was
about 1 ns of 38 ns (section 5.4.1).

What the reference rate does to the passives goes through the loop's equations (the thesis's 5.2 and
5.6): the bandwidth is about Icp Kvco R1 / (2π N), so R1 = 2π N fc / (Icp Kvco); and the zero's time
constant R1 C1 sets the damping. Avrin's loop gain per ohm is high: Icp about 51 µA (tt) and Kvco about
2.5 GHz/V at 4 GHz (Kvco/f near 61 %/V, cells/varactor.md), at N = 16, which gives R1 near 6 kΩ for
8 MHz (a calculation; the model's design, with the varactor's lag and the C2 pole, gave 5.1 kΩ:
cells/loop_filter.md). The peaking limit of 1.5 dB at every corner, ratio (N alone spans 1.8 times) and
band needs strong damping: the zero sits at 395 kHz, fc/20 (2π fc R1 C1 = 20), where the thesis's
rule K' = 3 puts it at fc/3. A low zero is a long R1 C1, 403 ns, and with R1 at 5.1 kΩ that is C1 =
79 pF. The thesis's improved ring PLL has 1 pF and 125 fF (Table 5.6), 1.125 pF against Avrin's
80.0 pF. Lowering Icp would raise R1 and shrink C1 in proportion (at half the current, R1 near
10 kΩ and C1 near 40 pF for the same bandwidth and zero: a calculation on those equations, not a
design run), at the cost of a pump whose static phase is more sensitive to its leakage and mismatch
(the mismatch rows in section 6) and of more of R1's noise in the jitter. The capacitance is the filter's area: 0.040 mm² at an assumed
2 fF/µm² MIM (section 8), seven times the whole 65 nm PLL's 5,400 µm² and 40 % of that design's
0.1 mm² budget. The resistors are ideal here (R1, R3, the 750 Ω loads, the bias's 1570 Ω and 50 kΩ),
with the ±15 % spread of the specification.

## 11. Known limits

- **Signed off on the schematic only.** SIGNOFF PASS in the `.ci/run` of dc6e5b3: every binding row met,
  on the schematic netlists (no analog layout); the whole loop under mismatch (loop_mc, the project's
  own recorded sweep) stays pending (section 12). The pump's current under mismatch is met since the
  pump's source mirrors the bias core's pmos gate (14.72 % against 25 % at 20 seeds in that run, 16.94 %
  in the `.ci/run` of d4e15a0, before the pump buffer's units changed the draws' order; 39.66 % before
  the source took vbp, docs/failures/mismatch-pump-reference.md).
- **The pump's current at the top of the control range** (cells/charge_pump.md, cp_dc.sp on 7e7a3d2,
  transistors): within 4 % of its N = 16 value at every lock point but two, both at ss_hot, where the band
  plan puts N = 12 and 14 above 0.41 V: -8.5 % at 0.432 V and -7.2 % at 0.419 V. The pump's source
  (vdssat 0.255 V at ss_hot, set by the bias core's pmos gate) leaves saturation above about 0.37 V
  there. The loop runs at those ratios locked and settled in 64 and 56 ns (section 6, "The loop at every
  ratio"). Mending it needs a lower-density pmos core in bias_cgm or a source of its own gate: not done.
- **The whole loop under mismatch** is a recorded sweep of five seeds on a1ab20f with four of its five
  figures not a settled seed's own (section 6), and not a CI row.
- **At 2x wire loads** (runs on the circuits of be78774, not rerun on these) **the loop did not settle at ff_cold** within the bench's 400 ns (C1 still drifting
  −0.64 mV/µs at 440 ns), and the 2x column came in four parts, with the loop's ff_cold rows not
  measured (section 6, "How the margins move with doubled wire loads").
- **Random jitter is met by an estimate only** (model: .noise and the ring's impulse sensitivity), not
  by a transistor transient: ngspice has no periodic noise analysis and its devices are silent in a
  transient.
- **The operating points at the three corners**: every analog device's voltages and saturation
  margins at the loop's lock points, with what they leave at ss_hot, are in
  [docs/operating-points.md](operating-points.md).
- **R4 and RT are not buildable as resistors.** R4 (100 MΩ, cells/loop_filter.sch, from vctrl to vmid)
  is there for ngspice's operating point, a DC path while the pump and the hold switches are off; RT
  (1.5 MΩ, cells/bias_cgm.sch, with CT 330 fF) times the bias's start-up bypass, 326 ns at tt
  (cells/bias_cgm.md). At an assumed high-resistance poly of 1 kΩ a square (an assumption: ASAP7 has
  no resistor), R4 would be 100,000 squares and RT 1,500, far beyond the rest of the IP (the largest
  other resistor is 200 kΩ). On silicon R4 would be a leaker device or nothing (its 2 nA is 0.08 ps of
  static phase), and RT a different timer (a current-starved delay, or a count of the reference by the
  logic); neither has been designed or simulated.
- **Pre-layout.** No analog block is drawn: the wire loads are the specification's estimate, every R
  and C is ideal, and no area is given but the capacitors' at an assumed density.
- **The loop's zero is low** (R1 C1 = 403 ns): a start off in frequency or a phase step leaves a slow
  tail that the loop works off over hundreds of ns; the loop bench starts C1 where the loop will end
  (docs/failures/loop-step-tail.md), and its settling test can still fire while C1's drift crosses zero.
- **The model's agreement with the transistors** is 1.07 / 1.63 / 2.40 % at tt / ss_hot / ff_cold
  against 20 % (the row model_agreement, section 6, the `.ci/run` of dc6e5b3; 1.28 / 1.64 / 2.22 % in that
  of d4e15a0, 1.44 / 1.52 / 2.36 % in that of 9894128, 4.3 to 6.0 % in that of 4859de0): the loop bench's model takes its PFD and pump as the loop
  drives them at the lock control, and its curve through the preset's held runs, their secant over the
  loop's swing where two lie within 10 mV (docs/failures/model-agreement-pfd-drive.md,
  model-agreement-ramp-rows.md); at tt, where the preset has no second held run that near, the figure
  still follows where the ramp's rows fall by about 0.05 points. It leaves out the pump's gain near
  lock (about 6 % above the DC current at tt over +-8 ps); the model bench's own PFD deck still drives ref
  and fb alike at vmid.
- **The cold start's model** drives vmid from the bias's measured port and presets the filter through its
  three hold switches as measured; it leaves out the bias's own start, which the logic's 1.024 µs
  BIAS_WAIT covers (vbn within 2 mV 129 to 232 ns after en, transistors, benches/unit/bias_start.sp, on
  the bias before its vmid sink was doubled: not rerun). The filter's preset from vdd (transistors,
  benches/unit/filter_preset.sp on 2c67a29) is within 1 mV 520 / 710 / 386 ns after en at tt / ss_hot /
  ff_cold, before the search starts; the model bench's cold start puts vctrl 0.0009 / 0.030 / 0.0006 mV
  from its settled level at the search's start (the `.ci/run` of d4e15a0). The cold start takes 3.515 /
  3.587 / 3.319 µs, worst at N = 16 / 12 / 10 (the `.ci/run` of dc6e5b3), against 4: at tt N = 16 the logic
  locked in band 10, not the fixture's band 11 (its counts lie at the rule's threshold, e_lo - e_hi = 5
  against 4, and the logic's count may read one more), so the loop pulled vctrl further; 2.835 µs in
  band 11 in that of d4e15a0. A search started again from
  lock (no BIAS_WAIT) still counts its first window on a moving vctrl.
- **The cap bank's off bits** sit at vss and swing about 0.1 V below the off switches' gates at
  ss_hot: 1.3 µA at the peak against a 492 µA tail, with no drift or noise measurable from it
  (benches/unit/capbank_off.sp).
- **The band plan's margins** (`signoff sim signoff/avrin.toml vco --corner C` on 00db2ad, transistors;
  each ratio's band as the loop bench's search picks it, on the loop fixture's held runs at vmid, its
  target against the band's held ends at vctrl 0.15 V and vdd − 0.15 V; rtl/README.md, "Margins"): the
  least margin to a band's end is 3.7 % of the target, at ss_hot N = 12 (band 9 at 0.432 V, 3.7 % below
  its top), then 4.5 % at ss_hot N = 14 (band 11), and at least 5.5 % everywhere else (8.2 % or more at
  tt, 9.6 % or more at ff_cold). Its cause is the bands' plan at ss_hot, not the rule: 3.0 and 3.5 GHz
  lie near the middle of the overlaps of bands 9 and 10 and of 11 and 12, 6.8 and 5.8 % of the target
  wide, so no band keeps much more than half of that; 5 % there would need a wider control range or more
  overlap at those pairs (the varactor or the bank's steps), not another rule. The rule before (the
  weighted shares of BAND_DOWN_PCT and BAND_UP_PCT) took band 12 at ss_hot N = 14, 1.4 % above its low
  end.
- **Band 0 at ff_cold** (N = 10, the one corner where band 0 alone holds 2.5 GHz): 65 of 64 at vmid in
  the loop fixture's held run (2.5730 GHz), where the rule accepts up to 69: 4 counts to spare (3 where
  the logic counts one more); band_low 2.2592 GHz, so band 0 holds 2.5 GHz 9.6 % above its low end
  (5.1 % and 69 of 64 before band 0's own pair, the `.ci/run` of d4e15a0). The price is the overlap of
  bands 0 and 1, the least of all pairs at ss_hot: 18.2 % against the 15 % limit (64.6 % before); that
  pair spans 1.49 to 1.69 GHz there, below every ratio's target (docs/failures/capbank-unit-ff-band0.md).
- **The register block**: a write in the first two reference edges after reset is lost.
- **CI cost**: 2225 s of wall time and 13,118 CPU-s for the `.ci/run` of dc6e5b3, within the aims of 60
  minutes and 17,000 CPU-s; 2045 s and 10,810 CPU-s for that of d4e15a0, before the oscillator bench's
  held runs at the lock points, band 0's decode and the pump's buffer units (2708 s and 14,524 CPU-s for
  that of 9894128, before the benches' cuts). Never more than 8 ngspice runs at once (one slot a core).
  On a 2-core machine about 109 minutes (an estimate from the CPU total, not run there), inside CI's 120
  with little room. The `.ci/run` of 864f302: 2407 s and 13,025 CPU-s, the same values.

## 12. Pending

signoff/pending lists what is not met or not built; the table of section 6 prints it as it stood when
the table was made. As this text was written (2026-12-22):
- **No row is pending**: every binding row was met at every corner in the `.ci/run` of dc6e5b3.
- **loop_mc** (part): run once, on a1ab20f (be78774's circuits, earlier than this tree's), with the
  caveats of section 6 (seed 3 with a node shunt, 38.81 ps; seeds 1 and 5 not settled; seed 4's
  settling test not telling).
- **wire_load_report** (part): the 2x wire-load runs were on be78774's circuits, not this tree's, and the
  loop at ff_cold was never measured at 2x; the 2x columns say "not yet run".

## 13. Renewing this sheet

- `make datasheet RUN1_DIR=DIR RUN1="CI run of COMMIT"` (scripts/datasheet.tcl) renews from that 1x run
  the four plots, each with its NAME.txt line, then the table (scripts/datasheet_table.py) and the
  quantities (scripts/datasheet_quantities.py), each in its marked block, with the 2x columns from
  build/signoff/avrin-wire2x where `make wire2x` has left a run there. A part that fails keeps its old
  plot or block and fails the target, naming it; `make datasheet-text` writes the two blocks alone.
- A 2x run that came in parts (`signoff run`, then `signoff sim BENCH ... -D wire_scale=2`, with or
  without `--corner CORNER`, into other folders): `RUN2_DIR="DIR_A DIR_B DIR_C"`. Each bench's 2x
  figures at each corner come from the first folder in that list whose values.csv holds a figure of that
  bench at that corner, so a bench may come from one folder at tt and ss_hot and from another at ff_cold
  (a later folder's figures of a bench at a corner already taken are set aside, and the blocks say so); a
  bench at a corner no folder holds is not measured. Each folder is named by its datasheet_run.txt (an
  unnamed or missing folder stops the target) and lettered A, B, C in the blocks, which give each 2x
  figure's letter (a table head whose corners come from two folders gives each corner's letter). Each
  row's status is the sign-off's: from the run's report.json, or, in a folder with no report.json (what
  `signoff sim` leaves), from its spec/table.md's Status column; no row is judged by the generators.
- `make wire2x` runs the spec group with `-D wire_scale=2` into build/signoff/avrin-wire2x, names the run
  (commit, start, exit code, wall and CPU) in that folder's datasheet_run.txt, and writes the 2x columns;
  a row missed at 2x is written in the table and listed under it.
- The power by block (section 7) is `tclsh benches/unit/power_blocks.tcl tt` after `make all`.
- The text outside the two blocks is written by hand, and its figures name their runs: renew it with
  the blocks.
