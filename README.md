# Avrin: a local clock generator for a network-on-chip tile, ASAP7

Avrin is an integer-N charge-pump PLL that gives one tile of a network-on-chip its own clock:
2.5 to 4.5 GHz in 500 MHz steps (N = 10, 12, 14, 16, 18) from the tile's 250 MHz reference, on the
tile's noisy 0.7 V digital supply (±5 %), −40 to 125 °C, on the ASAP7 predictive kit. Its oscillator
is a four-stage differential ring with fixed resistor loads and a constant tail current, tuned in 16
bands by a switched capacitor bank and finely by a MOS varactor, which keeps the supply pushing low.
The loop filter is passive (R1-C1 parallel C2, then R3-C3): **this loop has no digital filter or
modulator**.

State: pre-layout, first-cut transistors. Every analog block is a transistor schematic and the whole
transistor loop locks at the typical, slow-hot and fast-cold corners in ngspice, its PFD cleared by
hold. The logic (rtl/) starts the PLL itself: bias, band search, tracking, lock and loss of lock; its
self-checking bench around a real-number loop model and its Icarus reset test pass, and it routes
with the kit's stock OpenROAD flow with no violation and no negative slack at the slow and fast
corners. The model bench, the mismatch run, the fault that moves a model row, the doubled-wire-load
report and the datasheet are not built yet: [signoff/pending](signoff/pending) lists them with every
limit not yet met.

## Block diagram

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

| block | file | what it is |
|---|---|---|
| pfd | cells/pfd.sch | tri-state PFD of two static resettable flip-flops, AND reset with delay (44 ps pulses at tt); `wide` flags pulses longer than about 150 ps |
| charge_pump | cells/charge_pump.sch | current steering, about 52 µA at tt (50.6 to 57.2 µA over the corners), a replica loop matching sink to source, dummy node held by a buffer |
| loop_filter | cells/loop_filter.sch | R1 4.2k, C1 87p, C2 3.5p, R3 1.0k, C3 0.2p (from the model bench's design search over the three corners), capacitors to vdd; `hold` presets to vmid |
| ring_stage, cap_bank, varactor | cells/*.sch, level spice/vco.spice | four resistor-loaded stages (750 Ω, about 527 µA each at tt, transistors: cells/ring_stage.md), 4-bit binary cap bank, on every stage a varactor of AC-coupled slices of four threshold flavours whose C-V steps are staggered over the control range, and slices switched with the bank's bits, so that Kvco/f holds over the control range and from band to band (cells/varactor.md) |
| out_buffer | cells/out_buffer.sch | CML to CMOS; one drives clk_out, one the divider |
| div2_tspc, div_counter | cells/*.sch, level spice/divider.spice | TSPC divide-by-2, then a self-starting counter by M = 5..9, output retimed |
| bias_cgm | cells/bias_cgm.sch | constant-gm bias with start-up and enable; 10 µA a fin on vbn; vmid = vdd − 0.35 V; its vbn noise sets the random-jitter estimate (a filter on vbn was tried and withdrawn: docs/failures/bias_vbn_filter.md) |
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

Every figure below is from the **transistors** (schematic netlists with junction areas and wire
loads, ideal R and C at the corner's spread), except the logic's rows (RTL in Icarus, its loops closed
around a real-number model of the loop) and the flow's (the routed logic, OpenSTA on the extracted
layout), and where a row's bench is not built ("-"). Run: `.ci/run` on a clean clone of commit
6086f23 (`signoff run signoff/avrin.toml`), 2026-12-19, with an empty HOME; the table is written by
`make results` (scripts/results_table.py) from that run's folders and its report.json. The run's last
line: SIGNOFF OPEN (every failed row is on signoff/pending; the fault check passed, 3 of 3), exit 0.
Random jitter, when measured, will be an estimate; no row here is from the model.

| row | limit | tt | ss_hot | ff_cold | status |
|---|---|---|---|---|---|
| band_low | <= 2.5 GHz | 1.687 | 1.358 | 2.093 | pass |
| band_high | >= 4.5 GHz | 7.217 | 5.75 | 9.294 | pass |
| band_overlap | >= 15 % | 57.01 | 20.07 | 79.72 | pass |
| supply_pushing | <= 0.25 %/% | 0.1106 | 0.4156 | 0.0211 | fail, pending |
| lock_tt | <= 10 ps | 1.194 |  |  | pass |
| lock_corners | <= 10 ps | 1.194 | 4.977 | 6.618 | pass |
| output_frequency | <= 100 ppm | 8.864 | 41.88 | 34.05 | pass |
| reference_spur | <= -35 dBc | -75.23 | -65.1 | -58.18 | pass |
| static_phase_error | <= 40 ps | 4.654 | 13.85 | 7.076 | pass |
| static_phase_error_mismatch | <= 40 ps | - |  |  | fail, pending |
| power | <= 20 mW | 1.91 |  |  | pass |
| model_agreement | <= 20 % | - | - | - | fail, pending |
| bandwidth_typical | >= 7.2 and <= 8.8 MHz | - |  |  | fail, pending |
| bandwidth_least | >= 4 MHz | - | - | - | fail, pending |
| bandwidth_most | <= 20 MHz | - | - | - | fail, pending |
| jitter_peaking | <= 1.5 dB | - | - | - | fail, pending |
| random_jitter | <= 4 ps | - |  |  | fail, pending |
| cold_start | <= 4 us | - | - | - | fail, pending |
| logic_bench | <= 0 checks | 0 |  |  | pass |
| logic_cases | >= 8 cases | 20 |  |  | pass |
| logic_reset | <= 0 outputs | 0 |  |  | pass |
| flow_setup_slow | >= 0 ns | 0.4543 |  |  | pass |
| flow_hold_slow | >= 0 ns | 0.0542 |  |  | pass |
| flow_setup_fast | >= 0 ns | 0.7263 |  |  | pass |
| flow_hold_fast | >= 0 ns | 0.0196 |  |  | pass |
| flow_derate | >= 5 % | 5 |  |  | pass |
| flow_violations | <= 0 markers | 0 |  |  | pass |
| random_jitter_stretch | <= 3 ps | - |  |  | stretch, not judged |
| supply_ripple_jitter | <= 8 ps | - | - | - | stretch, not judged |
| duty_cycle | <= 5 % | 0.06802 | 0.2584 | 0.3784 | stretch, not judged |

Verdict of the run: OPEN.

The loop at typical (docs/plots/lock_tt.png, from that run's loop_phase.csv and loop_vctrl.csv,
scripts/plot_lock.py), the tuning curves at typical (docs/plots/tuning_tt.png, from its vco_bands.csv
and vco_ramp.csv, scripts/plot_tuning.py) and the routed logic (docs/plots/logic_layout.png, from its
flow run's database, scripts/plot_layout.tcl):

![lock transient at typical](docs/plots/lock_tt.png)
![tuning curves at typical](docs/plots/tuning_tt.png)
![the routed logic](docs/plots/logic_layout.png)

Also in that run:
- Loop bench at typical: band 11 (chosen by the logic's rule on the oscillator fixture; count 63 of
  64 at vmid), preset 0.359 V; hold high for the first 4.0 ns, clearing the PFD, then low before the
  first reference edge; settled (16 cycles within 10 ps peak to peak) from 56 ns after the first
  reference edge, then 32 judged cycles, 255 ns in all. Power is the PLL's own supply, 1.91 mW. At
  ss_hot: band 13, settled from 80 ns, 277 ns; at ff_cold: band 9, settled from 40 ns, 240 ns.
- With the crossed pump of the fault (tests/faults/pump_up_dn_crossed.patch) the divided clock slipped
  a cycle 36 ns after the step and the run ended there (wander 4000 ps over the 12 cycles it held).
  The logic fault (tests/faults/logic_lock_after_six.patch) gave 1 failed check; the layout fault
  (tests/faults/flow_early_derate_left_out.patch) a derate read back of 0 %.
- The logic: 20 cases, 0 failed checks, 0 unknown outputs after reset (4806 checks of the loop model's
  own test passed first). Cold start on the loop model: lock 562 to 636 reference cycles (2.25 to
  2.54 us) after the count's start (tb/README.md; model, not transistors; the cold_start row is the
  model bench's, not built yet).
- The routed logic: 1078 cells, 133.1 um² of cells in a core of 293.0 um² (die 453.7 um²); worst
  slack setup 0.454 ns and hold 0.054 ns at the slow corner, setup 0.726 ns and hold 0.020 ns at the
  fast one; derate 5 % read back from the timer; 0 detailed-route violations.

## How to run

From the project's root, with the ASAP7 kit under `PDK_ROOT` (default /opt/pdk) and the kit's
OpenROAD flow under `FLOW_HOME` (/opt/orfs/flow on this kind of machine). Each of the two commands
does its own set-up first (`make setup`: scripts/setup.sh installs what the scripts use, apt: tcl,
make, patch, rsync, python3; pip: matplotlib; and checks the tools), then builds what it needs
(`make all`: every schematic netlisted with xschem, the model's Verilog-A compiled with OpenVAF).

The main job, the whole transistor loop at typical, its plot (docs/plots/lock_tt.png) and a list of
the loop bench's rows not met at typical; it fails only where the bench could not run to its figures:

    make loop

The tests: the measurement code's own tests, then `signoff run` whole on each configuration in signoff/:

    make test

`make vco` runs the oscillator bench at typical and draws docs/plots/tuning_tt.png; `make logic` runs
the logic's bench (its cases around the loop model and the reset test); `make flow` routes the logic
with the kit's stock OpenROAD flow and draws docs/plots/logic_layout.png; `make unit
DECK=benches/unit/NAME.sp CORNER=tt` runs one block's unit bench. `.ci/run` does set-up, build, prints
signoff/pending, runs `make test` and prints its wall and CPU time, from a clean clone with an empty
HOME.

**Sign-off.** The project needs `signoff` (on PATH on this kind of machine; `signoff help`). It judges
what the project builds against the locked limits (signoff/avrin.limits.toml, a copy of the locked
file; signoff/avrin.toml adds the cells, benches and faults). Its last line is the verdict, and only
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.
This project's verdict is SIGNOFF OPEN: it is not signed off.

## Benches and their cost

Times measured on this machine (8 cores), in the CI run of commit 6086f23; every ngspice run has one
thread, the flow one core.

| bench | what one corner runs | CPU |
|---|---|---|
| vco | 16 ngspice runs, one a band: control held at the range's ends, ramped up and down, then mid control at vdd -1 % and +1 % (docs/vco-ramp-check.md) | 817 s at tt, 816 s at ss_hot, 930 s at ff_cold (the bench's cpu_s) |
| loop | about 8 fixture runs of 9 ns (band search, preset), the bias's vmid, the reference path, one 12 ns run of the whole PLL, then the main run in steps of 16 ns until settled and 32 cycles more: 255 ns at tt, 277 ns at ss_hot, 240 ns at ff_cold | main run 4.88 CPU s per simulated ns at tt, 4.54 at ss_hot, 5.71 at ff_cold (cpu_s_per_ns): about 1240, 1260 and 1370 s; the bench's other runs are not timed apart |
| logic | the loop model's own test, 20 cases around it, the reset test (Icarus) | 13 s (no corners) |
| flow | the stock ORFS asap7 flow on avrin_ctrl, then OpenSTA at the slow and at the fast corner | 684 s, 687 s of wall time (no corners) |

`signoff run` ran the eight bench-corner runs side by side (the spec group: 1840 s of wall time, the
loop bench at ff_cold the longest), then the three faults side by side (455 s: the pump fault's loop
run at tt, which now ends at the slip, the flow with the derate left out, the logic bench).
**`.ci/run` took 2300 s (38 min) of wall time and 9428 s (2.6 h) of CPU** (its own print: user and
system time of the script and its children), against the aims of 30 minutes and 2 CPU-hours. Before
this, the CI run of commit 2211996 took 3316 s with the 80-run oscillator bench, the loop's main runs
settled on 32 cycles and the fault's run going on 32 cycles past its slip, and no logic or flow.

The loop's main run is the cost: the whole PLL (about 600 transistors of the BSIM-CMG model, and the
kit cells with their extracted networks) at a largest step of 5 ps, 50 steps a 4 GHz cycle
(docs/failures/loop-speed.md: at 1.5 ps it ran at 100 s/ns). ngspice runs it in steps (pipe mode, a
breakpoint at each step's end), and the bench ends it once the loop has run 16 cycles in a row within
10 ps and 32 cycles more, or at a cycle slip (docs/failures/ci-time.md, docs/failures/loop-settle-short.md:
8 cycles in a row let ff_cold's judged window hold the slow tail, 10.0 to 10.1 ps against 10); 400 ns
of settling stays the longest run.

## Layout of the project

```
cells/      leaf xschem schematics (ASAP7 devices from cells/devices/), a note per cell
spice/      vco.spice, divider.spice, pll.spice: hand-written levels above the leaves
rtl/        the logic avrin_ctrl (SystemVerilog, one module a file), the rules' numbers (avrin_params.svh)
tb/         the logic's bench: the real-number loop model, its cases, the reset test, the runner,
            the oscillator tables (generated by scripts/gen_osc_tables.tcl)
flow/       the one script that runs the kit's stock OpenROAD flow on the logic, its config and SDC
benches/    vco.tcl and loop.tcl (the sign-off's benches), lib/ (ngspice runner, measurements,
            oscillator fixture), unit/ (one ngspice deck per block, `make unit`)
model/      behavioural blocks, a closed behavioural loop, the loop design (Python), the logic's
            d_cosim wrapper
signoff/    avrin.toml, avrin.limits.toml (locked copy), pending
tests/      tests of the measurement code and runner; cases/ (own inputs), faults/ (planted bugs)
docs/       plots/ (PNG, each from a committed script), failures/ (one note per design failure), swap.md
scripts/    setup, the corner header for unit benches, the plot scripts
```

## Known issues

- **Supply pushing at ss_hot: 0.416 %/% (limit 0.25)** in the one-run oscillator bench (0.459 in the
  80-run bench before it, whose counts began before the bias had settled: docs/vco-ramp-check.md). The
  ring's tail current follows vdd at 0.665 V and 125 C (docs/failures/vco-ss-pushing.md); met at tt
  and ff_cold.
- **The loop gain is about twice its design value.** The loop filter was designed for 1.5 GHz/V; the
  oscillator's gain where the loop locks at tt is 3.2 GHz/V (band 11, 0.359 V; cells/loop_filter.md,
  transistors), where the loop design gives about 18.6 MHz of bandwidth (model/loop_design.py, small
  signal), outside the specification's 7.2 to 8.8 MHz. The model bench that measures it is not built.
- **CI is over its aims**: 38 minutes of wall time and 2.6 CPU-hours in the CI run of commit 6086f23,
  against 30 minutes and 2 CPU-hours (see the bench times above). The loop bench's main runs at the
  three corners are the largest part, then the oscillator bench and the flow with its fault.
- The operating point of decks holding the divider and the whole PLL needs node shunts (100 MOhm to
  10 GOhm, tried in turn) and a first guess for the reference chain (docs/failures/loop-op.md).
- The oscillator bench loads the divider's out_buffer with the divider's input stage (div2_tspc) and
  a capacitor for the counter's clock input, not the whole divider (docs/vco-ramp-check.md: the same
  periods to 7 digits at band 8, tt, with the counter, at 0.46 of the CPU time).
- The logic's bench closes its loops around a real-number model whose filter and pump numbers are
  written in tb/loop_model.sv; tb/run_logic.tcl stops when they differ from cells/loop_filter.sch and
  model/bhv_charge_pump.sp, so a change of the filter or the pump must update them in the same commit.
  Its model keeps the PFD's tt times at every corner, and vmid at vdd - 0.35 V (tb/README.md).
- The logic's lock detector counts its seven clean cycles from 64 cycles after hold falls
  (PULL_IN_WAIT): without that wait the logic's bench saw a false lock during the pull-in at ss_hot
  (docs/failures/logic-false-lock.md). A register write in the first two reference edges after reset
  is lost (rtl/README.md).
- The flow's route figure is the detailed router's own marker count; the kit's DRC deck and LVS were
  not run on the logic's GDS (flow/README.md). Hold at the fast corner is met by about the flow's
  20 ps hold margin.
- The design flow's swap runs (docs/swap.md) found, in the benches, and left open: with the
  behavioural vco the fixture and reference-path decks run their transient twice (their .meas lines
  and a .control run), and the second pass prints "failed" measures that the runner does not flag;
  nothing checks that no divided edge reaches the PFD before the first reference edge. None of these
  is on the sign-off's path (AVRIN_BHV is empty there).
- settle_ns is the first cycle of the first 16 in a row within 10 ps peak to peak, found as the run
  goes (the loop bench's run_end), not the loop design's "stays within to the end"; the two are not
  comparable.
- Not built: the model bench (bandwidth, peaking, jitter, cold start), loop_mc, the fault that moves a
  model row, the doubled-wire-load report, the datasheet (signoff/pending).
