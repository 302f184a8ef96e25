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
corners. Every limit that has a bench is met at every corner in the CI run of be10c37, random jitter
by the model's estimate (3.45 ps). [The datasheet](docs/datasheet.md) gives every row at every corner
with its margin. The mismatch bench (loop_mc) is built but gives no figure yet and is not in CI, and
the doubled-wire-load report is not made: [signoff/pending](signoff/pending) lists what is open.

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

The figures are from `.ci/run` on a clean clone of commit be10c37, run here on 2026-12-20 with an
empty HOME and CI=true. In that run:
- the tests passed, 550 of 550;
- the spec group was OPEN: 26 of 27 items passed, and the one that failed is pending
  (static_phase_error_mismatch, whose loop_mc bench is not built yet);
- its faults and whole-run totals are under "Benches and their cost" below.

The same figures are in that run's build/signoff/avrin/spec/table.md.
- **Transistors**: the schematic netlists with junction areas and wire loads, and ideal R and C at the
  corner's spread.
- **Model**: the behavioural loop and the small-signal figures, from block runs on the transistors at
  the same corner. Random jitter is an estimate.

| row | limit | tt | ss_hot | ff_cold | from | status |
|---|---|---|---|---|---|---|
| band_low | <= 2.5 GHz | 1.796 | 1.450 | 2.257 | transistors, CI run of be10c37 | met |
| band_high | >= 4.5 GHz | 6.622 | 5.277 | 8.455 | transistors, CI run of be10c37 | met |
| band_overlap | >= 15 % | 60.16 | 39.13 | 74.66 | transistors, CI run of be10c37 | met |
| supply_pushing | <= 0.25 %/% | 0.0556 | 0.2295 | 0.0145 | transistors, CI run of be10c37 | met |
| lock_tt, lock_corners (wander) | <= 10 ps | 3.94 | 2.95 | 2.69 | transistors, CI run of be10c37 | met |
| static_phase_error | <= 40 ps | 5.58 | 3.67 | 4.73 | transistors, CI run of be10c37 | met |
| output_frequency | <= 100 ppm | 34.0 | 21.4 | 33.7 | transistors, CI run of be10c37 | met |
| reference_spur | <= -35 dBc | -89.5 | -79.9 | -73.5 | transistors, CI run of be10c37 | met |
| power | <= 20 mW | 1.875 |  |  | transistors, CI run of be10c37 | met |
| duty_cycle (stretch) | <= 5 % | 0.021 | 0.203 | 0.367 | transistors, CI run of be10c37 | stretch |
| model_agreement | <= 20 % | 3.99 | 2.68 | 5.53 | model against transistors, CI run of be10c37 | met |
| bandwidth_typical | 7.2 to 8.8 MHz | 7.616 |  |  | model, CI run of be10c37 | met |
| bandwidth_least | >= 4 MHz | 5.926 | 5.934 | 4.693 | model, CI run of be10c37 | met |
| bandwidth_most | <= 20 MHz | 7.710 | 8.185 | 8.294 | model, CI run of be10c37 | met |
| jitter_peaking | <= 1.5 dB | 0.879 | 1.443 | 1.274 | model, CI run of be10c37 | met |
| cold_start | <= 4 us | 3.307 | 3.511 | 3.115 | model (the logic in d_cosim), CI run of be10c37 | met |
| random_jitter | <= 4 ps | 3.45 |  |  | model, an estimate, CI run of be10c37 | met |
| random_jitter_stretch (stretch) | <= 3 ps | 3.45 |  |  | model, an estimate, CI run of be10c37 | stretch, missed |
| supply_ripple_jitter (stretch) | <= 8 ps | 2.09 | 10.30 | 0.03 | model, CI run of be10c37 | stretch |
| logic_bench, logic_cases, logic_reset | 0, >= 8, 0 | 0 failures, 20 cases, 0 unknowns | | | RTL, CI run of be10c37 | met |
| flow rows | slack >= 0, derate >= 5 %, 0 violations | setup 0.457 / 0.728 ns, hold 0.051 / 0.020 ns (slow / fast), derate 5 %, 0 violations, 1131 cells | | | routed layout, CI run of be10c37 | met |

**The loop bench** (transistors, the same CI run) settled on 32 cycles within 10 ps at 160 / 172 / 148 ns
(tt / ss_hot / ff_cold). Its main runs were 424 / 433 / 412 ns long, at 6.7 / 6.6 / 7.6 CPU-s a
simulated ns. The model beside it ran on the same step from the same start, its parameters measured in
the same bench at that corner. The largest gaps fell at 76 / 68 / 148 ns after the first reference edge.
The model's curve there is its band's ramp corrected to the bench's held fixture runs, and its vmid is
the bias's measured port (docs/failures/model-agreement-vmid-ramp.md).

**The model's worst cases** (the model bench, same run):
- **Least bandwidth**: N = 10, band 3 at tt; N = 10, band 7 at ss_hot; N = 12, band 5 at ff_cold.
- **Most bandwidth**: N = 18, band 12 at tt; N = 16, band 14 at ss_hot; N = 18, band 10 at ff_cold.
- **Most peaking**: N = 10, band 6 at tt; N = 16, band 14 at ss_hot (vctrl 0.170 V); N = 12, band 5 at
  ff_cold.
- **Random jitter**, at tt (model, an estimate): 3.45 ps. The ring is 73.6 % of the variance, the bias
  23.5 %, the loop filter 2.2 %, the pump 0.35 %. The ring's own noise is 12.0 dB above the ring bound
  7.33 kT/P.

**Gain spread**: icp kvco / N, over every corner, ratio and band that holds N x 250 MHz, spans 1.38
times at tt (the model bench on commit cc0d10d, before the retune). Over the three corners the
bandwidth spans 4.69 to 8.29 MHz, where the review's numbers on the first varactor gave about 1.2 to
35 MHz.

**Plots**, each from a committed script on the CI run of be10c37:
- the tuning curves at typical: docs/plots/tuning_tt.png, from vco_bands.csv by scripts/plot_tuning.py;
- the phase noise by source at typical: docs/plots/phase_noise_tt.png, the model bench's noise runs
  through model/noise_budget.py (an estimate);
- the lock transient at typical, transistors and model: docs/plots/lock_tt.png, from the loop bench's
  loop_phase*.csv and loop_vctrl*.csv by scripts/plot_lock.py;
- the routed logic: docs/plots/logic_layout.png, from the CI run of a47fd8a's flow database by
  scripts/plot_layout.tcl (the logic and flow are unchanged since).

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

The tests: the measurement code's own tests, then `signoff run` whole on each configuration in signoff/:

    make test

`make vco` runs the oscillator bench at typical and draws build/plots/tuning_tt.png; `make loop_mc` runs
the mismatch bench alone at typical (five fixed seeds of the transistor loop; not in CI yet, see Known
issues); `make datasheet RUN1="CI run of X"` renews [the datasheet](docs/datasheet.md)'s table from the
last signoff run; `make wire2x RUN1="CI run of X"` runs the whole sign-off with every wire load doubled
(`-D wire_scale=2`, about 90 minutes of the whole machine) and fills the datasheet's 2x column; `make logic` runs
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
| vco | 16 bands, three ngspice runs a band: control held at the range's ends and ramped up and down, then mid control at vdd -1 % and at +1 %, each from its own operating point (docs/vco-ramp-check.md) | 1636 s at tt, 1791 s at ss_hot, 2004 s at ff_cold (the bench's cpu_s, CI run of be10c37) |
| loop | the fixture runs (band search, preset: each counted from 7 ns and ended at its measures, about 10 ns, since 0183504: 359 / 432 / 401 CPU-s against 682 / 799 / 790 in the CI run of be10c37, the same bands and presets), the bias's vmid, the reference path, a short run of the whole PLL, the main run in steps of 16 ns until settled (32 cycles within 10 ps) and 32 cycles more; then the model's block runs at its band and the model's run on the same step | main runs of 424 / 433 / 412 ns at 6.7 / 6.6 / 7.6 CPU-s a simulated ns, about 2860 / 2860 / 3140 CPU-s; the model 81 / 98 / 83 CPU-s (tt / ss_hot / ff_cold, CI run of be10c37) |
| model | the block runs (the oscillator's curves in every band that can hold a target, 490 to 730 CPU-s; the pump, PFD, divider, filter, the vmid port, the pushing), the small-signal figures, five cold starts side by side, and at tt the noise runs | 1333 s at tt, 970 s at ss_hot, 1178 s at ff_cold (the bench's cpu_s, CI run of be10c37) |
| logic | the loop model's own test, 20 cases around it, the reset test (Icarus) | 9 s (no corners) |
| flow | the stock ORFS asap7 flow on avrin_ctrl, then OpenSTA at the slow and at the fast corner | 660 CPU-s, 700 s of wall time (no corners; CI run of be10c37) |

The faults rerun their rows' benches. In the CI run of be10c37:
- the crossed pump reran the loop bench at tt; its divided clock slipped 80 ns after the step and its
  wander read 4000 ps;
- the pump's halved diode reran the model bench at tt (the copy's netlists made again); bw_mhz read
  12.72 MHz;
- the logic fault reran the logic bench, and the flow fault the flow.
All four were caught, in 1271 s of wall time.

**`.ci/run` on a clean clone of 8e51046** (this machine, 8 cores, 2026-12-20; its cap bank since held
back, and its model bench at ss_hot stopped on a curve fixed in be7293b, so it printed SIGNOFF FAIL)
took 5665 s of wall time and 23647 CPU-s, the fixture's runs cut by about 1300 CPU-s and the cap bank's
32 more instances taking some of that back (docs/failures/ci-time.md).
**`.ci/run` on a clean clone of be10c37** (this machine, 8 cores, 2026-12-20) took 5494 s of wall time
and 23735 CPU-s (6.6 CPU-hours). The spec group took 4196 s and the faults 1271 s. That is far over the
aims of 30 minutes and 2 CPU-hours. The CPU-s by bench, from the benches' own figures above:
- the three oscillator benches 5430;
- the three loop benches' main runs about 8860, plus their fixture and short runs;
- the three model benches 3480;
- the flow 660;
- the faults' reruns.

On a 2-core machine the CPU total would take about 200 minutes, past CI's 120 (an estimate from the
CPU total, not run there). The loop benches' main runs are the largest part (each at least 64
reference cycles after settling, at 5 ps steps), then the oscillator bench's 48 runs, then the model
bench's own oscillator curves, which repeat the oscillator bench's (benches share no results). These
are the first to cut.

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

- **Random jitter is met by an estimate only.** rj_ps is the model's estimate (the ring's ISF and
  .noise on the transistors, combined through the model's closed loop), not a transistor transient.
  It is met since bias_cgm's vbn leaves through a 50 kOhm / 10 pF filter (318 kHz at tt) with a
  start-up bypass; the bias draws 23.9 uA more for the filter's follower (cells/bias_cgm.md). The
  first filter, 500 kOhm / 2 pF, was withdrawn: its DC drop from the users' gate leakage moved the
  ring's bias (docs/failures/bias_vbn_filter.md). The stretch row (3 ps) is missed.
- **Only the loop bench's model corrects its curve.** The loop bench corrects its band's ramp curve
  to the fixture's held runs; the ramp's averaged passes lay up to 0.57 % under held runs at ff_cold.
  The model bench's curves of every band keep the ramp's shape. Both benches drive vmid from the
  bias's measured port (docs/failures/model-agreement-vmid-ramp.md).
- **The loop's zero is low** (R1 C1 = 365 ns at tt), set by the peaking at ss_hot. A start off in
  frequency, or a phase step, leaves a slow tail that the loop works off only over hundreds of ns:
  with a 300 ps step, the judged window held about -10 ps of tail at every corner and C1 still fell
  1.3 to 1.7 mV/us there. The loop bench now starts C1 where the loop will end (the slow mode's
  offset, -0.50 / -0.43 / -0.61 mV for the 100 ps step at tt / ss_hot / ff_cold, from the bench's own
  pump current, oscillator gain and filter: benches/lib/pll_run.tcl, slow_mode_start), steps the
  reference by 100 ps, and calls the loop settled after 16 cycles within 10 ps with C1 drifting at most
  0.3 mV/us over them; it prints the charge-balance static phase beside the measured one
  (docs/failures/loop-step-tail.md). The test can still fire while C1's drift crosses zero on the way
  back from the undershoot: the judged window of the loop bench's own runs held -0.8 ps (tt) and
  +1.6 ps (ff_cold) of tail against the charge balance. A test on the whole filter's charge balance
  (commit 22d70dc, reverted in b6af6c8) settles later (about 340 ns of run at tt against 272) and has
  not run whole.
- **CI is over its aims**: 5494 s and 23735 CPU-s in the CI run of be10c37 (see the costs above). On a
  2-core machine the CPU total would take longer than CI's 120 minutes (an estimate from the CPU
  total, not run there).
- **The cold start's model** drives vmid from the bias's measured port (a DC sweep). It leaves out
  the bias's own start (the model's en is an edge, the bias a DC port), which the logic's BIAS_WAIT
  (1 us) covers in the transistor runs of bias_start.sp: vbn within 2 mV 129 to 232 ns after en.
- The operating point of decks holding the divider and the whole PLL is found with a node shunt, in
  a one-step finding run; the run itself then carries no shunt, the divider's, PFD's and kit cells'
  nodes started from the finding run (.ic) and the analog nodes solved afresh (.nodeset). A shunt left
  in the runs had drawn about 170 nA from vctrl's nodes in lock (2.2 nA without one: benches/unit/
  vctrl_draw.sp), about 12 ps of static phase at tt from the bench alone
  (docs/failures/node-shunt-current.md). Where that start does not serve, the fallbacks (every node
  held, ngspice's own operating point, then a shunt in the run) each print a note.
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
- The filter's unit bench was not rerun at the retuned values (cells/loop_filter.md); the pump's DC and
  pulse benches were rerun on its unit-array form at the three corners (cells/charge_pump.md); the loop
  bench's and the model bench's runs are of the present cells.
- The design flow's swap runs (docs/swap.md) found, in the benches, and left open: with the
  behavioural vco the fixture and reference-path decks run their transient twice (their .meas lines
  and a .control run), and the second pass prints "failed" measures that the runner does not flag;
  nothing checks that no divided edge reaches the PFD before the first reference edge. None of these
  is on the sign-off's path (AVRIN_BHV is empty there).
- settle_ns is the first cycle of the first 16 in a row within 10 ps peak to peak with C1 drifting at
  most 0.3 mV/us over them, found as the run goes (benches/lib/pll_run.tcl), not the loop design's
  "stays within to the end"; the two are not comparable.
- The loop bench's pre-run (the whole PLL with the reference low, until the divided clock's first
  edge, about 7.3 ns) is a run of its own, not folded into the main run: folding it would keep hold
  high until that edge, and hold's switch then drags vctrl toward vmid (-37 mV from the preset at tt
  when hold fell late) before the first comparison (docs/failures/loop-hold-kick.md).
- The reference spur reads about -74.5 dBc at tt on the loop bench's present start (-89.5 in the CI run
  of be10c37 on the old start and a 300 ps step), far inside -35; the cause of the move was not looked
  into.
- **The short mismatch run misses two rows.** Bench `mismatch` (benches/mismatch.tcl, at tt, 20 fixed
  seeds, 15 mV sigma on every transistor instance, the pump's and bias's arrays as their units) meets
  the static phase error under mismatch (14.41 ps worst, seed 8, against 40) but finds one seed of 20
  whose ring does not start at N = 16's lock point (seed 3) and a pump current up to 61 % off its
  value without offsets (seed 11; 10 of 20 seeds beyond 25 %). Both come from the bias core's spread:
  its I R (about 70 mV at tt with K = 8 and R1 7k) against 15 mV of offset on its pair sets the pump's
  and the ring's tail currents. Both rows stand in signoff/pending with their figures
  (docs/failures/cp_mismatch.md).
- The pump's and the bias core's matched devices are arrays of unit devices drawn as one instance of
  multiplicity m (cells/charge_pump.md, cells/bias_cgm.md); only the mismatch writer
  (benches/lib/mismatch.tcl) expands an instance of m = n into n units, each with its own offset, so
  the nominal benches simulate 40 and 43 instances where the units are 83 and 101 (both forms give the
  same currents within 2e-4 %: benches/unit/cp_mform.tcl at tt).
- **The whole loop under mismatch (`make loop_mc`) was not run on this tree.** benches/loop_mc.tcl runs
  the transistor loop at five fixed seeds, at about 2,500 CPU-s a seed even from its own preset, so it
  is a recorded sweep, not CI. Its one run (on the single-device pump and bias) lost two seeds to a
  bias core that fell to a quarter of its current, and the other three, started from the one nominal
  preset 0.5 to 4.6 % off frequency, were still pulling in at 400 ns
  (docs/failures/loop-mc-bias-collapse.md). Each seed's own band and preset (commit 77bd7eb, reverted
  in 9ea4519) is not on main, and the bench has not run on the loop bench's present start.
- **The cap bank's off bits sit at vss, and swing about 0.1 V below the off switches' gates** each cycle
  at ss_hot, so the off switches conduct a little: 1.3 uA at the peak against the ring's 492 uA tail,
  with no drift or noise measurable from it (benches/unit/capbank_off.sp). Biasing them at vdd (commit
  dc02563, reverted in c4abe12) stops that, but puts 0.83 V across the off devices at ff_cold, 13 %
  over the highest supply, and moved the high bands enough that the loop's peaking at ss_hot read
  1.5225 dB against 1.5 (the model bench on that bank); so the bank stays at vss
  (docs/failures/capbank-off-bias.md).
- **Supply pushing where the loop locks is missed at ss_hot.** At mid control it is met with 8 % margin
  (0.229 %/% against 0.25), but at the ratios' lock points (the oscillator bench's pushing_lock: the
  band that the logic's rule picks and the control where f = N x 250 MHz) it reads 0.2687 %/% at
  N = 12 (band 11, vctrl 0.199 V), low in the band's control range; the other ratios read 0.206 to
  0.218 (docs/failures/vco-pushing-lock-ss.md). supply_pushing_lock stands in signoff/pending. A
  replica bias that regulates the swing was tried once and made the mid-control figure worse
  (0.332 %/%: docs/failures/vco-ss-pushing.md, attempt 3).
- Not built: the doubled-wire-load report (`make wire2x`, not run yet); the datasheet (docs/datasheet.md)
  is written on the CI run of be10c37 and waits for that report's column (signoff/pending).
