# Avrin datasheet: a local clock generator for a network-on-chip tile, ASAP7

**State: pre-layout, transistor schematics, not signed off.** Sign-off's verdict on the CI run of
commit be10c37 is SIGNOFF OPEN: every binding row that has a bench is met at every corner it names,
and one row (static phase error under mismatch) has no bench yet. The figures below name the run
that made each one and say whether it is of the transistors, the model, or an estimate. Nothing in
this sheet is from silicon or from a drawn analog layout.

## 1. What it is

Avrin is an integer-N charge-pump PLL that gives one tile of a network-on-chip its own clock: 2.5 to
4.5 GHz in 500 MHz steps (N = 10, 12, 14, 16, 18) from the tile's 250 MHz reference, running on the
tile's own noisy 0.7 V digital supply (±5 %), −40 to 125 °C, on the ASAP7 predictive kit. Its
oscillator is a four-stage differential ring with fixed resistor loads and a constant tail current,
tuned in 16 bands by a switched capacitor bank and finely by a MOS varactor, so that the supply
pushes its frequency little. The loop filter is passive (R1-C1 parallel C2, then R3-C3); there is no
digital loop filter or modulator. A small logic block (SystemVerilog, clocked by the reference)
starts the PLL by itself: bias, band search, tracking, lock and loss of lock, and four registers.

| key figure | value | condition | from |
|---|---|---|---|
| output frequency | 2.5, 3.0, 3.5, 4.0, 4.5 GHz | N = 2M, M = 5..9, 250 MHz reference | specification; bands cover 1.45 to 5.28 GHz at ss_hot (transistors, CI run of be10c37) |
| power | 1.875 mW | tt, 4 GHz, in lock | transistors, loop bench, CI run of be10c37 |
| loop bandwidth | 7.62 MHz at tt (N = 16, mid-band); 4.69 to 8.29 MHz over corners, ratios and bands | | model, CI run of be10c37 |
| jitter peaking | 1.443 dB worst (ss_hot, N = 16, band 14) | | model, CI run of be10c37 |
| random jitter | 3.45 ps rms, 10 kHz to 125 MHz | tt, 4 GHz | model, an estimate, CI run of be10c37 |
| supply pushing | 0.2295 %/% worst (ss_hot) | vdd ±1 %, worst of 16 bands | transistors, CI run of be10c37 |
| reference spur | −73.5 dBc worst (ff_cold) | 4 GHz, N = 16 | transistors, CI run of be10c37 |
| static phase error | 5.58 ps worst (tt), untrimmed, no mismatch | 4 GHz, N = 16 | transistors, CI run of be10c37 |
| cold start to lock | 3.511 us worst (ss_hot), band search included | N = 10..18 | model with the logic in d_cosim, CI run of be10c37 |

## 2. Block diagram

```
 ref ──► pfd ──up,dn──► charge_pump ──icp──► loop_filter ──vctrl──► vco ──outp,outn──┬─► out_buffer ──► clk_out
 (250 MHz) ▲  │ wide          ▲ vbn,vbp         ▲ vmid, hold          ▲ band b3..b0    │
  ▲        │  │ clr ◄ hold  bias_cgm ───────────┴─────── vbn ─────────┘ (and buffers)  └─► out_buffer ──► divider ──┐
  │        │  │              ▲ en                                                         (div2_tspc, div_counter) │
  │        └──┼────────────── fb (250 MHz at N = 2M) ◄───────────────────────────────────────────────┬──────────────┘
  │           ▼                                                                                       │ m3..m0
  │   ┌───────────────────────────────────────────────────────────────────────────────────────┐      │
  └───┤ avrin_ctrl (rtl/, SystemVerilog, clocked by ref): sequencer, band search (fb counted   │◄─────┘ fb_clk
      │ against ref), lock detector (7 clean cycles), loss of lock, registers CTRL RATIO BAND  │
      │ STATUS; drives en, hold, b3..b0, m3..m0                                                │
      └───────────────────────────────────────────────────────────────────────────────────────┘
```

| block | cell | what it is |
|---|---|---|
| pfd | cells/pfd.sch | tri-state PFD of two static resettable flip-flops, AND reset with a delay (44 ps pulses at tt); `wide` flags up or dn longer than about 150 ps; `clr` (from hold) holds it clear |
| charge_pump | cells/charge_pump.sch | current steering, 52.5 µA at tt (50.6 to 57.2 µA over the corners), a replica loop matching sink to source, its dummy node held by a buffer |
| loop_filter | cells/loop_filter.sch | R1 4.2 kΩ in series with C1 87 pF, C2 3.5 pF, then R3 1.0 kΩ and C3 0.2 pF; capacitors return to vdd; `hold` presets in and vctrl to vmid |
| vco | spice/vco.spice: 4 × ring_stage, cap_bank, varactor | resistor-loaded differential stages (750 Ω, 527 µA tail each at tt), a 4-bit binary cap bank, and on every stage a varactor of AC-coupled slices of four threshold flavours staggered over the control range, with slices switched with the bank, so that Kvco/f holds within about ±33 % of 61 %/V |
| out_buffer | cells/out_buffer.sch | differential to CMOS; one drives clk_out, one the divider |
| divider | spice/divider.spice: div2_tspc, div_counter | TSPC divide-by-2, then a self-starting counter by M = 5..9, output retimed |
| bias_cgm | cells/bias_cgm.sch | constant-gm bias with start-up and enable: 10 µA a fin on vbn (through a 50 kΩ / 10 pF filter), vbp, vmid = vdd − 0.35 V |
| avrin_ctrl | rtl/*.sv | the logic: sequencer, band search, lock detector, loss of lock, registers; routed by the kit's stock OpenROAD flow (flow/) |

## 3. Pins

The analog macro, `pll` (spice/pll.spice):

| pin | direction | what it is |
|---|---|---|
| vdd, vss | supply | the tile's 0.7 V digital supply (±5 %) and ground |
| ref | in | 250 MHz reference, CMOS |
| en | in | high: bias on; low: the PLL is off (bias supply current 4.7 nA at tt, 123 nA at ss_hot: cells/bias_cgm.md, unit bench) |
| hold | in | high: vctrl and the filter held at vmid (the band search's preset), and the PFD held clear |
| b3..b0 | in | band code, frequency rising with the code |
| m3..m0 | in | counter ratio M = 5..9, N = 2M = 10..18 |
| clk_out | out | the output clock, CMOS, to the tile's clock root |
| fb | out | the divided clock (250 MHz in lock), to the logic |
| wide | out | high once up or dn has lasted longer than the lock window (about 150 ps), to the logic |

The logic, `avrin_ctrl` (rtl/avrin_ctrl.sv):

| pin | direction | what it is |
|---|---|---|
| ref_clk | in | the 250 MHz reference: the logic's clock |
| rst_n | in | reset, low active: asserts at once, releases on ref_clk (two flops) |
| fb_clk | in | the pll's fb, counted against ref_clk in the band search (8-bit Gray count, two flops a bit) |
| pfd_wide | in | the pll's wide, sampled on ref_clk's rising edge (two flops) |
| reg_wr, reg_addr[1:0], reg_wdata[7:0] | in | register write, on ref_clk |
| en, hold, band[3:0], m[3:0] | out | to the pll's en, hold, b3..b0, m3..m0 (flops: no decoding glitch reaches the analog) |
| lock, lol | out | lock (seven clean cycles in a row, counted from 64 cycles after hold falls); sticky loss of lock |
| reg_rdata[7:0] | out | the register at reg_addr, read combinationally |

## 4. Registers and modes

| addr | name | bits | reset | meaning |
|---|---|---|---|---|
| 0 | CTRL | [0] enable, [1] restart, [2] manual | 1, 0, 0 | enable 0: off. restart: write 1 to search again (reads 0). manual 1: the band is BAND's written code, no search |
| 1 | RATIO | [3:0] M | 8 (N = 16, 4 GHz) | M = 5..9; any other byte is refused (M kept, STATUS.bad_ratio set); a valid write, even of the same value, retunes |
| 2 | BAND | [3:0] | 0 | write: the manual code; read: the band in use |
| 3 | STATUS | [0] lock, [1] lol, [2] cal_failed, [3] bad_ratio, [4] searching | 0 | lol and bad_ratio sticky, cleared by writing 1 |

A write in the first two reference edges after reset is lost (the reset synchroniser).

| RATIO (M) | N | clk_out |
|---|---|---|
| 5 | 10 | 2.5 GHz |
| 6 | 12 | 3.0 GHz |
| 7 | 14 | 3.5 GHz |
| 8 | 16 | 4.0 GHz |
| 9 | 18 | 4.5 GHz |

Modes (the sequencer, rtl/README.md):

| state | en | hold | lock | leaves |
|---|---|---|---|---|
| OFF | 0 | 1 | 0 | to BIAS when CTRL.enable is 1 (its reset value) |
| BIAS | 1 | 1 | 0 | after 256 cycles (1.024 us): to SEARCH, or with manual to TRACK on BAND's code |
| SEARCH | 1 | 1 | 0 | successive approximation over the four bits, the fb count against 64 reference cycles at vctrl = vmid, then the nearer of two neighbours (1.192 us, 1.488 us where code 0 is measured); to TRACK, or CALFAIL if no band holds the target |
| TRACK | 1 | 0 | 0 | to LOCKED after 7 clean cycles in a row (counted from 64 cycles after hold falls); after 512 cycles without lock to SEARCH again |
| LOCKED | 1 | 0 | 1 | on a wide cycle: lock 0, lol set, back to TRACK |
| CALFAIL | 1 | 1 | 0 | STATUS.cal_failed; stays until a retune or enable 0 |

## 5. Conditions and corners

Resistors and capacitors are ideal (ASAP7 has none), spread ±15 % over the corners; every local net
carries 0.15 fF of wire load, spread like the capacitors; 2x wire loads double it. Mismatch is a
threshold offset of 15 mV sigma per transistor (the loop_mc bench, not built yet).

| corner | process | vdd | temperature | R, C | wire load a net |
|---|---|---|---|---|---|
| tt | TT | 0.700 V | 25 °C | × 1.00 | 0.15 fF |
| ss_hot | SS | 0.665 V | 125 °C | × 1.15 | 0.1725 fF |
| ff_cold | FF | 0.735 V | −40 °C | × 0.85 | 0.1275 fF |

## 6. Every limit at every corner, at 1x and 2x wire loads

Transistors: the schematic netlists with junction areas and wire loads, ideal R and C at the corner's
spread. Model: the behavioural loop and the small-signal figures, its parameters from block runs on
the transistors at the same corner. Random jitter is an estimate (.noise on the transistors and the
ring's impulse sensitivity, through the model's closed loop).

<!-- datasheet_table.py: begin -->
<!-- Generated by scripts/datasheet_table.py from each run's spec/values.csv and report.json, the
     limits (signoff/avrin.limits.toml) and signoff/pending; do not edit by hand: `make datasheet`
     renews it (RUN1="name of the run"), `make wire2x` fills the 2x column. -->

- **1x wire loads**: CI run of be10c37, SIGNOFF OPEN.
- **2x wire loads** (`-D wire_scale=2`): **not yet run**; `make wire2x` runs it and fills the 2x columns.
- Margin: the distance from the figure to its bound in the row's unit, positive inside, and as a share of the bound.

| row | corner | limit | figure, 1x | margin, 1x | status, 1x | figure, 2x | margin, 2x | status, 2x | from |
|---|---|---|---|---|---|---|---|---|---|
| band_low | tt | <= 2.5 GHz | 1.796 | 0.7044 (+28.2 %) | met | not yet run |  |  | transistors (oscillator bench) |
| band_low | ss_hot | <= 2.5 GHz | 1.45 | 1.05 (+42.0 %) | met | not yet run |  |  | transistors (oscillator bench) |
| band_low | ff_cold | <= 2.5 GHz | 2.257 | 0.2427 (+9.7 %) | met | not yet run |  |  | transistors (oscillator bench) |
| band_high | tt | >= 4.5 GHz | 6.622 | 2.122 (+47.1 %) | met | not yet run |  |  | transistors (oscillator bench) |
| band_high | ss_hot | >= 4.5 GHz | 5.277 | 0.7769 (+17.3 %) | met | not yet run |  |  | transistors (oscillator bench) |
| band_high | ff_cold | >= 4.5 GHz | 8.455 | 3.955 (+87.9 %) | met | not yet run |  |  | transistors (oscillator bench) |
| band_overlap | tt | >= 15 % | 60.16 | 45.16 (+301.0 %) | met | not yet run |  |  | transistors (oscillator bench) |
| band_overlap | ss_hot | >= 15 % | 39.13 | 24.13 (+160.9 %) | met | not yet run |  |  | transistors (oscillator bench) |
| band_overlap | ff_cold | >= 15 % | 74.66 | 59.66 (+397.7 %) | met | not yet run |  |  | transistors (oscillator bench) |
| supply_pushing | tt | <= 0.25 %/% | 0.0556 | 0.1944 (+77.8 %) | met | not yet run |  |  | transistors (oscillator bench) |
| supply_pushing | ss_hot | <= 0.25 %/% | 0.2295 | 0.0205 (+8.2 %) | met | not yet run |  |  | transistors (oscillator bench) |
| supply_pushing | ff_cold | <= 0.25 %/% | 0.0145 | 0.2355 (+94.2 %) | met | not yet run |  |  | transistors (oscillator bench) |
| lock_tt | tt | <= 10 ps | 3.936 | 6.064 (+60.6 %) | met | not yet run |  |  | transistors (loop bench) |
| lock_corners | tt | <= 10 ps | 3.936 | 6.064 (+60.6 %) | met | not yet run |  |  | transistors (loop bench) |
| lock_corners | ss_hot | <= 10 ps | 2.947 | 7.053 (+70.5 %) | met | not yet run |  |  | transistors (loop bench) |
| lock_corners | ff_cold | <= 10 ps | 2.688 | 7.312 (+73.1 %) | met | not yet run |  |  | transistors (loop bench) |
| output_frequency | tt | <= 100 ppm | 34.01 | 65.99 (+66.0 %) | met | not yet run |  |  | transistors (loop bench) |
| output_frequency | ss_hot | <= 100 ppm | 21.44 | 78.56 (+78.6 %) | met | not yet run |  |  | transistors (loop bench) |
| output_frequency | ff_cold | <= 100 ppm | 33.73 | 66.27 (+66.3 %) | met | not yet run |  |  | transistors (loop bench) |
| reference_spur | tt | <= -35 dBc | -89.55 | 54.55 | met | not yet run |  |  | transistors (loop bench) |
| reference_spur | ss_hot | <= -35 dBc | -79.88 | 44.88 | met | not yet run |  |  | transistors (loop bench) |
| reference_spur | ff_cold | <= -35 dBc | -73.52 | 38.52 | met | not yet run |  |  | transistors (loop bench) |
| static_phase_error | tt | <= 40 ps | 5.58 | 34.42 (+86.0 %) | met | not yet run |  |  | transistors (loop bench) |
| static_phase_error | ss_hot | <= 40 ps | 3.669 | 36.33 (+90.8 %) | met | not yet run |  |  | transistors (loop bench) |
| static_phase_error | ff_cold | <= 40 ps | 4.733 | 35.27 (+88.2 %) | met | not yet run |  |  | transistors (loop bench) |
| static_phase_error_mismatch | tt | <= 40 ps | - | - | not measured, pending | not yet run |  |  | transistors, 5 mismatch seeds (loop_mc bench) |
| power | tt | <= 20 mW | 1.875 | 18.13 (+90.6 %) | met | not yet run |  |  | transistors (loop bench) |
| model_agreement | tt | <= 20 % | 3.989 | 16.01 (+80.1 %) | met | not yet run |  |  | model against transistors (loop bench) |
| model_agreement | ss_hot | <= 20 % | 2.683 | 17.32 (+86.6 %) | met | not yet run |  |  | model against transistors (loop bench) |
| model_agreement | ff_cold | <= 20 % | 5.526 | 14.47 (+72.4 %) | met | not yet run |  |  | model against transistors (loop bench) |
| bandwidth_typical | tt | 7.2 to 8.8 MHz | 7.616 | 0.4156 (+5.8 %) | met | not yet run |  |  | model (block runs on the transistors) |
| bandwidth_least | tt | >= 4 MHz | 5.926 | 1.926 (+48.2 %) | met | not yet run |  |  | model (block runs on the transistors) |
| bandwidth_least | ss_hot | >= 4 MHz | 5.934 | 1.934 (+48.3 %) | met | not yet run |  |  | model (block runs on the transistors) |
| bandwidth_least | ff_cold | >= 4 MHz | 4.693 | 0.6928 (+17.3 %) | met | not yet run |  |  | model (block runs on the transistors) |
| bandwidth_most | tt | <= 20 MHz | 7.71 | 12.29 (+61.4 %) | met | not yet run |  |  | model (block runs on the transistors) |
| bandwidth_most | ss_hot | <= 20 MHz | 8.185 | 11.81 (+59.1 %) | met | not yet run |  |  | model (block runs on the transistors) |
| bandwidth_most | ff_cold | <= 20 MHz | 8.294 | 11.71 (+58.5 %) | met | not yet run |  |  | model (block runs on the transistors) |
| jitter_peaking | tt | <= 1.5 dB | 0.8786 | 0.6214 (+41.4 %) | met | not yet run |  |  | model (block runs on the transistors) |
| jitter_peaking | ss_hot | <= 1.5 dB | 1.443 | 0.0572 (+3.8 %) | met | not yet run |  |  | model (block runs on the transistors) |
| jitter_peaking | ff_cold | <= 1.5 dB | 1.274 | 0.2259 (+15.1 %) | met | not yet run |  |  | model (block runs on the transistors) |
| random_jitter | tt | <= 4 ps | 3.452 | 0.5476 (+13.7 %) | met | not yet run |  |  | model, an estimate (.noise and the ring's ISF) |
| cold_start | tt | <= 4 us | 3.307 | 0.693 (+17.3 %) | met | not yet run |  |  | model, the logic in d_cosim |
| cold_start | ss_hot | <= 4 us | 3.511 | 0.489 (+12.2 %) | met | not yet run |  |  | model, the logic in d_cosim |
| cold_start | ff_cold | <= 4 us | 3.115 | 0.885 (+22.1 %) | met | not yet run |  |  | model, the logic in d_cosim |
| logic_bench | tt | <= 0 checks | 0 | 0 | met | not yet run |  |  | RTL (logic bench, Icarus) |
| logic_cases | tt | >= 8 cases | 20 | 12 (+150.0 %) | met | not yet run |  |  | RTL (logic bench, Icarus) |
| logic_reset | tt | <= 0 outputs | 0 | 0 | met | not yet run |  |  | RTL (logic bench, Icarus) |
| flow_setup_slow | tt | >= 0 ns | 0.4571 | 0.4571 | met | not yet run |  |  | routed layout (OpenROAD flow, OpenSTA) |
| flow_hold_slow | tt | >= 0 ns | 0.051 | 0.051 | met | not yet run |  |  | routed layout (OpenROAD flow, OpenSTA) |
| flow_setup_fast | tt | >= 0 ns | 0.7277 | 0.7277 | met | not yet run |  |  | routed layout (OpenROAD flow, OpenSTA) |
| flow_hold_fast | tt | >= 0 ns | 0.0199 | 0.0199 | met | not yet run |  |  | routed layout (OpenROAD flow, OpenSTA) |
| flow_derate | tt | >= 5 % | 5 | 0 (+0.0 %) | met | not yet run |  |  | routed layout (OpenROAD flow, OpenSTA) |
| flow_violations | tt | <= 0 markers | 0 | 0 | met | not yet run |  |  | routed layout (OpenROAD flow, OpenSTA) |
| random_jitter_stretch (stretch) | tt | <= 3 ps | 3.452 | -0.4524 (-15.1 %) | missed (stretch) | not yet run |  |  | model, an estimate (.noise and the ring's ISF) |
| supply_ripple_jitter (stretch) | tt | <= 8 ps | 2.094 | 5.906 (+73.8 %) | met (stretch) | not yet run |  |  | model (block runs on the transistors) |
| supply_ripple_jitter (stretch) | ss_hot | <= 8 ps | 10.3 | -2.299 (-28.7 %) | missed (stretch) | not yet run |  |  | model (block runs on the transistors) |
| supply_ripple_jitter (stretch) | ff_cold | <= 8 ps | 0.0337 | 7.966 (+99.6 %) | met (stretch) | not yet run |  |  | model (block runs on the transistors) |
| duty_cycle (stretch) | tt | <= 5 % | 0.02123 | 4.979 (+99.6 %) | met (stretch) | not yet run |  |  | transistors (loop bench) |
| duty_cycle (stretch) | ss_hot | <= 5 % | 0.2031 | 4.797 (+95.9 %) | met (stretch) | not yet run |  |  | transistors (loop bench) |
| duty_cycle (stretch) | ff_cold | <= 5 % | 0.3669 | 4.633 (+92.7 %) | met (stretch) | not yet run |  |  | transistors (loop bench) |

Binding rows at their corners, 1x: 52 met, 0 missed, 1 not measured.
Binding rows not met at 1x wire loads:
- static_phase_error_mismatch at tt: - against <= 40 ps (not measured, pending)

signoff/pending when this table was made:
- row static_phase_error_mismatch: the loop_mc bench (5 fixed seeds of delvtrand) is not built; no figure yet
- part loop_mc: the loop run at 5 fixed seeds with 15 mV sigma delvtrand on every transistor
- part wire_load_report: the report on how every margin moves with doubled wire loads (-D wire_scale=2)
- part datasheet: the datasheet, with what changed from the 65 nm form and why (headroom, reference rate, passives)
<!-- datasheet_table.py: end -->

<!-- datasheet_quantities.py: begin -->
<!-- datasheet_quantities.py: end -->

Where the model's worst cases fall (the model bench, CI run of be10c37): least bandwidth at N = 10,
band 3 (tt); N = 10, band 7 (ss_hot); N = 12, band 5 (ff_cold). Most bandwidth at N = 18, band 12 (tt);
N = 16, band 14 (ss_hot); N = 18, band 10 (ff_cold). Most peaking at N = 10, band 6 (tt); N = 16, band
14 at vctrl 0.170 V (ss_hot); N = 12, band 5 (ff_cold). The loop bench runs N = 16 (4 GHz) in the band
its fixture's search chose: band 11 / 13 / 8 (tt / ss_hot / ff_cold).

The loop bench (transistors, CI run of be10c37) settled on 32 cycles within 10 ps at 160 / 172 / 148
ns after a phase step of 295 / 286 / 303 ps (tt / ss_hot / ff_cold); the model beside it on the same
step stayed within 4.0 / 2.7 / 5.5 % of the step.

## 7. Power by block

The total is the loop bench's measured supply power of the whole PLL in lock at 4 GHz: **1.875 mW at
tt** (transistors, CI run of be10c37; the bench's drivers and loads on a supply of their own). No run
measured every block's supply current inside that run; the split below is from each block's own runs,
each named, and is not a measurement of the same operating point.

| block | supply current at tt | power at 0.7 V | run | from |
|---|---|---|---|---|
| vco (4 ring stages, bank, varactor) | 2.108 mA (526.8 µA a tail) | 1.476 mW | oscillator bench's deck form at band 11, 4.002 GHz, tree of commit b555894 (cells/ring_stage.md) | transistors |
| bias_cgm | 151.2 µA | 0.106 mW | benches/unit/bias.sp at tt (cells/bias_cgm.md) | transistors |
| out_buffer × 2 | 129 µA each at 4 GHz into 5 fF | 0.181 mW | benches/unit/out_buffer.sp at tt (cells/out_buffer.md) | transistors |
| div2_tspc | 16 µA at 8 GHz (at 4 GHz, less; not measured there) | ≤ 0.011 mW | benches/unit/div2.sp at tt (cells/div2_tspc.md) | transistors |
| charge_pump (with its replica loop) | about 205 µA | about 0.14 mW | calculated from the first cut's measured parts scaled to the present 32-fin diode (cells/charge_pump.md) | estimate |
| pfd, div_counter | not measured | not measured | | |
| loop_filter | no static current but leakage (about 2 nA) | ~0 | benches/unit/loop_filter.sp (cells/loop_filter.md) | transistors |
| avrin_ctrl (logic) | not measured | not measured | | |

The listed blocks add up to 2.74 mA, 1.92 mW, 2 % above the whole PLL's 1.875 mW (2.68 mA): the blocks'
runs are of other decks and trees, and the pump's figure is a calculation. The ring is about 77 % of
that sum.

## 8. Loop filter and passives

Values (cells/loop_filter.sch, nominal; × rscale and cscale at the corners):

| part | value | what it sets |
|---|---|---|
| R1 | 4.2 kΩ | with icp and the oscillator's gain, the bandwidth (7.62 MHz at tt, N = 16, model) |
| C1 | 87 pF | the stabilising zero, 1/(2π R1 C1) = 436 kHz (R1 C1 = 365 ns): the damping that keeps the peaking under 1.5 dB where the gain is least |
| C2 | 3.5 pF | C1/25: the pole at 11.3 MHz (b = 1 + C1/C2 = 25.9) |
| R3, C3 | 1.0 kΩ, 0.2 pF | the third pole, with the oscillator's 0.34 to 0.76 pF on vctrl: about 170 to 300 MHz (a calculation at nominal values), against the 250 MHz reference |
| R4 | 100 MΩ, vctrl to vmid | the DC path that ngspice's operating point needs while the pump and the hold switches are off |

The loop filter's capacitance is **90.7 pF** (C1 + C2 + C3), 96 % of it C1. The other capacitors of
the IP (every one ideal, nominal): bias_cgm 10.73 pF (its vbn filter's 10 pF), the charge pump 0.70
pF, the cap bank 0.99 pF, the varactors' coupling capacitors 0.36 pF, the ring stages 0.19 pF, the
PFD 0.01 pF: 103.7 pF in all.

**Area, at a stated density (an assumption, not a kit figure: ASAP7 has no capacitor).** At a
metal-insulator-metal capacitor of **2 fF/µm²**, the loop filter takes **45,350 µm² (0.045 mm², a
square of 213 µm)**, and all the IP's capacitors 51,840 µm². MIM is the density chosen because it is
linear and nearly free of voltage and temperature dependence, as the benches' ideal capacitors are,
and because the 65 nm form of this design used MIM for the same filter (its section 5.6). A
thin-oxide MOS capacitor near 10 fF/µm² would take 9,070 µm² for the filter, but its capacitance
moves with the voltage across it (vdd − vctrl, 0.15 to 0.55 V) and with temperature, which would move
the zero and the peaking: no bench has simulated that. No analog block is drawn, and the transistors'
area is not estimated here.

## 9. Plots

Each PNG is drawn by a committed script from the files a run left.

**Tuning curves at the three corners** (transistors, the oscillator bench, CI run of be10c37):
docs/plots/tuning_corners.png, by scripts/plot_tuning_corners.py from each corner's
spec/vco/CORNER/vco_bands.csv and vco_ramp.csv (`make datasheet` redraws it). The typical corner
alone, larger: docs/plots/tuning_tt.png (scripts/plot_tuning.py, `make vco`).

![tuning curves at tt, ss_hot and ff_cold](plots/tuning_corners.png)

**Lock transient at tt, transistors and model** (the loop bench, CI run of be10c37): vctrl and the
phase error at the PFD after a 295 ps step from the preset, the model on the same step;
docs/plots/lock_tt.png, by scripts/plot_lock.py from the bench's loop_phase*.csv and loop_vctrl*.csv.

![lock transient at tt](plots/lock_tt.png)

**Phase noise by source at tt** (model, an estimate; the model bench's noise runs, CI run of
be10c37): docs/plots/phase_noise_tt.png, drawn by model/noise_budget.py. Of the 3.45 ps rms, the ring
is 73.6 % of the variance, the bias 23.5 %, the loop filter 2.2 %, the pump 0.35 %; the ring's own
noise is 12.0 dB above the ring bound 7.33 kT/P.

![phase noise by source at tt](plots/phase_noise_tt.png)

**The routed logic** (the kit's stock OpenROAD flow on avrin_ctrl, 1131 cells, 0 route violations;
setup slack 0.457 / 0.728 ns and hold slack 0.051 / 0.020 ns at the slow / fast corner with a 5 %
derate, CI run of be10c37): docs/plots/logic_layout.png, by scripts/plot_layout.tcl from the flow
database of the CI run of a47fd8a (the logic and the flow are unchanged since).

![the routed logic](plots/logic_layout.png)

## 10. What changed from the 65 nm form, and why

The starting point is the improved differential ring PLL of *Design of a Distributed Clock Generator
for Multiple Power Domain System-on-Chip Integrated Circuits* (master thesis, 65 nm LP-CMOS, 1.2 V):
its sections 4.2.2 and 5.2.3 (the ring with fixed resistor loads, a constant tail current and a
switched capacitor tank with varactors), 4.3 and 5.4 to 5.7 (divider, PFD, pump, filter, lock
detector), 5.1 (the loop's equations, b = 9), 6.1 and Appendix 6A (results, noise budget). Its
figures below are as that document gives them; Avrin's name their runs.

| | 65 nm form (thesis) | Avrin |
|---|---|---|
| supply | 1.2 V ±10 % (section 5) | 0.7 V ±5 %, the tile's digital supply |
| reference | 26 MHz crystal (section 5.1) | 250 MHz, the tile's reference |
| oscillator / output | ring at 624 to 1092 MHz, output divided by 2, 48.75 to 546 MHz (sections 5.1, 5.2.3) | ring at 2.5 to 4.5 GHz, output at the ring's frequency |
| N | 12 to 21, with a post-divider M (Table 5.1) | 10 to 18, even (N = 2M) |
| bandwidth | fref/10 = 2.6 MHz, b = 9, 53° (section 5.1, equations 5.2 to 5.4) | 8 MHz target at tt, N = 16 (7.62 MHz, model); 4.69 to 8.29 MHz over corners, ratios, bands; peaking ≤ 1.5 dB |
| loop filter, improved ring PLL | R1 10 kΩ, C1 1 pF, C2 125 fF, Icp 15 µA (Table 5.6), MIM (section 5.6) | R1 4.2 kΩ, C1 87 pF, C2 3.5 pF, R3 1 kΩ, C3 0.2 pF, Icp 52.5 µA |
| ring stage tail | 100 µA, ring 550 µA (section 5.2.3.1) | 527 µA a stage, ring 2.11 mA (transistors, cells/ring_stage.md) |
| power | 1.2 V × 735 µA = 0.88 mW at 546 MHz (Table 6.3) | 1.875 mW at 4 GHz (transistors, CI run of be10c37) |
| jitter | 10 ps at 546 MHz (Table 6.3, period jitter) | 3.45 ps rms integrated 10 kHz to 125 MHz at 4 GHz (model, an estimate) |
| calibration | an initial calibration procedure (Appendix 5B) | an on-chip band search in the logic, 1.19 to 1.49 us |

**Headroom: 0.7 V against 1.2 V.** At 1.2 V the 65 nm stage had room for its resistor loads, the
pair and a tail in strong inversion (section 5.2.3). At 0.7 V (0.665 V at ss_hot) the stack must fit
the load's drop (I R/2 ≈ 0.2 V: common mode vdd − 198 mV, 277 mV peak to peak a side at tt), the pair
(nmos_slvt at 4 µA a fin, its source at 0.26 V), a cascode (nmos_slvt, gate on vbn) and the tail (0.18
V on its drain). The cascode is there because without it the tail's drain followed the pair's common
source, and the ring's current followed vdd (0.47 %/% by channel-length modulation). The least room is
at ss_hot, and that is where supply pushing is tightest: 0.2295 %/% against 0.25 (transistors, CI run
of be10c37; docs/failures/vco-ss-pushing.md records the earlier misses there and their cause). The same lack of room sets other choices: vctrl works from 0.15 V
to vdd − 0.15 V, vmid sits at vdd − 0.35 V, the loop filter's capacitors return to vdd so that
vctrl moves with vdd and the varactor's bias stays still, and the pump runs at a low current density
so that its source stays in saturation near vdd.

**Reference rate: 250 MHz against 26 MHz.** A reference ten times faster gives a small N (10 to 18,
against 12 to 21 there for an output eight times slower), so the divider and the reference
contribute little noise, and it allows a wide loop: 8 MHz is fref/31 here, where the 65 nm loop sat
at fref/10. The wide loop suppresses the ring's own noise over a wider band, which is what meets
4 ps at 4 GHz (the ring is still 74 % of the variance). The reference spur falls at 250 MHz, beyond
the third pole (about 170 to 300 MHz) and far from the loop, and the PFD's reset pulse (44 ps)
is 1 % of the period (the 65 nm PFD's pulse was about 1 ns of 38 ns, section 5.4.1): the spur is
−73.5 dBc worst. The bandwidth is tied to the passives through the zero: the 1.5 dB peaking limit
over every ratio, band and corner needs strong damping, so the
zero sits at 436 kHz, fc/17, where the 65 nm design put it near fc/3 (b = 9, K' = 3); a low zero
means a large R1 C1 (365 ns).

**Passives: the loop filter's values and area.** C1 = R1 C1 / R1 = 365 ns / 4.2 kΩ = 87 pF. R1 is
small because the loop gain per ohm is high: Icp 52.5 µA and Kvco about 2.4 GHz/V (61 %/V at 4 GHz)
against 15 µA in the 65 nm form. Lowering Icp would raise R1 and shrink C1 (the first cut's 101 µA
needed about 180 pF for the same bandwidth and peaking, cells/charge_pump.md), at the cost of a pump
more sensitive to its leakage and mismatch in static phase, and of R1's noise (2.2 % of the jitter
variance now). The 65 nm improved ring PLL's filter was 1 pF and 125 fF (Table 5.6), where Avrin's
is 90.7 pF: about 0.045 mm² at an assumed 2 fF/µm² MIM, half the 65 nm design's whole 0.1 mm²
area budget (its Table 2.1). The resistors are ideal here (R1, R3, the 750 Ω loads, the bias's 10 kΩ
and 50 kΩ), with the ±15 % spread of the specification.

## 11. Known limits

- **Not signed off.** SIGNOFF OPEN in the CI run of be10c37. The static phase error under mismatch
  (5 seeds, 15 mV sigma) has no bench and no figure yet; the doubled-wire-load column is not run.
- **Random jitter is met by an estimate only** (3.45 ps, model), not by a transistor transient; the
  3 ps stretch row is missed.
- **Supply-ripple jitter** (stretch): 10.30 ps at ss_hot against 8 ps (model), met at tt (2.09 ps)
  and ff_cold (0.03 ps).
- **Tightest margins**: jitter peaking at ss_hot 1.443 dB against 1.5 (3.8 %, model), bandwidth at
  tt 7.616 MHz against 7.2 to 8.8 (5.8 %, model), supply pushing at ss_hot (8.2 %, transistors),
  band_low at ff_cold (9.7 %, transistors), flow hold slack at the fast corner 0.020 ns.
- **Pre-layout.** No analog block is drawn; the wire loads are the specification's estimate, and
  every R and C is ideal. R4 (100 MΩ, the filter's DC path) is a simulator's need; on silicon it
  would be a leaker device, not a resistor of that size.
- **The loop's zero is low** (R1 C1 = 365 ns): a start off in frequency leaves a tail that the loop
  works off over hundreds of ns.
- **The cold start's model** leaves out the bias's own start, which the logic's 1 us BIAS_WAIT
  covers (the bias settles 129 to 232 ns after en, transistors).
- **Block runs not repeated on the present values**: the pump's pulse bench and the filter's unit
  bench (cells/charge_pump.md, cells/loop_filter.md); the loop and model benches ran the present cells.
- **CI cost**: 5494 s of wall time and 23735 CPU-s for the CI run of be10c37, over the aims.

## 12. Pending

signoff/pending lists what is not met or not built; the table above prints it as it stood when the
table was made. In words, with figures:
- **static_phase_error_mismatch** (row; the loop_mc bench): no figure yet. The untrimmed static phase
  error without mismatch is 5.58 / 3.67 / 4.73 ps (tt / ss_hot / ff_cold, transistors).
- **wire_load_report** (part): the 2x column above; `make wire2x` runs it (the whole sign-off at
  `-D wire_scale=2`, about 90 minutes of an 8-core machine) and fills it. Not run yet.

## 13. Renewing this sheet

- `make datasheet RUN1="CI run of COMMIT"` rewrites the table of section 6 from build/signoff/avrin
  (its spec/values.csv and report.json) and the limits, with the 2x column from
  build/signoff/avrin-wire2x where that folder holds a run, and redraws docs/plots/tuning_corners.png
  from the same run. scripts/datasheet_table.py writes only the marked block, and fails on a missing or
  garbled input or an unnamed run (tests/test_datasheet.tcl).
- `make wire2x` runs `signoff run signoff/avrin.toml -D wire_scale=2 --out build/signoff/avrin-wire2x`,
  names the run (commit, date, exit code) in that folder's datasheet_run.txt, and writes the 2x
  column; a row missed at 2x is written in the table and listed under it.
- The prose figures (sections 1, 7 to 12) name their runs and are written by hand: renew them with
  the table.
