# Avrin: a local clock generator for a network-on-chip tile, ASAP7

Avrin is an integer-N charge-pump PLL that gives one tile of a network-on-chip its own clock:
2.5 to 4.5 GHz in 500 MHz steps (N = 10, 12, 14, 16, 18) from the tile's 250 MHz reference, on the
tile's noisy 0.7 V digital supply (±5 %), −40 to 125 °C, on the ASAP7 predictive kit. Its oscillator
is a four-stage differential ring with fixed resistor loads and a constant tail current, tuned in 16
bands by a switched capacitor bank and finely by a MOS varactor, which keeps the supply pushing low.
The loop filter is passive (R1-C1 parallel C2, then R3-C3): **this loop has no digital filter or
modulator**.

State: pre-layout, first-cut transistors. Every analog block is a transistor schematic and the whole
transistor loop locks at the typical corner in ngspice. The logic, the model bench, the mismatch run,
the flow, three of the four faults, the doubled-wire-load report and the datasheet are not built yet:
[signoff/pending](signoff/pending) lists them with every limit not yet met.

## Block diagram

```
 ref ──► pfd ──up,dn──► charge_pump ──icp──► loop_filter ──vctrl──► vco ──outp,outn──┬─► out_buffer ──► clk_out
 (250 MHz) ▲                 ▲ vbn,vbp         ▲ vmid, hold          ▲ band b3..b0    │
           │            bias_cgm ──────────────┴─────── vbn ─────────┘ (and buffers)  └─► out_buffer ──► divider ──┐
           │                 ▲ en                                                        (div2_tspc, div_counter) │
           └──────────────── fb (250 MHz at N = 2M) ◄──────────────────────────────────────────────────────────────┘
```

| block | file | what it is |
|---|---|---|
| pfd | cells/pfd.sch | tri-state PFD of two static resettable flip-flops, AND reset with delay (44 ps pulses at tt); `wide` flags pulses longer than about 150 ps |
| charge_pump | cells/charge_pump.sch | current steering, about 100 µA, a replica loop matching sink to source, dummy node held by a buffer |
| loop_filter | cells/loop_filter.sch | R1 4.0k, C1 62p, C2 1.2p, R3 4.8k, C3 0.2p, capacitors to vdd; `hold` presets to vmid |
| ring_stage, cap_bank, varactor | cells/*.sch, level spice/vco.spice | four resistor-loaded stages (750 Ω, about 470 µA each), 4-bit binary cap bank, varactor pair on every stage |
| out_buffer | cells/out_buffer.sch | CML to CMOS; one drives clk_out, one the divider |
| div2_tspc, div_counter | cells/*.sch, level spice/divider.spice | TSPC divide-by-2, then a self-starting counter by M = 5..9, output retimed |
| bias_cgm | cells/bias_cgm.sch | constant-gm bias with start-up and enable; 10 µA a fin on vbn; vmid = vdd − 0.35 V |
| pll | spice/pll.spice | the whole PLL: ports vdd vss ref en hold b0..b3 m0..m3 clk_out fb wide |

Each cell has a note beside it (cells/NAME.md): topology, the reason for each size, what was simulated.
The behavioural blocks with the same ports and the small-signal loop design are in [model/](model/README.md).

## Results

RESULTS_TABLE

## How to run

Set-up (two commands), from the project's root with the ASAP7 kit under `PDK_ROOT` (default /opt/pdk):

    bash scripts/setup.sh        # installs what the scripts use (apt: tcl, make, patch, rsync; pip: matplotlib)
    make all                     # netlists every schematic with xschem, compiles the model's Verilog-A

The main job, the whole transistor loop at typical and its plot (docs/plots/lock_tt.png):

    make loop

The tests: the measurement code's own tests, then `signoff run` whole on each configuration in signoff/:

    make test

`make vco` runs the oscillator bench at typical and draws docs/plots/tuning_tt.png; `make unit
DECK=benches/unit/NAME.sp CORNER=tt` runs one block's unit bench. `.ci/run` does set-up, build, prints
signoff/pending and runs `make test`, from a clean clone with an empty HOME.

**Sign-off.** The project needs `signoff` (on PATH on this kind of machine; `signoff help`). It judges
what the project builds against the locked limits (signoff/avrin.limits.toml, a copy of the locked
file; signoff/avrin.toml adds the cells, benches and faults). Its last line is the verdict, and only
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.
This project's verdict is SIGNOFF OPEN: it is not signed off.

## Benches and their cost

BENCH_TIMES

## Layout of the project

```
cells/      leaf xschem schematics (ASAP7 devices from cells/devices/), a note per cell
spice/      vco.spice, divider.spice, pll.spice: hand-written levels above the leaves
benches/    vco.tcl and loop.tcl (the sign-off's benches), lib/ (ngspice runner, measurements,
            oscillator fixture), unit/ (one ngspice deck per block, `make unit`)
model/      behavioural blocks, a closed behavioural loop, the loop design (Python)
signoff/    avrin.toml, avrin.limits.toml (locked copy), pending
tests/      tests of the measurement code and runner; cases/ (own inputs), faults/ (planted bugs)
docs/       plots/ (PNG, each from a committed script), failures/ (one note per design failure), swap.md
scripts/    setup, the corner header for unit benches, the plot scripts
```

## Known issues

KNOWN_ISSUES
