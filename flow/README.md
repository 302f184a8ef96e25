# flow: avrin_ctrl through the kit's stock OpenROAD flow

`tclsh flow/run_flow.tcl`, from the project's root, runs the stock OpenROAD-flow-scripts asap7 flow
(`make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk`, one core) on the logic of rtl/, from RTL to the
routed, filled and extracted layout, and then times the routed block at the slow and at the fast
Liberty corner, each alone in its own openroad session. Sign-off runs it as the bench `flow` (a command
with no corners: the flow times its own Liberty corners); it works in $SIGNOFF_DIR there, and in
build/flow/ otherwise, and empties its flow folder first.

It prints, as `name = number`: `setup_slack_slow_ns`, `hold_slack_slow_ns`, `setup_slack_fast_ns`,
`hold_slack_fast_ns`; `derate_pct`, the derate as the timer writes it back (`write_sdc`), the weakest of
cell and net delays, early and late; `route_violations`, the entries of the route step's DRC report,
checked against the router's last count in its log; `core_area_um2`, `die_area_um2`, `cell_area_um2`,
`cells` (logic cells: fillers, decaps and end caps not counted); `flow_wall_s` and `cpu_s`. It exits 1
when the flow stops, when a report or database it reads is missing, or when a read fails: a missing
report is never a zero.

| file | what it is |
|---|---|
| run_flow.tcl | the script: the flow, then the route report and the two timing sessions |
| config.mk | the flow's settings for this design (below) |
| avrin_ctrl.sdc | the constraints, in ps and fF (the asap7 Liberty's units) |
| post_cts.tcl | after the clock tree: the SDC read again, setup and hold repaired, cells legalised |
| time_routed.tcl | one corner's timing of the routed block (openroad), its areas and cell count |
| measure.tcl | the derate, the route violations and the printed figures, read from the tools' text |
| ../tests/test_flow.tcl | tests of measure.tcl (`tclsh tests/test_flow.tcl`, run with the project's other tests) |

The picture, [docs/plots/logic_layout.png](../docs/plots/logic_layout.png), is drawn by
`scripts/plot_layout.tcl` (OpenROAD's viewer, offscreen) from the flow's `6_final.odb`: cells and
signal wires, the supply grid hidden.

## Constraints (avrin_ctrl.sdc)

- **ref_clk, 4000 ps**: the 250 MHz reference, which clocks all the logic but the divided clock's counter.
- **fb_clk, 1000 ps**: the divided clock clocks only the band search's Gray counter (and its reset
  synchroniser). Its fastest is the ring's top band at ff_cold at the control range's end, 9.309 GHz
  (band_high, transistors, oscillator bench, CI run of commit 2211996), divided by the least ratio
  N = 10: 0.931 GHz, 1074 ps. 1000 ps is 7 % faster, as room for supply noise above ff_cold's vdd.
- **Crossings, bounded rather than cut**: the clocks are asynchronous (fb_clk runs at any frequency
  during the search), and only the Gray code crosses fb_clk to ref_clk, into two flops a bit. That
  crossing has `set_max_delay -ignore_clock_latency` of one fb_clk period, so the bits' skew stays under
  the time between two one-bit steps, and no hold check. The one path ref_clk to fb_clk is rst_n into
  the fb_clk domain's reset synchroniser, bounded within one reference cycle like the ref_clk side's.
  No `set_clock_groups`: it would leave the Gray code's skew unbounded.
- **Uncertainty** 20 ps setup, 10 ps hold: the reference's few ps of jitter and the divided clock's,
  and the tree's skew beyond its estimate.
- **Derate** `set_timing_derate -early 0.95` and `-late 1.05`: 5 % on cells and nets, data and clock.
- **Drivers and loads**: every input driven by a BUFx2 (the tile's logic, the divider's and the PFD's
  outputs); 4 fF on en, hold, band and m (the analog blocks' switch gates, the cap banks' in four
  stages, and the wire), 2 fF on lock, lol and reg_rdata (the tile's logic).
- **Port budgets** count from ref_clk's mean arrival at the registers once the tree exists (sign-off's
  `at_mean_arrival`, /opt/signoff/sdc.tcl): a quarter cycle, 1000 ps, for the register bus (the tile's
  registers' clock-to-output and wire), for pfd_wide and rst_n (asynchronous, each through two flops:
  the budget bounds their wires), and for every output (wire and the far register's setup, or the
  analog blocks, which take the codes over many cycles); 0 as the least, for hold.

## Flow settings (config.mk)

From `signoff help closing` (every kit, and asap7): CORNERS = slow fast with the asap7 WC and BC NLDM
lists, CORNER = WC for synthesis (the platform's default is the fast corner), HOLD_SLACK_MARGIN = 20 ps,
SKIP_CTS_REPAIR_TIMING = 1 with POST_CTS_TCL = flow/post_cts.tcl (`set ::clock_tree_built 1`, the SDC
sourced again under a name of its own, AVRIN_SDC, since SDC_FILE is unset by then, `repair_timing_helper`,
`detailed_placement`). Also: SYNTH_HDL_FRONTEND = slang (Yosys's built-in SystemVerilog reader, with
rtl/ as include folder for avrin_params.svh), ABC_CLOCK_PERIOD_IN_PS = 1000 (the faster clock; the flow
would take the SDC's first, 4000 ps), CORE_UTILIZATION = 40 %, PLACE_DENSITY = 0.55, CORE_MARGIN = 2 um.
The closing traps that do not apply here: no macro, no clock mux or generated clock, no scan, no ICG.

## Figures of the last run

Run: `signoff sim signoff/avrin.toml flow --corner tt -j 1`, on 2026-12-19, in a copy of the tree at
commit 8b973d0 (rtl/, flow/ and signoff/avrin.toml as committed there); the picture is from the same
run's database. Extracted layout: OpenSTA on the routed database with OpenRCX parasitics and the
kit's NLDM Liberty (slow: SS, 0.63 V, 100 C; fast: FF, 0.77 V, 0 C, the Liberty files' own
conditions), each corner alone.

| figure | value | row |
|---|---|---|
| setup slack, slow | 0.454 ns (a fb_clk path in the Gray counter) | flow_setup_slow: met |
| hold slack, slow | 0.054 ns | flow_hold_slow: met |
| setup slack, fast | 0.726 ns | flow_setup_fast: met |
| hold slack, fast | 0.020 ns (the 20 ps hold margin of the repair) | flow_hold_fast: met |
| derate, as the timer reports it | 5 % | flow_derate: met |
| detailed-route violations | 0 | flow_violations: met |
| die | 437.31 um2 (20.9 um square) | |
| core | 282.04 um2 | |
| logic cells | 1041 cells, 128.16 um2 (828 from synthesis, 114.41 um2) | |

The 1041 cells include 133 flip-flops, 138 tie cells (the kit's flip-flop has both a set and a reset
pin, and the unused one is tied), 30 port buffers, 39 hold buffers and the clock trees. The script ran
578 s of wall time and 571 s of CPU (its flow_wall_s and cpu_s; `signoff sim` in all: 580 s wall,
574 s CPU; detailed routing is about 5 minutes of it), on one core, with one other flow run beside
it. Two earlier runs with the same config and SDC (commit 1d74992 under `signoff sim`, and
`tclsh flow/run_flow.tcl` alone on the working tree of 12:57 that day) gave the same slacks, areas
and cell count, in 661 and 692 s.

## The layout's fault

`flow_hold_margin_sign` (tests/faults/flow_hold_margin_sign.patch) plants a slip in the flow's set-up:
flow/config.mk's hold margin written as `HOLD_SLACK_MARGIN = -20`. The stock flow takes a negative
margin as leave for its hold repair to stop that far short of zero: in the post-tree repair it
inserted 3 hold buffers and stopped at -12.5 ps, and the routed block missed hold at both corners.
Run: `signoff sim signoff/avrin.toml flow --corner tt -j 1` in a clone of commit 6a11707 with the
value changed (the comment lines as committed), one core, beside a full sign-off run: hold slack -0.0118 ns slow and -0.0127 ns fast (rows
flow_hold_slow and flow_hold_fast missed), setup 0.454 and 0.7261 ns, derate 5 %, 0 route
violations, 1004 cells, 782 s. The fault's row is flow_hold_fast.

Sign-off's faults check judged it on commit 9e7a4ac, in a clone whose signoff/avrin.toml was cut down
to the flow bench and this one fault (`signoff run signoff/avrin.toml --only faults -j 2`: the check
takes no fault by name, and its clean run is the whole spec group, every bench at every corner):
"caught by spec:flow_hold_fast: -0.0127 ns (at least 0) at tt", faults 1 of 1, 1379 s. Its clean
flow run read setup 0.4553 / 0.7268 ns, hold 0.0513 / 0.0191 ns, derate 5 %, 0 violations, 1039
cells. The whole faults check, with the other three, was not run here.

It replaces `flow_early_derate_left_out` (the SDC's early derate left out), which moved only the
derate's read-back (derate_pct 0) and left every layout row met. Four other slips were tried the same
way and moved no row (docs/failures/): on f349d4f the margin line left out (hold 0.0214 / 0.0054 ns)
and the corner list left out so that the flow repairs at the slow corner alone (0.0216 / 0.0056 ns);
on 6a11707 PLACE_DENSITY = 0.95 (setup 0.3859 / 0.6975 ns, hold 0.0545 / 0.0196 ns, 0 route
violations); on e91ce67 MIN_ROUTING_LAYER = M1 (0 route violations, every row met). rtl/, flow/ and
the flow bench are the same at these three commits.

## Not checked here

This bench judges the flow's own view: the router's violation markers and OpenSTA's slack on the flow's
extraction. The kit's DRC deck and LVS are not run on the GDS (the flow's `make lvs` fails as
installed), nor sign-off's checks of a block (kind block, not configured for the logic).
