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
corners. In the `.ci/run` of 96bf676 (a clean clone, 2026-12-21, an empty HOME, CI=true) every
binding row was met at every corner but one, and the verdict was **SIGNOFF OPEN**: everything that
failed stands in [signoff/pending](signoff/pending), with its figure. That row is the pump's current
under mismatch, up to 39.66 % off its value without offsets at 20 seeds against 25 %; the bias and the
pump's reference mirror share the error about equally, and three attempts are recorded
(docs/failures/mismatch-bias-core.md). The loop bench's figures are judged after a start that cancels
the step's slow tail, with the charge-balance static phase printed beside the measured one, and with no
node shunt in the transient runs (the noise estimate's frozen .noise points keep a 1 GOhm shunt).
Random jitter is met by the model's estimate (2.79 ps). The whole loop under mismatch (`make loop_mc`)
ran once, on a1ab20f (Known issues). [The datasheet](docs/datasheet.md) is still written on the CI run
of be10c37, and the doubled-wire-load report has not been run.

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

The figures are from `.ci/run` on a clean clone of commit 96bf676, run here on 2026-12-21 with an
empty HOME and CI=true (8 cores, nothing else running). It ended **SIGNOFF OPEN** (exit 0): the tests
passed (1115 of 1115), the spec group passed 29 of 30 items, and the faults 4 of 4. The one item that
failed, mismatch_pump_current, is on the pending list.

- **Transistors**: the schematic netlists with junction areas and wire loads, and ideal R and C at the
  corner's spread. There is no node shunt in the loop's and the oscillator's runs: their operating
  points are found with one in a finding run. The mismatch seeds are the exception where noted.
- **Model**: the behavioural loop and the small-signal figures, from block runs on the transistors at
  the same corner. Random jitter is an estimate.

Columns tt / ss_hot / ff_cold:

| row | limit | tt | ss_hot | ff_cold | from | status |
|---|---|---|---|---|---|---|
| band_low | <= 2.5 GHz | 1.880 | 1.616 | 2.337 | transistors | met |
| band_high | >= 4.5 GHz | 6.720 | 5.602 | 8.507 | transistors | met |
| band_overlap | >= 15 % | 60.93 | 33.72 | 75.07 | transistors | met |
| supply_pushing (mid control) | <= 0.25 %/% | 0.0133 | 0.1438 | 0.0059 | transistors | met |
| supply_pushing_lock | <= 0.25 %/% | 0.0138 | 0.1489 | 0.0052 | transistors | met |
| lock_tt, lock_corners (wander) | <= 10 ps | 0.362 | 0.494 | 1.144 | transistors | met |
| static_phase_error | <= 40 ps | 0.054 | 1.109 | 4.024 | transistors | met |
| static phase by charge balance | - | 1.081 | 1.307 | 0.250 | transistors | - |
| output_frequency | <= 100 ppm | 4.91 | 3.17 | 4.49 | transistors | met |
| reference_spur | <= -35 dBc | -82.2 | -80.1 | -71.0 | transistors | met |
| power | <= 20 mW | 2.012 | | | transistors | met |
| model_agreement | <= 20 % | 4.33 | 13.06 | 3.09 | model against transistors | met |
| static_phase_error_mismatch | <= 40 ps | 23.81 | | | transistors, 20 seeds | met |
| mismatch_ring_start | 0 seeds | 0 | | | transistors, 20 seeds | met |
| mismatch_pump_current | <= 25 % | **39.66** | | | transistors, 20 seeds | missed, pending |
| bandwidth_typical | 7.2 to 8.8 MHz | 8.046 | | | model | met |
| bandwidth_least | >= 4 MHz | 5.812 | 5.095 | 5.043 | model | met |
| bandwidth_most | <= 20 MHz | 9.148 | 8.004 | 9.589 | model | met |
| jitter_peaking | <= 1.5 dB | 0.614 | 0.545 | 0.982 | model | met |
| cold_start | <= 4 us | 2.987 | 3.343 | 3.459 | model (the logic in d_cosim) | met |
| random_jitter | <= 4 ps | 2.793 | | | model, an estimate | met |
| random_jitter_stretch (stretch) | <= 3 ps | 2.793 | | | model, an estimate | stretch, met |
| supply_ripple_jitter (stretch) | <= 8 ps | 0.516 | 7.233 | 0.093 | model | stretch, met |
| duty_cycle (stretch) | <= 5 % | 0.080 | 0.443 | 0.377 | transistors | stretch, met |
| logic_bench, logic_cases, logic_reset | 0, >= 8, 0 | 0 failures, 20 cases, 0 unknowns | | | RTL | met |
| flow rows | slack >= 0, derate >= 5 %, 0 violations | setup 0.455 / 0.727 ns, hold 0.051 / 0.019 ns (slow / fast), derate 5 %, 0 violations | | | routed layout | met |

The table was typed from the run's build/signoff/avrin/spec/values.csv. `make results`
(scripts/results_table.py) printed the same rows but gave "-" for the model bench's four
bandwidth and peaking rows, whose figures are in values.csv; that is not looked into.

**The loop bench** (transistors, the `.ci/run` of 96bf676) starts C1 where the loop will end, steps
the reference by 100 ps, and settled (16 cycles within 10 ps, C1 drifting under 0.3 mV/us) from 56 / 64 /
60 ns at tt / ss_hot / ff_cold. Its main runs were 256 / 261 / 260 ns long, at 1899 / 1855 / 2241 CPU-s.
Over the judged cycles C1 drifted -0.18 / -0.37 / -0.77 mV/us. The measured static phase lay -1.03 /
-0.20 / +3.77 ps from the charge balance's. Hold's release moved vctrl by +1.2 / +4.5 / -2.2 mV. The
model beside it ran on the same step from the same start. The divider's block run for the model (m_div)
started without a shunt at every corner (b3455d3).

**The model's worst cases** (the model bench in the CI run of be10c37, on the single-device pump and
bias; not read again from the later run):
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

**Plots**, each from a committed script; the first three on the `.ci/run` of 5a5886f (the ring, bias and
filter before this tree's; not renewed):
- the tuning curves at typical: docs/plots/tuning_tt.png, from vco_bands.csv by scripts/plot_tuning.py
  (each band's f_lo, f_mid and f_hi, joined by straight lines: the bench no longer ramps the control);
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
own band and preset; a recorded sweep of about 25,000 CPU-s, not CI: see Known issues); `make datasheet RUN1="CI run of X"` renews [the datasheet](docs/datasheet.md)'s table from the
last signoff run; `make wire2x RUN1="CI run of X"` runs the whole sign-off with every wire load doubled
(`-D wire_scale=2`, about 90 minutes of the whole machine) and fills the datasheet's 2x column; `make logic` runs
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
The last whole run's verdict (the `.ci/run` of 96bf676) was SIGNOFF OPEN: everything that failed is pending, and this project is not signed off.

## Benches and their cost

Times measured on this machine (8 cores); every ngspice run has one thread, the flow one core. The
CPU figures in the table are the benches' own (cpu_s, bench_cpu_s) in the `.ci/run` of 5a5886f, whose
benches ran side by side at a load of 9 to 16 on 8 cores, so each is high by an unknown share; the
`.ci/run` of d69e777 below has this tree's.

| bench | what one corner runs | CPU |
|---|---|---|
| vco | 16 bands: a run with the control held at its low end, stepped in 50 ps to its top and held (f_lo, f_hi), then mid control at vdd -1 % and +1 %, each from its own operating point; then at each ratio's lock point (N = 10..18: the band the logic's rule picks and the control where f = N x 250 MHz) vdd -1 % and +1 %; each supply pair on one operating-point setting | 1718 s at tt, 1640 s at ss_hot, 2097 s at ff_cold |
| loop | the fixture's band search and preset (up to three runs side by side), the bias's vmid, the reference path, a pre-run of the whole PLL to the divided clock's first edge, the main run in steps of 16 ns until settled and 32 cycles more, then the model's block runs at its band and the model's run on the same step | 2825 / 2782 / 3552 s (tt / ss_hot / ff_cold): main runs 2113 / 2101 / 2744, fixture 509 / 488 / 605, pre-run 60 / 50 / 80, model 141 / 140 / 121 |
| mismatch | at tt: the lock point on the nominal fixture, then 21 seeds (0 nominal, 1..20), four processes at once: the PFD and pump's zero-charge offset with their bias, the reference path and the divider's edge; the ring's start at the lock point; the pump's DC currents | 6377 s (5a5886f); its present form (f6b7d66) 4285 s in its own run at load 13 to 17 |
| model | the block runs (the oscillator's curves in every band that can hold a target, 580 s at tt; the pump, PFD, divider, filter, vmid port, pushing), the small-signal figures, five cold starts side by side, and at tt the noise runs | 1440 s at tt, 915 s at ss_hot, 1099 s at ff_cold |
| logic | the loop model's own test, 20 cases around it, the reset test (Icarus) | 12 s (no corners) |
| flow | the stock ORFS asap7 flow on avrin_ctrl, then OpenSTA at the slow and at the fast corner | 754 CPU-s, 807 s of wall time (no corners) |

The faults rerun their rows' benches: the crossed pump the loop bench at tt (its divided clock slips;
with the 100 ps step it takes longer to run away than with 300 ps: it slipped 132 ns after the step, wander 4000 ps, 1751 CPU-s, no model run beside a lost loop), the halved diode
the model bench at tt (1304 CPU-s; bw_mhz 12.22 against 7.2 to 8.8), the logic fault the logic bench and the
flow fault the flow (694 CPU-s). All four were caught, in 1543 s of wall time (the `.ci/run` of 5a5886f).

**`.ci/run` on a clean clone of 96bf676** (this machine, 8 cores, 2026-12-21, an empty HOME, CI=true,
nothing else running): **5584 s of wall time and 34099 CPU-s** (the script's own count of its
children), SIGNOFF OPEN (Results). The spec group took 4321 s, and the faults, all four caught, 1171 s. The benches' own
CPU in that run:
- vco 1699 / 1514 / 2073 s (tt / ss_hot / ff_cold);
- loop 2600 / 2567 / 3050 s (main runs 1899 / 1855 / 2241);
- mismatch 10791 s;
- model 2108 / 1231 / 2093 s;
- flow 634 s.

Against the aims of 60 minutes and 20,000 CPU-s, both are over. Against the `.ci/run` of 5a5886f
(6025 s and 28490 CPU-s) the wall is under and the CPU 5609 s over. Against the `.ci/run` of
d69e777 (5186 s, 28997 CPU-s) there are two differences:
- that run's loop bench at ff_cold stopped early, where this one ran whole (3050 s);
- its halved-diode fault could not be judged, where this one's four faults all ran.

The mismatch bench's seeds cost about twice the nominal's: their decks hold every array as its units, 799
in the ring deck against the nominal's multiplicity-m instances. A seed's ring deck ran 95 CPU-s against
the nominal's 50 (seed 5 and seed 0 of the run of d69e777, rerun alone).

On a 2-core machine the CPU total would take about 285 minutes, past CI's 120 (an estimate from
the CPU total, not run there): such a machine needs the sign-off split, or the loop benches' main runs
shortened further.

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
- **The loop's zero is low** (R1 C1 = 403 ns at tt with R1 5.1k, C1 79p). A start off in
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
- **CI is over its aims**: 5186 s and 28997 CPU-s in the `.ci/run` of d69e777 (see the costs above). On a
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
- **The short mismatch run misses one row.** Bench `mismatch` (benches/mismatch.tcl, at tt, 20 fixed
  seeds, 15 mV sigma on every transistor instance, the arrays as their units) meets the static phase
  error under mismatch (23.47 ps worst on 1ed66ed, 18.98 ps in the `.ci/run` of d69e777, against 40)
  and the ring's start (0 of 20 seeds, both runs), since the bias core holds 8 times the units
  (1ed66ed) and the ring's tails are units at half the density (cb525b7). The pump's current is off
  its value without offsets by up to 39.81 % (1ed66ed; 41.06 % in the `.ci/run`, 6 of 20 seeds beyond
  25 %), against 25 %: seeds 5, 12 and 17 move up and down together (the bias's or the pump's
  reference mirror, not split), seed 10 is the pump's own up/down imbalance. The row stands in
  signoff/pending with its three attempts (docs/failures/mismatch-bias-core.md).
- The pump's and the bias core's matched devices are arrays of unit devices drawn as one instance of
  multiplicity m (cells/charge_pump.md, cells/bias_cgm.md); only the mismatch writer
  (benches/lib/mismatch.tcl) expands an instance of m = n into n units, each with its own offset, so
  the nominal benches simulate 40 and 43 instances where the units are 83 and 101 (both forms give the
  same currents within 2e-4 %: benches/unit/cp_mform.tcl at tt).
- **The whole loop under mismatch (`make loop_mc`) ran once on this tree, and one seed of five ran
  with a node shunt.** `make loop_mc` on a clean clone of a1ab20f (2026-12-21, tt, transistors, 15 mV
  sigma on every transistor unit, 1020 units a seed; benches/loop_mc.tcl): each seed found its own band
  and preset on fixture decks run on its own devices, then ran the whole loop from there with no phase
  step, as the loop bench settles it. The nominal: band 11, preset 0.3211 V.

  | seed | band | preset (V) | from nominal (mV) | static phase (ps) | wander (ps) | spur (dBc) | fout (ppm) | end |
  |---|---|---|---|---|---|---|---|---|
  | 1 | 11 | 0.3706 | +49.5 | 1.41 | 2.08 | -67.4 | 11.5 | not settled by 400 ns (C1 -1.33 mV/us) |
  | 2 | 11 | 0.3270 | +5.9 | 15.69 | 0.03 | -74.5 | 2.0 | settled at 52 ns |
  | 3 | 10 | 0.3626 | +41.5 | **38.81** | 1.40 | -52.4 | 14.3 | not settled; a 0.3 GOhm node shunt in the run |
  | 4 | 11 | 0.3563 | +35.3 | 8.47 | 2.00 | -75.9 | 13.0 | "settled at 4 ns", but still falling (below) |
  | 5 | 11 | 0.2768 | -44.3 | 10.34 | 0.22 | -69.4 | 1.6 | not settled (C1 -0.31 mV/us) |

  The worst, 38.81 ps at seed 3, is not that seed's own figure: no operating point of its decks was
  found without a shunt (its source stepping stalls at 0.30 V of supply with the divider's out_buffer's
  offsets; docs/failures/loop-mc-seed-op.md), so its loop ran with 0.3 GOhm on every node, and that
  shunt's current on the control nodes is of the order of the figure itself: 1 GOhm drew 171 nA there
  at tt, +12.4 ps of static phase (docs/failures/node-shunt-current.md), so 0.3 GOhm would give about
  +41 ps (an estimate, scaled, not run). Its fixture runs too had a shunt, and picked band 10 where a
  shunt-free start of the same die picked 11. Seeds 1 and 5 had not settled by the 400 ns limit; their
  figures are their last 32 cycles. The phase error read every 8 cycles (loop_phase.csv):
  - seed 2 is flat at 15.7 ps from 64 ns on;
  - seed 5 is within 0.5 ps of -10.5 ps from 100 ns on;
  - seed 1 rises by about 0.5 ps every 32 ns to the end (-4.6 ps at 32 ns, +2.5 ps at 533 ns);
  - seed 4 peaks at 10.0 ps and falls by about 0.5 ps every 32 ns to 7.5 ps at its end. Its settling
    test fired at 4 ns because its whole swing stays within the test's 10 ps: for a run with no phase
    step, whose offset to settle to is under 10 ps, that test does not tell a settled loop from a
    moving one. So seed 4's 8.47 ps, like seed 1's, is not where the loop ends. The seeds' draws are not the short mismatch bench's seeds of the
  same numbers (each deck draws in its own order), so the two runs are not compared seed by seed. Cost:
  24,828 CPU-s (seeds 2,950 to 6,872; their fixture runs 602 to 959), about 116 minutes of wall with five
  seed processes and the nominal's. The row static_phase_error_mismatch is judged in CI on the short
  mismatch bench.
- **The cap bank's off bits sit at vss, and swing about 0.1 V below the off switches' gates** each cycle
  at ss_hot, so the off switches conduct a little: 1.3 uA at the peak against the ring's 492 uA tail,
  with no drift or noise measurable from it (benches/unit/capbank_off.sp). Biasing them at vdd (commit
  dc02563, reverted in c4abe12) stops that, but puts 0.83 V across the off devices at ff_cold, 13 %
  over the highest supply, and moved the high bands enough that the loop's peaking at ss_hot read
  1.5225 dB against 1.5 (the model bench on that bank); so the bank stays at vss
  (docs/failures/capbank-off-bias.md).
- **Supply pushing where the loop locks** is met at every corner since the ring's tail stack runs at
  half the current density (cb525b7): 0.1487 %/% at ss_hot at the lock points (0.2687 before), 0.0139
  at tt. With the replica at 6 units it read 0.0526 at ss_hot, but the loop's typical bandwidth then
  left its window (docs/failures/bandwidth-typical-ring-bias.md), so the ring runs at 5 units
  (docs/failures/vco-pushing-lock-ss.md has the attempts).
- **The model's agreement with the transistors has less margin at ss_hot**: 13.06 % there in the
  `.ci/run` of 96bf676, against 20 %; 4.33 % at tt and 3.09 % at ff_cold (17.09 % at ff_cold on the 6u
  ring of 7a3b409, whose replica ran the ring at 6 units). Not looked into: the filter's C2 pole near 39
  MHz and the held-step gains are the changes that the model's loop took with it.
- **The model's divider block in the loop bench ran with a node shunt** of 1 GOhm at tt in the
  `.ci/run` of d69e777: the deck guessed its counter's state while the rest of the divider was held.
  Since b3455d3 a held node that the deck guesses is held at the finding run's value, and the block
  started without a shunt at every corner in the `.ci/run` of 96bf676
  (docs/failures/model-divider-start.md).
- Not built: the doubled-wire-load report (`make wire2x`, not run yet); the datasheet (docs/datasheet.md)
  is written on the CI run of be10c37 and waits for that report's column (signoff/pending).
