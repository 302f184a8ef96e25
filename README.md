# Avrin: a local clock generator for a network-on-chip tile, ASAP7

Avrin is an integer-N charge-pump PLL that gives one tile of a network-on-chip its own clock:
2.5 to 4.5 GHz in 500 MHz steps (N = 10, 12, 14, 16, 18) from the tile's 250 MHz reference, on the
tile's noisy 0.7 V digital supply (±5 %), −40 to 125 °C, on the ASAP7 predictive kit. Its oscillator
is a four-stage differential ring with fixed resistor loads and a constant tail current, tuned in 16
bands by a switched capacitor bank and finely by a MOS varactor, which keeps the supply pushing low.
The loop filter is passive (R1-C1 parallel C2, then R3-C3): **this loop has no digital filter or
modulator**.

State: pre-layout, transistors. Every analog block is a transistor schematic and the whole
transistor loop locks at the typical, slow-hot and fast-cold corners in ngspice, its PFD cleared by
hold. The oscillator's fine tuning holds its gain: AC-coupled varactor slices staggered over the
control range and slices switched with the bank keep Kvco/f within about +-33 % of 61 %/V wherever a
band holds a target, at every corner (it spanned 2.4 to 161 %/V before), and the loop filter and pump
are retuned to it. The model bench measures the blocks at each corner and gives the loop's bandwidth,
peaking, cold start (the real logic in d_cosim) and jitter from them; the loop bench runs the model
beside the transistors on the same step. The logic (rtl/) starts the PLL itself: bias, band search,
tracking, lock and loss of lock; its self-checking bench and its Icarus reset test pass, and it routes
with the kit's stock OpenROAD flow with no violation and no negative slack at the slow and fast
corners. Random jitter is not met (the bias's noise on vbn sets it); the mismatch run, the
doubled-wire-load report and the datasheet are not built yet: [signoff/pending](signoff/pending)
lists them with every limit not yet met.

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

No whole CI run passed on the present tree. `.ci/run` on a clean clone of commit a47fd8a (2026-12-19,
empty HOME) ran the tests (519 passed, 0 failed) and the spec group's benches; its model bench failed
at every corner in its block runs (the loop filter's netlist parse, fixed in commit 5227483:
docs/failures/model-filter-parse-kit.md), and its loop bench at ff_cold judged the loop's slow tail
(fixed in commit 1a4d4b9: docs/failures/loop-settle-tail.md); it was stopped before its faults. The
figures below name the run each comes from. **Transistors**: the schematic netlists with junction
areas and wire loads, ideal R and C at the corner's spread. **Model**: the model bench's behavioural
loop and small-signal figures, from block runs on the transistors at the same corner; random jitter is
an estimate.

| row | limit | tt | ss_hot | ff_cold | from | status |
|---|---|---|---|---|---|---|
| band_low | <= 2.5 GHz | 1.796 | 1.450 | 2.258 | transistors, CI run of a47fd8a | met |
| band_high | >= 4.5 GHz | 6.623 | 5.277 | 8.456 | transistors, CI run of a47fd8a | met |
| band_overlap | >= 15 % | 60.17 | 39.15 | 74.65 | transistors, CI run of a47fd8a | met |
| supply_pushing | <= 0.25 %/% | 0.0540 | 0.2295 | 0.0048 | transistors, CI run of a47fd8a | met |
| bandwidth_typical | 7.2 to 8.8 MHz | 7.644 | | | model, signoff sim on 5227483 | met |
| bandwidth_least | >= 4 MHz | 5.934 | 5.966 | 4.690 | model, signoff sim on 5227483 | met |
| bandwidth_most | <= 20 MHz | 7.740 | 8.218 | 8.332 | model, signoff sim on 5227483 | met |
| jitter_peaking | <= 1.5 dB | 0.878 | 1.456 | 1.275 | model, signoff sim on 5227483 | met |
| cold_start | <= 4 us | 3.303 | 3.503 | none: the behavioural run stops (docs/failures/bhv-coldstart-step.md) | model (the logic in d_cosim), signoff sim on 5227483 | pending |
| random_jitter | <= 4 ps | 11.50 | | | model, an estimate, signoff sim on 5227483 | not met, pending |
| supply_ripple_jitter (stretch) | <= 8 ps | 2.14 | 10.49 | none (the bench stops at the cold start) | model, signoff sim on 5227483 | stretch |
| logic_bench, logic_cases, logic_reset | 0, >= 8, 0 | 0 failures, 20 cases, 0 unknowns | | | RTL, CI run of a47fd8a | met |
| flow rows | slack >= 0, derate >= 5 %, 0 violations | setup 0.457 / 0.728 ns, hold 0.051 / 0.020 ns (slow / fast), derate 5 %, 0 violations, 1131 cells | | | routed layout, CI run of a47fd8a | met |

The loop rows (lock, static phase, output frequency, spur, power, duty, model_agreement) on the
present tree were **not run to their end** this session. The CI run of a47fd8a (settled on 16
cycles) gave at ff_cold wander 16.5 ps and fout 124 ppm, both failing (docs/failures/loop-settle-tail.md;
its tt and ss_hot runs were stopped with the CI run); the bench now settles on 32 cycles, not yet run
to its end. On the tree of commit 29a3980 (the same loop, with the bias's vbn filter that was then
withdrawn; transistors, `signoff sim ... loop --corner C`): wander 1.43 / 10.14 / 8.38 ps, static phase
10.0 / 39.2 / 1.5 ps, fout 4.6 / 79.5 / 56.6 ppm, spur -75.6 / -68.0 / -78.2 dBc, power 1.85 mW at tt
(tt / ss_hot / ff_cold). model_error_pct has no bench figure on the present tree (its earlier run, 4.18 % at
tt, was on the first loop's tree). A run of the behavioural loop made apart from the bench, on the
model bench's ff_cold folder and from the start of the CI run of a47fd8a's ff_cold loop record, fell
from 302 to 30 ps over 70 cycles where the transistors crossed zero by cycle 16: a largest gap of 30 %
of the step, against 20 % (signoff/pending; cause not found).

Over every corner, ratio and band that holds N x 250 MHz, the loop gain icp kvco / N spans a ratio of
1.38 at tt (model bench at tt, commit cc0d10d, before the retune: its worst-case table), and the
bandwidth spans 4.69 to 8.33 MHz over the three corners (it spanned about 1.2 to 35 MHz in the review's
numbers on the first varactor, and 9.1 to 16.4 MHz on the new varactor before the retune).

Plots, each from a committed script: the tuning curves at typical (docs/plots/tuning_tt.png, the CI
run of a47fd8a's vco_bands.csv, scripts/plot_tuning.py); the phase noise by source at typical
(docs/plots/phase_noise_tt.png, the model bench's noise runs at tt on 5227483, model/noise_budget.py;
an estimate); the routed logic (docs/plots/logic_layout.png, the CI run of a47fd8a's flow database,
scripts/plot_layout.tcl); the lock transient at typical (docs/plots/lock_tt.png) is still the CI run of 6086f23's, the first
loop's: no loop run on the present tree reached its end this session.

![tuning curves at typical](docs/plots/tuning_tt.png)
![phase noise by source at typical](docs/plots/phase_noise_tt.png)
![lock transient at typical](docs/plots/lock_tt.png)
![the routed logic](docs/plots/logic_layout.png)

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

Times measured on this machine (8 cores); every ngspice run has one thread, the flow one core.

| bench | what one corner runs | CPU |
|---|---|---|
| vco | 16 bands, three ngspice runs a band: control held at the range's ends and ramped up and down, then mid control at vdd -1 % and at +1 %, each from its own operating point (docs/vco-ramp-check.md) | 1844 s at tt, 1637 s at ss_hot, 1861 s at ff_cold (the bench's cpu_s, CI run of a47fd8a): about 2.5 times the first varactor's, for the staggered varactor's devices |
| loop | the fixture runs (band search, preset), the bias's vmid, the reference path, a short run of the whole PLL, the main run in steps of 16 ns until settled (32 cycles within 10 ps) and 32 cycles more; then the model's block runs at its band (about 130 CPU-s at tt) and the model's run on the same step | main run about 8 CPU-s per simulated ns with the whole machine loaded (cpu_s_per_ns at ff_cold, CI run of a47fd8a: 8.3); the main runs at the present settle criterion were not timed |
| model | the block runs (the oscillator's curves in every band that can hold a target, about 600 CPU-s; the pump, PFD, divider, filter, vmid, the pushing), the small-signal figures, five cold starts side by side, and at tt the noise runs | 1290 s at tt, 830 s at ss_hot, no figure at ff_cold (the bench stops at the cold start) (signoff sim on 5227483; the cold starts' own CPU added) |
| logic | the loop model's own test, 20 cases around it, the reset test (Icarus) | 9 s (no corners) |
| flow | the stock ORFS asap7 flow on avrin_ctrl, then OpenSTA at the slow and at the fast corner | 706 CPU-s, 739 s of wall time (no corners) |

The faults rerun their rows' benches: the crossed pump the loop bench at tt (its run ends at the slip),
the pump's halved diode the model bench at tt, the logic fault the logic bench, the flow fault the flow.
**No whole `.ci/run` was timed on the present tree.** From the parts above, its CPU total would be
about 19000 s (5.3 h: the three oscillator benches 5300 s, the three loop benches about 7500 s, the
model benches about 3000 s, the flow 700 s, the faults about 2500 s; an estimate from these runs, not
a CI run), against the aims of 30 minutes and 2 CPU-hours (the CI run of commit 6086f23 took 2300 s
and 9428 CPU-s). On this 8-core machine the spec group runs its twelve bench-corner runs side by side
(the CI run of a47fd8a had its oscillator and model benches and the loop's main runs done about 50
minutes after it started); on a 2-core machine the CPU total would take longer than CI's 120 minutes
(an estimate). The oscillator bench's growth with the varactor and the model bench's own oscillator
runs are the first to cut.

The loop's main run is the largest single cost: the whole PLL (the BSIM-CMG transistors, and the kit
cells with their extracted networks) at a largest step of 5 ps, 50 steps a 4 GHz cycle
(docs/failures/loop-speed.md), run in steps (pipe mode) until settled and 32 cycles more, or to a
cycle slip; 400 ns of settling stays the longest run.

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
docs/       plots/ (PNG, each from a committed script), failures/ (one note per design failure), swap.md
scripts/    setup, the corner header for unit benches, the plot scripts
```

## Known issues

- **Random jitter is not met.** The estimate (model: the ring's ISF and .noise on the transistors,
  combined through the model's closed loop) is set by bias_cgm's noise on vbn, 80 nV/sqrt(Hz) white to
  100 MHz, which the ring turns into frequency noise at about 5 to 9 GHz/V. A 500 kOhm / 2 pF filter on
  vbn with a start-up bypass brought the estimate to 3.29 ps at tt, but its DC drop from the gate
  leakage of vbn's users moved the ring's bias with temperature and with the load, and the loop bench
  at ss_hot then settled from a preset about 0.1 % off (wander 10.14 ps against 10): it was withdrawn
  (docs/failures/bias_vbn_filter.md). A filter whose DC level holds is the next attempt.
- **The model does not agree with the transistors at ff_cold** (a run apart from the bench: 30 % of
  the step against 20 %), and its cold start stops there (docs/failures/bhv-coldstart-step.md): the
  model bench has no ff_cold figures, and model_agreement is unmet (signoff/pending).
- **The loop settles with a slow tail.** The retuned loop's zero is near 0.4 MHz (R1 C1 = 365 ns at
  tt): a frequency error at the start, or the step itself, leaves a tail that the loop bench's 32
  judged cycles still see in the static phase figure (model/loop_design.py gives 11.5 ps of it at
  ss_hot for the 300 ps step alone, small signal). Peaking at ss_hot (1.43 dB in the pre-CI run) is
  the limit that keeps the zero low.
- **CI is over its aims** (see the costs above): the oscillator bench's runs grew about 2.5 times with
  the staggered varactor's devices, and the model bench adds its own oscillator runs, the cold starts,
  the noise runs and its fault's rerun at tt. On a 2-core machine the CPU total would take longer than
  CI's 120 minutes (an estimate from the CPU total, not run there).
- **The cold start's model** presets the filter from an ideal vmid source; the transistor bias's vmid
  pulls the larger C1 down more slowly (1.0 to 1.7 us to 5 mV scaled from the first cut's runs), so the
  model's cold start is optimistic by up to the part of that which outlasts BIAS_WAIT (rtl/avrin_params.svh).
- The operating point of decks holding the divider and the whole PLL needs node shunts (100 MOhm to
  10 GOhm, tried in turn) and a first guess for the reference chain (docs/failures/loop-op.md).
- The oscillator bench loads the divider's out_buffer with the divider's input stage (div2_tspc) and
  a capacitor for the counter's clock input, not the whole divider (docs/vco-ramp-check.md).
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
- The pump's pulse bench (cp_pulse.sp) and the filter's unit bench were not rerun at the retuned
  values (cells/charge_pump.md, cells/loop_filter.md); the loop bench's and the model bench's runs
  are of the present cells.
- The design flow's swap runs (docs/swap.md) found, in the benches, and left open: with the
  behavioural vco the fixture and reference-path decks run their transient twice (their .meas lines
  and a .control run), and the second pass prints "failed" measures that the runner does not flag;
  nothing checks that no divided edge reaches the PFD before the first reference edge. None of these
  is on the sign-off's path (AVRIN_BHV is empty there).
- settle_ns is the first cycle of the first 16 in a row within 10 ps peak to peak, found as the run
  goes (the loop bench's run_end), not the loop design's "stays within to the end"; the two are not
  comparable.
- Not built: loop_mc, the doubled-wire-load report, the datasheet (signoff/pending).
