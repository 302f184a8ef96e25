# Avrin: a local clock generator for a network-on-chip tile, ASAP7

Avrin is an integer-N charge-pump PLL that gives one tile of a network-on-chip its own clock:
2.5 to 4.5 GHz in 500 MHz steps (N = 10, 12, 14, 16, 18) from the tile's 250 MHz reference, on the
tile's noisy 0.7 V digital supply (±5 %), −40 to 125 °C, on the ASAP7 predictive kit. Its oscillator
is a four-stage differential ring with fixed resistor loads and a constant tail current, tuned in 16
bands by a switched capacitor bank and finely by a MOS varactor, which keeps the supply pushing low.
The loop filter is passive (R1-C1 parallel C2, then R3-C3): **this loop has no digital filter or
modulator**.

State: pre-layout, transistors. Every analog block is a transistor schematic, and the whole
transistor loop locks at the typical, slow-hot and fast-cold corners in ngspice. A switched capacitor
bank and AC-coupled varactor slices staggered over the control range kept Kvco/f within about +-33 %
of 61 %/V wherever a band holds a target in the oscillator bench's runs on the ring of 7c70b63
(cells/varactor.md; not read again on the present ring). The model bench measures the blocks on
the transistors at each corner and gives the loop's bandwidth, peaking, cold start (the real logic in
d_cosim) and jitter from them; the loop bench runs the model beside the transistors on the same step.
The logic (rtl/) starts the PLL itself: bias, band search, tracking, lock and loss of lock; it routes
with the kit's stock OpenROAD flow with no violation and no negative slack at the slow and fast
corners.

**Sign-off's verdict** (the `.ci/run` of dc6e5b3, a clean clone, 2026-12-22, an empty HOME, CI=true):
**SIGNOFF PASS** (exit 0). Every binding row was met at every corner it names; the open items, in
[signoff/pending](signoff/pending), are the whole loop under mismatch (loop_mc, a recorded sweep, not a
CI row, run on a1ab20f's earlier circuits) and the doubled-wire-load report (wire_load_report: its runs
were on be78774's circuits, and the loop at ff_cold was never measured at 2x). The sign-off's pass is
on the schematic netlists: no analog block is drawn (pre-layout). Random jitter is met by the model's
estimate (2.76 ps). [The datasheet](docs/datasheet.md)'s table, quantities and plots are renewed from
that run; its 2x wire-load columns were not run on the present circuits. What was tried before, and
older runs' figures and costs, are in [docs/history.md](docs/history.md); the operating points' known
limits in [docs/operating-points.md](docs/operating-points.md).

## Block diagram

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

| block | file | what it is |
|---|---|---|
| pfd | cells/pfd.sch | tri-state PFD of two static resettable flip-flops, AND reset with delay (44 ps pulses at tt); `wide` flags pulses longer than about 150 ps |
| charge_pump | cells/charge_pump.sch | current steering: the source N1 (37 units of 1 fin, l=80n) mirrors bias_cgm's pmos core gate through vbp, with no reference mirror of its own; the sink N2 (36 units, l=160n) is matched to the source by a replica at twice the scale (NR1 74, NR2 72 units) and an amplifier loop; the dummy node held at the output by a buffer whose mirrors are 64 fins of slvt l=80n, its pairs and mirrors arrays of 4-fin units (since 7e7a3d2 and 765310a: dmy − out within −2.3 .. +2.9 / −2.3 .. +5.5 / −2.1 .. +2.3 mV over 0.15 V .. vdd − 0.15 V at tt / ss_hot / ff_cold, −61 / −77 / −47 mV at the top before); 40 transistor instances, 331 units. Icp (up held) at the N = 16 lock points 51.17 / 60.14 / 46.16 µA at tt / ss_hot / ff_cold, within 4 % of that up to 0.451 / 0.378 / 0.536 V of vctrl and −13 / −23 / −7 % at vdd − 0.15 V (benches/unit/cp_dc.sp on 7e7a3d2, transistors; the lock points of the `.ci/run` of d4e15a0); cp_pulse's static phase −0.17 / +0.22 / −0.05 ps at vdd − 0.15 V (−6.49 / −7.66 / −5.26 before); under mismatch its down current's sigma 9.9 % at tt, 80 seeds (benches/unit/cp_icp_mc.tcl on ef6be5b; cells/charge_pump.md) |
| loop_filter | cells/loop_filter.sch | R1 5.1k in series with C1 79p, C2 0.8p, then R3 1.0k and C3 0.2p, capacitors to vdd (R1 set for 8 MHz at tt, N = 16, on the model bench's block runs: cells/loop_filter.md); R4 100M from vctrl to vmid (the DC path for the operating point); `hold` presets vctrl, the pump's node and C1's node n1 to vmid by three switches, the third (on n1, 24 fins) so that C1 is preset straight from vmid, not through R1: vctrl within 1 mV 520 / 710 / 386 ns and n1 548 / 753 / 402 ns after en at tt / ss_hot / ff_cold, before the search starts at 1.024 us (benches/unit/filter_preset.sp on 2c67a29, transistors; 2440 / 3408 / 1692 ns for vctrl on the cells before: docs/failures/filter-preset-into-search.md) |
| ring_stage, cap_bank, varactor | cells/*.sch, level spice/vco.spice | four resistor-loaded stages (750 Ω; 521.3 / 520.9 / 544.8 µA a stage at DC at tt / ss_hot / ff_cold, benches/unit/ring_bias_op.sp on 4a2a107, transistors, cells/ring_stage.md), 4-bit binary cap bank (6, 12, 24, 48 fF a side) with band 0's own pair of 9 fF a side, switched on at code 0 alone (a NOR of the band pins), which slows band 0 alone so that it holds 2.5 GHz at ff_cold with 4 counts to spare in the band search (cells/cap_bank.md), on every stage a varactor of AC-coupled slices of four threshold flavours whose C-V steps are staggered over the control range (the vdd-biased slices biased from vdd, the cm-biased ones from bias_cgm's vcm), and slices switched with the bank's bits, so that Kvco/f holds over the control range and from band to band (cells/varactor.md) |
| out_buffer | cells/out_buffer.sch | CML to CMOS; one drives clk_out, one the divider |
| div2_tspc, div_counter | cells/*.sch, level spice/divider.spice | TSPC divide-by-2, then a self-starting counter by M = 5..9, output retimed |
| bias_cgm | cells/bias_cgm.sch | constant-gm bias (K = 64, R1 1570 Ω: I R1 127.1 / 170.6 / 99.0 mV at tt / ss_hot / ff_cold, benches/unit/bias_core_op.sp on 7e7a3d2, transistors) with start-up and enable; vbn from a replica of 5 units of 1 fin fed half by the core's current (~T/R) and half by RX 24k (~1/R), so that a ring stage draws the same at tt and ss_hot, leaving through a 50 kΩ / 10 pF filter with a start-up bypass; vbp the core's pmos gate (through 1 kΩ), which the pump mirrors: 0.349 / 0.305 / 0.385 V (benches/unit/cp_lock_op.sp on 7e7a3d2); vmid about vdd − 0.35 V, a pmos diode on a sink of about 122 µA (twice the fins a unit since 2c67a29, the same units and density), whose pull-down slews the filter's preset from vdd; vcm, a cascoded replica of the ring's output common mode for the varactor's cm-biased slices (an added output, before vdd: ports en vbn vbp vmid vcm vdd vss); 40 transistor instances, 268 units; its vbn noise is part of the random-jitter estimate |
| pll | spice/pll.spice | the whole PLL: ports vdd vss ref en hold b0..b3 m0..m3 clk_out fb wide; the PFD's clr from hold |
| avrin_ctrl | rtl/*.sv, rules' numbers rtl/avrin_params.svh | the logic: start-up sequencer, band search, lock and loss of lock, registers ([rtl/README.md](rtl/README.md)); its bench in tb/ ([tb/README.md](tb/README.md)), its routed layout by the kit's stock OpenROAD flow in flow/ ([flow/README.md](flow/README.md)) |

Pins of the pll (spice/pll.spice):

| pin | direction | what it is |
|---|---|---|
| vdd, vss | supply | the tile's 0.7 V digital supply (±5 %) and ground |
| ref | in | 250 MHz reference, CMOS |
| en | in | high: bias on; low: the PLL is off |
| hold | in | high: vctrl and the filter held at vmid (the band search's preset), and the PFD held clear (up and dn low) |
| b3..b0 | in | band code, the frequency rising with the code |
| m3..m0 | in | counter ratio M = 5..9, N = 2M = 10..18 |
| clk_out | out | the output clock, CMOS, to the tile's clock root |
| fb | out | the divided clock (250 MHz in lock), to the logic |
| wide | out | high once up or dn has lasted longer than the lock window (about 150 ps), to the logic |

Pins of the logic, avrin_ctrl (rtl/avrin_ctrl.sv; the rules, counts and registers in
[rtl/README.md](rtl/README.md)):

| pin | direction | what it is |
|---|---|---|
| ref_clk | in | the 250 MHz reference: the logic's clock |
| rst_n | in | reset, low active: asserts at once, releases on ref_clk |
| fb_clk | in | the pll's fb: counted against ref_clk in the band search (an 8-bit Gray count crossing by two flops a bit) |
| pfd_wide | in | the pll's wide, sampled on ref_clk's rising edge (two flops): a clean cycle is one with it low |
| reg_wr, reg_addr[1:0], reg_wdata[7:0] | in | register write, on ref_clk: 0 CTRL (enable, restart, manual), 1 RATIO (M = 5..9; another value is refused and flagged), 2 BAND (manual band; reads the band in use), 3 STATUS (write one to clear) |
| en, hold, band[3:0], m[3:0] | out | to the pll's en, hold, b3..b0, m3..m0 |
| lock, lol | out | lock (seven clean cycles in a row, counted from 64 cycles after hold falls), sticky loss of lock |
| reg_rdata[7:0] | out | the register at reg_addr; STATUS: lock, lol, cal_failed, bad_ratio, searching |

Each cell has a note beside it (cells/NAME.md): topology, the reason for each size, what was simulated.
The behavioural blocks with the same ports, the model bench's fast behavioural loop, its small-signal figures and the noise estimate are in [model/](model/README.md).

## Results

The figures are from `.ci/run` on a clean clone of commit dc6e5b3, run here on 2026-12-22 with an
empty HOME and CI=true (8 cores, nothing else running on the machine but, for the run's first 4
minutes, the end of one loop run of `make ratios`, one ngspice). It ended **SIGNOFF PASS** (exit 0): the
tests passed (1926 of 1926), the spec group met every row (30 of 30 items), and the faults 4 of 4 were
caught. The `.ci/run` of 864f302 (the same circuits and benches; notes, records and one test file's
refactor after it) passed too, with every value identical (2407 s, 13,025 CPU-s). Against the
`.ci/run` of d4e15a0, the record before, its circuits differ in the pump buffer's
mirrors (64 fins, as arrays of units: cells/charge_pump.md), band 0's own pair in the cap bank and the
band rule by the margin left (rtl/README.md, "Margins"), and the oscillator bench takes its lock points
by the fixture's held runs; the rows that moved, and why, are in Known issues.

- **Transistors**: the schematic netlists with junction areas and wire loads, and ideal R and C at the
  corner's spread. There is no node shunt in the loop's and the oscillator's runs: their operating
  points are found with one in a finding run. The mismatch seeds are the exception where noted.
- **Model**: the behavioural loop and the small-signal figures, from block runs on the transistors at
  the same corner. Random jitter is an estimate.

Columns tt / ss_hot / ff_cold; made by `make results` (scripts/results_table.py) from the run's
build/signoff/avrin/spec/values.csv and report.json:

| row | limit | tt | ss_hot | ff_cold | from | status |
|---|---|---|---|---|---|---|
| band_low | <= 2.5 GHz | 1.779 | 1.488 | 2.259 | transistors (oscillator bench) | met |
| band_high | >= 4.5 GHz | 6.685 | 5.456 | 8.614 | transistors (oscillator bench) | met |
| band_overlap | >= 15 % | 49.33 | 18.21 | 66.66 | transistors (oscillator bench) | met |
| supply_pushing | <= 0.25 %/% | 0.0128 | 0.0621 | 0.0073 | transistors (oscillator bench) | met |
| supply_pushing_lock | <= 0.25 %/% | 0.0118 | 0.0553 | 0.0068 | transistors (oscillator bench) | met |
| lock_tt | <= 10 ps | 0.4146 |  |  | transistors (loop bench) | met |
| lock_corners | <= 10 ps | 0.4146 | 0.5423 | 0.1051 | transistors (loop bench) | met |
| output_frequency | <= 100 ppm | 5.031 | 0.994 | 0.4465 | transistors (loop bench) | met |
| reference_spur | <= -35 dBc | -78.41 | -77.36 | -86.7 | transistors (loop bench) | met |
| static_phase_error | <= 40 ps | 0.2183 | 0.9603 | 0.6436 | transistors (loop bench) | met |
| static_phase_error_mismatch | <= 40 ps | 10.2 |  |  | transistors, 20 mismatch seeds at tt (mismatch bench) | met |
| mismatch_ring_start | <= 0 seeds | 0 |  |  | transistors, 20 mismatch seeds at tt (mismatch bench) | met |
| mismatch_pump_current | <= 25 % | 14.72 |  |  | transistors, 20 mismatch seeds at tt (mismatch bench) | met |
| power | <= 20 mW | 2.088 |  |  | transistors (loop bench) | met |
| model_agreement | <= 20 % | 1.073 | 1.629 | 2.402 | model against transistors (loop bench) | met |
| bandwidth_typical | 7.2 to 8.8 MHz | 8.027 |  |  | model (block runs on the transistors) | met |
| bandwidth_least | >= 4 MHz | 5.662 | 5.387 | 4.531 | model (block runs on the transistors) | met |
| bandwidth_most | <= 20 MHz | 8.743 | 8.758 | 8.092 | model (block runs on the transistors) | met |
| jitter_peaking | <= 1.5 dB | 0.6237 | 0.5263 | 1.011 | model (block runs on the transistors) | met |
| random_jitter | <= 4 ps | 2.757 |  |  | model, an estimate (.noise and the ring's ISF) | met |
| cold_start | <= 4 us | 3.515 | 3.587 | 3.319 | model, the logic in d_cosim | met |
| logic_bench | <= 0 checks | 0 |  |  | RTL (logic bench, Icarus) | met |
| logic_cases | >= 8 cases | 20 |  |  | RTL (logic bench, Icarus) | met |
| logic_reset | <= 0 outputs | 0 |  |  | RTL (logic bench, Icarus) | met |
| flow_setup_slow | >= 0 ns | 0.4565 |  |  | routed layout (OpenROAD flow, OpenSTA) | met |
| flow_hold_slow | >= 0 ns | 0.0527 |  |  | routed layout (OpenROAD flow, OpenSTA) | met |
| flow_setup_fast | >= 0 ns | 0.7275 |  |  | routed layout (OpenROAD flow, OpenSTA) | met |
| flow_hold_fast | >= 0 ns | 0.0208 |  |  | routed layout (OpenROAD flow, OpenSTA) | met |
| flow_derate | >= 5 % | 5 |  |  | routed layout (OpenROAD flow, OpenSTA) | met |
| flow_violations | <= 0 markers | 0 |  |  | routed layout (OpenROAD flow, OpenSTA) | met |
| random_jitter_stretch (stretch) | <= 3 ps | 2.757 |  |  | model, an estimate (.noise and the ring's ISF) | stretch, met on the schematic |
| supply_ripple_jitter (stretch) | <= 8 ps | 0.5314 | 2.545 | 0.2499 | model (block runs on the transistors) | stretch, met on the schematic |
| duty_cycle (stretch) | <= 5 % | 0.08414 | 0.347 | 0.2537 | transistors (loop bench) | stretch, met on the schematic |

From the clean clone's build/signoff/avrin/spec/values.csv and its report.json: SIGNOFF PASS.

**The loop bench** (transistors, the `.ci/run` of dc6e5b3) presets the control from the fixture's
runs in the band (the last two reading 48 cycles from four edges, then a second, secant step), starts
vbn and vcm where the running ring holds them and C1 where the loop will end, steps the reference by
100 ps, and settled (16 cycles within 10 ps, C1 drifting under 0.3 mV/us) from 64 / 56 / 76 ns at tt /
ss_hot / ff_cold. Hold's switch on C1's node drags C1 in the 0.3 ns that hold is high at the start: a
first pre-run measured that move (+0.094 / +0.014 / -0.114 mV), a second pre-run and the main run (from
the second pre-run's own start) started C1 that far the other way, and C1 sat +0.0015 / +0.0002 / -0.0022
mV from its start when the first reference edge reached the PFD (docs/failures/filter-preset-into-search.md,
loop-c1-start-divider-state.md). Its main runs were 264 / 256 / 276 ns long, at 838 / 781 / 1057 CPU-s.
Over the judged cycles C1 drifted -0.05 / -0.07 / +0.003 mV/us. The measured static phase lay +0.13 /
-0.39 / +0.01 ps from the charge balance's. Hold's release moved vctrl by +0.6 / +0.01 / -1.1 mV. The
model beside it ran on the same step from the same start, its PFD and pump measured as the loop drives
them and its curve through the preset's held runs, their secant over the loop's swing
(docs/failures/model-agreement-pfd-drive.md, model-agreement-ramp-rows.md): its largest gap to the
transistors 1.07 / 1.63 / 2.40 % of the step.

The model bench's worst cases (least and most bandwidth, most peaking) are in the datasheet's quantities
block (docs/datasheet.md, section 6; its 2x columns not yet run on this tree's circuits).

**Plots**, each from a committed script, renewed by `make datasheet` from the `.ci/run` of dc6e5b3
(each plot's run line in docs/plots/NAME.txt):
- the tuning curves at the three corners: docs/plots/tuning_corners.png (scripts/plot_tuning_corners.py,
  the oscillator bench's vco_bands.csv);
- the phase noise by source at typical: docs/plots/phase_noise_tt.png (scripts/plot_phase_noise.py,
  model/noise_budget.py on the model bench's noise runs; an estimate);
- the lock transient at typical, transistors and model: docs/plots/lock_tt.png (scripts/plot_lock.py,
  the loop bench's loop_phase*.csv and loop_vctrl*.csv);
- the routed logic: docs/plots/logic_layout.png (scripts/plot_layout.tcl on the flow bench's database).

![tuning curves at the three corners](docs/plots/tuning_corners.png)
![phase noise by source at typical](docs/plots/phase_noise_tt.png)
![lock transient at typical](docs/plots/lock_tt.png)
![the routed logic](docs/plots/logic_layout.png)

## How to run

From the project's root, with the ASAP7 kit under `PDK_ROOT` (default /opt/pdk) and the kit's
OpenROAD flow under `FLOW_HOME` (/opt/orfs/flow on this kind of machine). Each of the two commands
does its own set-up first (`make setup`: scripts/setup.sh installs what the scripts use, apt: tcl,
make, patch, rsync, python3, iverilog; numpy, matplotlib and Pillow for the python3 on PATH, by apt
for the system's Python and pip otherwise; it stops if that python3 is older than 3.11 or still lacks
one; and checks the tools), then builds what it needs
(`make all`: every schematic netlisted with xschem, the model's Verilog-A compiled with OpenVAF).

The main job, the whole transistor loop at typical (about an hour of one core), its plot and a list of
the loop bench's rows not met at typical; it fails only where the bench could not run to its figures:

    make loop

While the bench runs it prints the bench's log (signoff's command.log in
build/signoff/avrin.sim.loop/spec/loop/tt/) as it grows, each line prefixed `loop: `: what the bench
writes on stderr (its progress) as it comes, its stdout in blocks as Tcl's buffer fills, and after each
minute without a new line one saying that the bench is still running, for how long, and which
file of the run folder changed last. It draws build/plots/lock_tt.png (the run it is from in
build/plots/lock_tt.txt) and leaves the tree as it was; `make plots` copies the last loop and vco runs'
plots into docs/plots/, with a line for each naming the run folder and commit it is from.

The tests: the measurement code's own tests, then `signoff run` whole on each configuration in signoff/
(with none there it fails, saying so):

    make test

`make vco` runs the oscillator bench at typical and draws build/plots/tuning_tt.png; `make loop_mc` runs
the whole loop under mismatch alone at typical (five fixed seeds of the transistor loop, each from its
own band and preset; a recorded sweep of about 25,000 CPU-s, not CI: see Known issues); `make ratios` runs the transistor loop bench at N = 10, 12, 14, 16 and 18 at tt and at the extreme runs of RATIO_EXTREMES (ss_hot N = 12 and 14, ff_cold N = 10) side by side, and writes their table into the datasheet's section "The loop at every ratio" (a recorded sweep, not CI: eight loop runs of 1,100 to 1,400 CPU-s, about 10,000 CPU-s and 25 to 45 minutes of wall with 8 cores free); `make datasheet RUN1_DIR=DIR RUN1="CI run of X" RUN2_DIR="DIR ..."` renews [the datasheet](docs/datasheet.md)'s
generated parts (the rows at 1x and 2x with their margins and the sign-off's status of each, read from
the run's report.json, the quantities behind them, and the four plots,
each plot's run named in docs/plots/NAME.txt) from a 1x sign-off run folder and the 2x folders, each
bench's 2x figures from the first folder that holds them (scripts/datasheet.tcl); `make wire2x` runs
the spec group with every wire load doubled (`signoff run --only spec -D wire_scale=2` into
build/signoff/avrin-wire2x, its commit, start, wall and CPU in that folder's datasheet_run.txt) and
fills the 2x column; `make logic` runs
the logic's bench (its cases around the loop model and the reset test); `make flow` routes the logic
with the kit's stock OpenROAD flow and draws docs/plots/logic_layout.png; `make unit
DECK=benches/unit/NAME.sp CORNER=tt` runs one block's unit bench. `make results` prints the results
table from the last signoff run (build/signoff/avrin): every row of the limits with its figures from
spec/values.csv, where each is from, and its status from report.json. `.ci/run` does set-up, build, prints
signoff/pending, runs `make test` and prints its wall and CPU time, from a clean clone with an empty
HOME.

**Overrides while designing.** AVRIN_BHV (behavioural blocks in place of the transistors),
AVRIN_SETTLE_NS, AVRIN_MODEL_PARAMS and AVRIN_MC_SEEDS change the benches' figures: a bench takes them
under `signoff sim` alone, saying so in a note, and stops with an error under `signoff run` or wherever
it finds no `signoff sim` among its parent processes (benches/lib/overrides.tcl). AVRIN_FIXTURE_SLOTS
(how many fixture runs go side by side) changes no figure and is taken anywhere.

**Sign-off.** The project needs `signoff` (on PATH on this kind of machine; `signoff help`). It judges
what the project builds against the locked limits (signoff/avrin.limits.toml, a copy of the locked
file; signoff/avrin.toml adds the cells, benches and faults). Its last line is the verdict, and only
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.
The last whole run's verdict (the `.ci/run` of dc6e5b3) was SIGNOFF PASS, on the schematic netlists (pre-layout).

## Benches and their cost

Times measured on this machine (8 cores); every ngspice run has one thread, the flow one core. The CPU
figures in the table are the benches' own (cpu_s, bench_cpu_s) in the `.ci/run` of dc6e5b3, with those
of d4e15a0 (before the oscillator bench's held runs at the lock points, band 0's decode and the pump
buffer's units) in brackets; both ran alone on the machine.

| bench | what one corner runs | CPU-s |
|---|---|---|
| vco | 16 bands, every deck warm-started (the ring from its balanced operating point kicked by 1 fC, vbn and vcm held at their operating point until 1.5 ns, the cap bank's off-bit nodes where the band's step run found them: docs/failures/vco-cold-start-kick.md, docs/vco-ramp-check.md) at reltol 1e-3 with the band and en pins damped (docs/failures/vco-ff-cold-b01-step.md): a run with the control held at its low end, stepped in 50 ps to its top and held (f_lo, f_hi), then mid control at vdd -1 % and +1 %, each held after a 2 ns settle (5.5 ns where a bank bit is off for the first time); then the lock points' band search on the loop fixture's held runs at vmid (one run a code the five ratios' searches visit, 11 or 12 a corner), and at each ratio's lock point (N = 10..18: that band and the control where f = N x 250 MHz) vdd -1 % and +1 % | 674 / 640 / 788 (434 / 414 / 496) at tt / ss_hot / ff_cold |
| loop | the fixture's band search and preset (up to three runs side by side; the oscillator with the divider's input stage and the counter's clock load, not the counter: docs/failures/fixture-counter-cut.md; the preset's last two runs read the frequency over 48 cycles from four edges and end in a second, secant step; vbn and vcm started where the running ring holds them: docs/failures/loop-ff-cold-vbn-creep.md), the bias's vmid, the reference path, two pre-runs of the whole PLL to the divided clock's first edge, the main run from the second pre-run's start in steps until settled and 32 cycles more, then the model's block runs at its band and the model's run on the same step | 1261 / 1179 / 1529 (1121 / 1053 / 1402): main runs 838 / 781 / 1057 (754 / 691 / 979), fixture 239 / 223 / 270 (211 / 196 / 242), pre-runs 69 / 66 / 68 (46 / 54 / 59), model 114 / 108 / 132 (108 / 111 / 121) |
| mismatch | at tt: the lock point on the nominal fixture, then 21 seeds (0 nominal, 1..20), as many seed processes as the machine has cores: the PFD and pump's zero-charge offset with their bias, the reference path and the divider's edge (the reference and the divider's clock as current sources with their source resistance, the kit cells on vdd: docs/failures/mismatch-balance-newton.md); the ring's start at the lock point, its buffer loaded by div2_tspc and the counter's clock load; the pump's DC currents; each seed prints its decks' CPU and the shunt each ran with | 3049 (2397): balance runs 1952 (1476), rings 900 (733), lock point 153 (129); the pump's 76 more units (its buffer as arrays) are expanded in every seed |
| model | the block runs (the oscillator's curves in every band that can hold a target, 2 ns settles; held pairs read over 8 whole periods, an even count: docs/failures/model-held-odd-periods.md; the pump, PFD, divider, filter, vmid port, pushing; the control path's AC run over the measured bands), the small-signal figures, five cold starts, and at tt the noise runs | 896 / 475 / 761 (744 / 427 / 721) |
| logic | the loop model's own test, 20 cases around it, the reset test (Icarus) | 12 (no corners) |
| flow | the stock ORFS asap7 flow on avrin_ctrl, then OpenSTA at the slow and at the fast corner | 447 (250; no corners): the detailed route of the logic with the band rule by the margin left took 324 s, against 126 s before |

The faults rerun their rows' benches (the `.ci/run` of dc6e5b3, each bench's own CPU-s): the crossed pump
(`pump_up_dn_crossed`) the loop bench at tt, caught by lock_tt at 4000 ps of wander (592 CPU-s; no model
run beside a lost loop); the doubled mirror (`pump_mirror_doubled`: the pump's source N1 and its replica
NR1 drawn with twice their units, 74 and 148, on bias_cgm's vbp) the model bench at tt, whose pump run
gave 101.39 µA (N = 16, band 11) and bw_mhz 16.550 MHz against 7.2 to 8.8, caught by bandwidth_typical
(750 CPU-s); the logic fault (`logic_lock_after_six`) the logic bench, caught by logic_bench (1 check
failed); and the layout fault (flow/config.mk's hold margin written -20 ps, `flow_hold_margin_sign`) the
flow, caught by flow_hold_fast at -0.0178 ns against 0.0208 ns clean (253 CPU-s). In the `.ci/run` of
d4e15a0 the same four were caught (the mirror at 16.535 MHz, the hold at -0.0127 ns against 0.0191).

**`.ci/run` on a clean clone of dc6e5b3** (this machine, 8 cores, 2026-12-22, an empty HOME, CI=true;
for its first 4 minutes one loop run of `make ratios`, one ngspice, was ending beside it): **2225 s of
wall time and 13,118 CPU-s** (/usr/bin/time's user and system time of .ci/run and its children;
.ci/run's own line gives the same), SIGNOFF PASS (Results). The spec group took 1624 s and the faults,
all four caught, 519 s. The longest bench by wall was the loop at ff_cold, 1625 s; the benches' own CPU
is in the table above: vco 2103, loop 3969, mismatch 3049, model 2132, flow 447, faults about 1607 CPU-s.
Against the `.ci/run` of d4e15a0 (2045 s and 10,810 CPU-s, before this tree's circuit and bench changes)
that is 2,308 CPU-s more: the oscillator bench's held runs at the lock points (about 170 CPU-s a corner)
and its added devices, the mismatch seeds' 76 more pump units, the loop's and model's larger pump and
bank, and the flow's longer detailed route; this machine's own speed also varies by 12 to 17 % between
runs (the `.ci/run`s of d4e15a0 and 55f5f63, the same tree). Both aims, 60 minutes and 17,000 CPU-s, are
met (earlier runs' costs: docs/history.md). ngspice processes, sampled every 10 s (221 samples): 8 at
most, in 121 samples; the load 8.5 at the median while they ran, 10.3 at most. The `.ci/run` of 864f302
(dc6e5b3 with notes, records, the datasheet's ratio section, one test file's refactor and comment lines
in signoff/), on a clean clone under the same conditions, alone: SIGNOFF PASS, tests 1926 passed, spec
30 of 30 in 1645 s, faults 4 of 4 in 686 s; 2407 s and 13,025 CPU-s, every value of its values.csv
identical to dc6e5b3's (8 ngspice processes at most, in 113 of 239 samples).

On a 2-core machine (an estimate from this run's figures, not run there): 13,118 CPU-s over two cores
is about 109 minutes; the critical path is far shorter (the longest bench, the loop at ff_cold, 1529
CPU-s, is 26 minutes on one core), so the CPU total sets the wall: about 109 minutes, inside CI's 120
with little room, above the aim of 60. Every ngspice run holds one of the machine's slots, so such a
machine runs two at once, not the benches' own counts.

The loop's main run is the largest single cost: the whole PLL (the BSIM-CMG transistors, and the kit
cells with their extracted networks) at a largest step of 5 ps, 50 steps a 4 GHz cycle
(docs/failures/loop-speed.md), run in steps (pipe mode) until settled and 32 cycles more, or to a
cycle slip; 400 ns of settling stays the longest run. What was cut and what each cut saved is in
docs/failures/ci-time.md ("The loop bench's cuts").

## Layout of the project

```
cells/      leaf xschem schematics (ASAP7 devices from cells/devices/), a note per cell
spice/      vco.spice, divider.spice, pll.spice: hand-written levels above the leaves
rtl/        the logic avrin_ctrl (SystemVerilog, one module a file), the rules' numbers (avrin_params.svh)
tb/         the logic's bench: the real-number loop model, its cases, the reset test, the runner,
            the oscillator tables (generated by scripts/gen_osc_tables.tcl)
flow/       the one script that runs the kit's stock OpenROAD flow on the logic, its config and SDC
benches/    vco.tcl, loop.tcl and model.tcl (the sign-off's analog benches), lib/ (ngspice runner,
            measurements, oscillator fixture, the oscillator's ramp runs, the model's block runs, the
            fast behavioural loop, the noise runs), unit/ (one ngspice deck per block, `make unit`)
model/      behavioural blocks, the fast loop's Verilog-A oscillator, the loop design, the small-signal
            figures and the noise budget (Python), the logic's d_cosim wrapper
signoff/    avrin.toml, avrin.limits.toml (locked copy), pending
tests/      tests of the measurement code and runner; cases/ (own inputs), faults/ (planted bugs)
docs/       plots/ (PNG, each from a committed script), failures/ (one note per design failure), swap.md,
            operating-points.md (the operating points' known limits), history.md (earlier runs and attempts)
scripts/    setup, the corner header for unit benches, the plot scripts
```

## Known issues

Short here; the history of each (attempts, reverted commits, earlier runs) is in docs/history.md.

- **Random jitter is met by an estimate only**: rj_ps (2.793 ps in the `.ci/run` of 96bf676, the
  stretch row's 3 ps met too) is the model's estimate (the ring's ISF and .noise on the transistors
  through the model's closed loop), not a transistor transient. It rests on bias_cgm's 50 kOhm / 10 pF
  vbn filter (cells/bias_cgm.md).
- **Operating points with little or no margin** (transistors, the unit decks named there): at ss_hot the
  ring's tail stack does not fit under the pair's source (its cascode in triode; the stage now draws
  521 uA there, as at tt), bias_cgm's replica runs in triode at every corner; the pump's source keeps
  95 mV of saturation at the ss_hot lock point (ef6be5b), its sink is in triode there, its pmos
  amplifier tails are in triode by 29 to 49 mV and its nmos tails at ss_hot; the vdd-biased varactor
  gates reach 0.810 V against their body at ff_cold (benches/unit/varactor_peak.sp; their |Vgs| and
  |Vgd| 0.628 V at most), the cap bank's on-bit slices 0.808 V and its switches' gate to xp or xn
  0.742 V (a bias from 0.87 vdd was tried and withdrawn: it failed the band search at ff_cold); R4
  (100 MOhm) and RT (1.5 MOhm) are not buildable as resistors. bias_cgm's I R1 is 127 / 171 / 99 mV
  (K = 64). Figures: docs/operating-points.md.
- **Only the loop bench's model corrects its curve** to the fixture's held runs (the ramp's averaged
  passes lay up to 0.57 % under held runs at ff_cold); the model bench's curves keep the ramp's shape
  (docs/failures/model-agreement-vmid-ramp.md).
- **The loop's zero is low** (R1 C1 = 403 ns at tt). A start off in frequency or a phase step leaves a
  slow tail; the loop bench starts C1 where the loop will end, steps the reference by 100 ps and calls
  the loop settled after 16 cycles within 10 ps with C1 drifting at most 0.3 mV/us
  (docs/failures/loop-step-tail.md). settle_ns is that test's first cycle, not the loop design's "stays
  within to the end". For a run with no phase step whose offset is under 10 ps the test does not tell
  a settled loop from a moving one (loop_mc's seed 4, below).
- **CI's cost**: 2225 s and 13,118 CPU-s in the `.ci/run` of dc6e5b3 (2045 s and 10,810 CPU-s in that of
  d4e15a0, before the oscillator bench's held runs at the lock points, band 0's decode and the pump
  buffer's units; 2708 s and 14,524 CPU-s in that of 9894128, before the benches' cuts), within the aims
  of 60 minutes and 17,000 CPU-s. On a 2-core machine the CPU total would take about 109 minutes, inside
  CI's 120 with little room and above the aim of 60 (an estimate from the CPU total, not run there;
  "Benches and their cost").
- **The cold start's model** drives vmid from the bias's measured port (vmid_iv.csv) and presets the
  filter from vdd through the three hold switches as measured (r_hold, r_hold_n1), as the transistors do;
  it leaves out the bias's own start, which the logic's BIAS_WAIT (1.024 us) covers (bias_start.sp on
  1ed66ed: vbn within 2 mV 122 to 201 ns after en). The transistor preset (benches/unit/filter_preset.sp on
  2c67a29, from en rising with the filter at vdd) is within 1 mV of vmid 710 ns after en at ss_hot, the
  slowest corner, 271 ns before the search starts. A search started again from lock (a retune or TRACK's
  time-out, no BIAS_WAIT) still counts its first window on a moving vctrl (0.15 to 12.6 mV from vmid at
  its end; the windows after it on a settled one: docs/failures/filter-preset-into-search.md).
- The operating point of decks holding the divider and the whole PLL is found with a node shunt in a
  one-step finding run; the runs themselves carry no shunt (docs/failures/node-shunt-current.md).
- The oscillator bench loads the divider's out_buffer with div2_tspc and a capacitor for the counter's
  clock input, not the whole divider (docs/vco-ramp-check.md).
- The logic's bench closes its loops around a real-number model whose filter and pump numbers are in
  tb/loop_model.sv; tb/run_logic.tcl stops when they differ from cells/loop_filter.sch and
  model/bhv_charge_pump.sp. It keeps the PFD's tt times at every corner, and vmid at vdd - 0.35 V.
- The logic's lock detector counts from 64 cycles after hold falls (docs/failures/logic-false-lock.md);
  a register write in the first two reference edges after reset is lost (rtl/README.md).
- The flow's route figure is the detailed router's own marker count; the kit's DRC deck and LVS were
  not run on the logic's GDS (flow/README.md). Hold at the fast corner is met by about the flow's 20 ps
  hold margin.
- The filter's unit bench (benches/unit/loop_filter.sp) and the preset bench (filter_preset.sp) were run
  at three corners on 2c67a29 (cells/loop_filter.md); C1's hold switch leaks up to 1.43 nA when off at
  ss_hot (n1 at vdd - 0.15 V), under R4's 2 nA, about 0.09 ps of static phase in lock.
- The swap runs (docs/swap.md) left open, off the sign-off's path: with the behavioural vco the fixture
  and reference-path decks run their transient twice and the second pass's "failed" measures are not
  flagged; nothing checks that no divided edge reaches the PFD before the first reference edge.
- **The short mismatch run meets its rows**: in the `.ci/run` of dc6e5b3, as in those of d4e15a0, 9894128, 4859de0 and 25961a6 (bench `mismatch`, tt, 20 fixed
  seeds, 15 mV sigma on every transistor unit) the pump's current is off its value without offsets by
  up to 14.72 % against 25 % (16.94 % in that of d4e15a0: the pump buffer's 76 more units since move
  every later unit's draw, so the seeds are another sample; cells/charge_pump.md) (39.66 % in that of be78774, before the pump mirrored the
  bias core's pmos gate: docs/failures/mismatch-pump-reference.md), the static phase error under
  mismatch 10.20 ps against 40 (8.65 in that of d4e15a0, another sample of draws; the buffer's own share,
  measured apart with cp_mc.tcl -only at 10 seeds, fell from 2.24 to 1.11 ps of sigma; 8.61 in that of 9894128, before the balance deck's sources took their
  Norton form; 23.81 before the pump's reference changed), the ring's start 0 of 20 seeds. The 20 seeds are one
  sample: the pump's own DC form (benches/unit/cp_icp_mc.tcl, 80 seeds, on ef6be5b with the K = 8
  core) gave a sigma of 9.9 % and worsts of 18.6 to 34.1 % in four blocks of 20.
- The pump's and the bias core's matched devices are arrays of units drawn as one instance of
  multiplicity m; the nominal benches simulate 40 and 40 instances where the units are 331 (pump) and
  268 (bias; both counted from the netlists xschem writes, build/netlists/charge_pump.spice and
  bias_cgm.spice, on 4a2a107), and only the mismatch writer (benches/lib/mismatch.tcl) expands them (both forms gave the
  same currents within 2e-4 %: benches/unit/cp_mform.tcl at tt on e576a33).
- **The whole loop under mismatch (`make loop_mc`) ran once**, on a clean clone of a1ab20f, whose
  circuits are be78774's, earlier than this tree's (tt, five seeds, transistors; 24,828 CPU-s): static phase 1.41 / 15.69 / 38.81 / 8.47 / 10.34 ps. Seed 3 ran with
  a 0.3 GOhm node shunt, whose current is of the order of its figure; seeds 1 and 5 had not settled by
  400 ns, and seed 4's settling test fired while its phase still fell. The row is judged in CI on the
  short mismatch bench. The table and each seed's reading: docs/history.md.
- **The cap bank's off bits sit at vss** and swing about 0.1 V below the off switches' gates at ss_hot
  (1.3 uA at the peak against the ring's tail; benches/unit/capbank_off.sp); biasing them at vdd put
  0.83 V across the off devices at ff_cold (docs/failures/capbank-off-bias.md).
- **Supply pushing at the lock points** at ss_hot: 0.0553 %/% against 0.25 and the aim of 0.1 (the
  oscillator bench in the `.ci/run` of dc6e5b3, now judged at the bands the loop's own search picks, on the
  fixture's held runs at vmid: docs/failures/vco-lock-point-counts.md; 0.0561 in that of d4e15a0, where
  ss_hot N = 14 was judged in band 11 while the loop took band 12; 0.1489 in that of be78774), after the
  varactor's cm slices took bias_cgm's vcm and the vbn feed took its mixed law
  (docs/failures/vco-varactor-cm-bias.md, vco-tail-corner-rise.md).
- **The band plan's least margin is 3.7 %** (the oscillator bench at the three corners on 00db2ad,
  signoff sim, transistors; each ratio's band as the loop's search picks it, its target against the
  band's held ends at vctrl 0.15 V and vdd - 0.15 V; rtl/README.md, "Margins"): ss_hot N = 12, band 9, 3.7 %
  below its top, then 4.5 % (ss_hot N = 14, band 11), at least 5.5 % everywhere else. The cause is the
  bands' plan at ss_hot (3.0 and 3.5 GHz near the middle of overlaps 6.8 and 5.8 % of the target wide),
  not the rule; 5 % there needs a wider range or more overlap at those pairs. The rule by the margin
  left (BAND_REACH_DOWN_PCT 6, BAND_REACH_UP_PCT 10) replaced the weighted shares, which took band 12 at
  ss_hot N = 14 with 1.4 %. Where e_lo - e_hi lies at the rule's threshold of 4 counts, the logic's count
  (one more than the fixture's, by the edges' phase) can choose the other band: the model bench's cold
  start at tt N = 16 locked in band 10 (5.3 % to its top) where the fixture picks band 11, and its cold
  start there took 3.515 us against 4 (2.835 us in band 11 in the `.ci/run` of d4e15a0).
- **Band 0 at ff_cold** counts 65 of 64 at vmid at N = 10 (the loop fixture's held run on 00db2ad), where
  the rule accepts 69: 4 counts to spare, 3 where the logic counts one more; band_low 2.259 GHz, 9.6 %
  under 2.5 GHz (the `.ci/run` of dc6e5b3; 69 of 64 and 2.372 GHz in that of d4e15a0). Band 0's own 9 fF
  a side, switched in only at code 0 (cells/cap_bank.md), cost the overlap of bands 0 and 1: at ss_hot
  18.21 % against the 15 % limit (35.78 % for the least pair in that of d4e15a0), a pair below every
  ratio's target (1.49 to 1.69 GHz there).
- **The pump's current at the top of the control range**: within 4 % of its N = 16 value at every lock
  point but ss_hot N = 12 (0.432 V, -8.5 %) and N = 14 (0.419 V, -7.2 %) (cp_dc.sp on 7e7a3d2, read at the
  lock points of 00db2ad; transistors): the pump's source (vdssat 0.255 V at ss_hot, from the bias core's
  pmos gate) leaves saturation above about 0.37 V there, and the band plan puts those two ratios above
  it. The loop at those ratios locked and settled (make ratios, docs/datasheet.md, "The loop at every
  ratio"). Not mended: it needs a lower-density pmos core in bias_cgm or a source gate of the pump's own.
  The dummy node's sag is mended (within 5 mV over the range but ss_hot below 0.17 V, +5.5 mV at 0.15 V;
  docs/failures/cp-dummy-sag.md).
- **The model's agreement with the transistors** is 1.07 / 1.63 / 2.40 % (tt / ss_hot / ff_cold) against
  20 % in the `.ci/run` of dc6e5b3 (1.28 / 1.64 / 2.22 % in that of d4e15a0, 1.44 / 1.52 / 2.36 % in that of 9894128, 4.30 / 5.33 / 6.00 % in that
  of 4859de0). Near the lock point the model's gain is the held runs' secant over the loop's swing where
  two lie within 10 mV (ss_hot, ff_cold); the ramp's rows there had set it by where they fell, and moved
  ss_hot's figure by 0.7 points when the decks' start changed (docs/failures/model-agreement-ramp-rows.md);
  at tt, with no second held run that near, the figure still moves by about 0.05 points with them. Before
  that, the gap was the model's own:
  its PFD and pump had been measured with ref and fb driven alike at vmid and a 2 ps step (a balance 1.9 ps
  from the transistor loop's), its pump switches were a tanh that the 5 ps step sampled, and at ff_cold
  its curve missed the held run nearest the lock point (docs/failures/model-agreement-pfd-drive.md). What
  is left: the model settles 0.5 to 1 ps from the transistors (its measured balance within about what a
  5 ps step resolves), and it leaves out the pump's gain near lock (54.0 / 64.1 / 45.5 uA a ps over
  +-8 ps against the DC 51.1 / 60.0 / 46.2 uA; scaling to it was tried and not kept). Only the loop
  bench's model is measured so; the model bench's PFD deck (for the cold start and the small-signal
  figures) still drives ref and fb alike with the pump's pin at vmid.
- The reference spur reads -78.4 / -77.4 / -86.7 dBc (tt / ss_hot / ff_cold) in the `.ci/run` of dc6e5b3
  (-82.6 / -78.3 / -93.9 in that of d4e15a0, before the pump buffer's mirrors: the rise's cause is not
  found, the pump's 250 MHz ripple on vctrl fell in a scratch deck, cells/charge_pump.md; -83.3 / -77.9 / -86.2 in that of 9894128, -93.2 / -86.9 / -74.9 in that of 4859de0), far inside -35;
  at ff_cold it moves by several dB with a tenth of a uV on one node's start (docs/failures/fixture-counter-cut.md).
- **Never more ngspice runs at once than cores**: every ngspice run of every bench holds one of the
  machine's nproc slots (benches/lib/ngspice.tcl; a run that finds them all taken waits), and each bench's
  own pool (the fixture's runs, the model's block runs and cold starts, the mismatch seeds) runs at most
  nproc children. In the `.ci/run` of dc6e5b3, sampled every 10 s (221 samples), 8 ngspice processes ran
  at most (in 121 samples; the load 8.5 at the median while they ran, 10.3 at most; 8 at most in that of
  d4e15a0 too); before, the benches' own counts had put the machine at
  a load of 11 to 14 (9894128) and once past a time-out (25961a6, 7 seed processes beside every bench).
- **Doubled wire loads** (`-D wire_scale=2`): not run on the present circuits. The datasheet's earlier
  2x column came in four parts on the circuits of be78774 (make
  wire2x on f349d4f for the model, logic and flow benches; signoff sim of the vco and loop benches on
  f349d4f; signoff sim of the mismatch bench on ba397a8). Every binding row measured at 2x is met but
  the pump's current under mismatch (39.48 %, as at 1x). **The loop at ff_cold did not settle at 2x**
  within the bench's 400 ns (C1 still drifting -0.64 mV/us at 440 ns) and ran past its 90 minutes, so the
  loop's ff_cold rows at 2x are not measured. The first whole 2x run's vco and loop benches ran past
  their time-outs at a load of 15 to 23 on 8 cores: a whole `make wire2x` needs the machine to itself.
- **The mismatch bench's balance runs**: a seed's had cost 2 to 11 times the nominal's (68 to 371 CPU-s
  in the `.ci/run` of 9894128): the reference, the divider's clock (a PULSE with no source resistance)
  and the bench supply of its kit cells were voltage sources carrying next to no current between edges,
  whose branch tests held Newton to 1 pA. As current sources with the reference's 100 Ohm (the clock now
  has that source resistance) and the kit cells on vdd, the seeds cost 55 to 83 CPU-s each and the bench
  2397 CPU-s in the `.ci/run` of d4e15a0 (3687 in that of 9894128; 3049 in that of dc6e5b3, with the
  pump buffer's 76 more units), the static phase under mismatch 8.65 ps against 8.61 (docs/failures/mismatch-balance-newton.md). A seed still costs about twice the nominal
  a Newton iteration: its bias and pump arrays are expanded into their 832 units, which the offsets need.
  Cutting the balance deck's divider to its output stage halved the nominal's run but moved its figure
  by +0.17 ps, and was not kept (docs/failures/mismatch-balance-newton.md).
