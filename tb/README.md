# The logic's bench

The command bench `logic` of `signoff/avrin.toml` (no corners: it simulates RTL). `tclsh
tb/run_logic.tcl` runs it from the project's root in `build/logic/` (in `$SIGNOFF_DIR` under the
sign-off); `signoff sim signoff/avrin.toml logic --corner tt` runs it as the sign-off does. Icarus
(`iverilog -g2012`, include dirs `rtl/` and `tb/`). It prints `failures`, `cases` and
`reset_unknowns` (the limits' logic.failures, logic.cases, logic.reset_unknowns) and exits non-zero
only when something could not run: a missing file, a compile error, a `$fatal`, a missing figure, or
the loop model failing its own tests.

| file | what it is |
|---|---|
| `run_logic.tcl` | the runner: the model's filter and pump numbers against cells/loop_filter.sch and model/bhv_charge_pump.sp (a difference stops it), model test, cases bench, reset test; logs in the run folder |
| `loop_model.sv` | real-number, event-driven model of the loop around the logic (below) |
| `model_test.sv` | the model's own tests on known answers; the runner stops if any fails |
| `tb_logic.sv` | the cases bench: avrin_ctrl with its loops closed around the model |
| `osc_tt.svh`, `osc_ss_hot.svh`, `osc_ff_cold.svh` | oscillator tables, generated (below) |
| `../tests/test_gen_osc_tables.tcl` | tests of `scripts/gen_osc_tables.tcl` ("N passed, N failed"), run with the project's other tests (`make test-unit`) |
| `reset_test.sv` | the Icarus reset test (every output 0 or 1 after reset in each state) |

## The loop model

Written from the equations and parameters of the behavioural blocks in `model/` and the cells'
notes; `loop_model.sv`'s comments give each equation and the source of each number.

- Oscillator: f(band, vctrl) from the corner's table, linear in vctrl between the table's points and
  held at its end points (the pump's control range, 0.15 V to vdd - 0.15 V), so that a band that
  does not hold the target there cannot lock. The ring runs only with en high (20 ns after en rises,
  an estimate). No pushing, noise or mismatch.
- Divider: fb_clk toggles each M oscillator cycles (N = 2M from the logic's m).
- PFD (cells/pfd.md): up at ref's rising edge, dn at fb's, both cleared 44 ps after both are high;
  wide set when up or dn outlasts 150 ps, cleared 80 ps after each ref rising edge unless still
  set; clr = hold.
- Pump: 97 uA (model/bhv_charge_pump.sp) with its tanh headroom; charge = current x pulse width.
- Filter (cells/loop_filter.sch): R1 5.1k, C1 79p, C2 0.8p, R3 1.0k, C3 0.2p, R4 100M, hold
  switches to vmid of 500 Ohm on vctrl and in and 330 Ohm on C1's node n1; R and C x1.15 at ss_hot
  and x0.85 at ff_cold. Solved exactly between
  events from its three modes; the oscillator's phase is integrated exactly on each segment of the
  table, and fb's edges are scheduled from it.
- vmid (cells/bias_cgm.md): vdd while en is low; with en high it falls at 122 uA into the filter's
  80 pF to vdd - 0.35 V.

Not modelled: the pump's current falling toward vdd - 0.15 V (charge_pump.md: to 85 % at tt), the
PFD's corner spread (reset 33 to 61 ps, window 100 to 230 ps), bias_cgm's own vmid level at each
corner (0.304 V at ss_hot against vdd - 0.35 = 0.315 V here), supply and temperature moving.

## Oscillator tables

`scripts/gen_osc_tables.tcl` writes `osc_<corner>.svh` from the oscillator bench's `vco_ramp.csv`
or `vco_bands.csv` (band, vctrl, vdd, f_hz), keeping the rows at the nominal supply (any number of
control points a band). The committed tables come from the `vco_bands.csv` of `signoff sim
signoff/avrin.toml vco --corner C` at tt, ss_hot and ff_cold on commit 00db2ad (the cap bank with band
0's own capacitors; started 2026-12-22 17:27 UTC; transistors, schematic with wire loads; three held
points a band: 0.15 V, mid control, vdd - 0.15 V). Each file's header says so. On those tables the
logic's bench passed every case (`signoff sim signoff/avrin.toml logic` on the tree of the tables'
commit: failures 0, cases 20, reset_unknowns 0); its cold starts locked tt N = 10 in band 3 at
0.434 V, ss_hot N = 14 in band 11 at 0.414 V, ff_cold N = 10 in band 0 at 0.331 V and N = 14 in band
4 (its loop model holds vctrl at vdd - 0.35 V during the search, not at the bias's vmid, so its counts
differ from the oscillator bench's by up to one: rtl/README.md, "Margins").
To remake one from a later run:

    tclsh scripts/gen_osc_tables.tcl --csv RUN/build/signoff/avrin.sim.vco/spec/vco/C/vco_bands.csv \
        --corner C --out tb/osc_C.svh --run "signoff sim signoff/avrin.toml vco --corner C" \
        --commit HASH --date "YYYY-MM-DD HH:MM UTC"

## Cases

Each case resets the logic and starts the model afresh, drives the logic only through its ports,
bounds every wait by a count of reference cycles, and prints `case NAME: pass` or `FAIL (k
checks)` with each failed check on a line of its own. Counts: lock within 1000 cycles (4 us, the
specification's cold-start limit), counted from the third reference edge after rst_n's release (the
first at which a register write is taken) or from a retune's write; after lock, 256 cycles with
lock high, the divided clock's mean period 4 ns within 0.1 %, vctrl inside the control range.

| case | what it checks |
|---|---|
| cold_{tt,ss_hot,ff_cold}_n{10,14,18} | RATIO written after reset; en and hold high while searching; lock in time; the chosen band holds N x 250 MHz inside the control range (the table) and lies where the search rule puts it (k_s or k_s + 1 at vmid, with two counts of slack); m = N / 2; the lock holds |
| ratio_change_relock | in lock at N = 16, RATIO to 6 then 9: lock drops, a search, relock at N = 12 and 18 |
| calfail_too_slow_n18 | tt table x 0.5: cal_failed within bias + five windows, lock never high; then hold high, lock low, the band still, no search for 612 cycles; a restart ends in cal_failed again |
| calfail_too_fast_n10 | tt table x 2.0, N = 10: the same |
| bad_ratio_refused | in lock, RATIO 4, 10, 0x15, 0: m kept, bad_ratio set, no search, lock kept, RATIO reads 8; write-one-to-clear; a valid write of the same value retunes |
| six_clean_then_wide | pfd_wide from the bench in TRACK: 6 clean, wide, 6 clean, wide, clean: lock only after the 7th clean cycle (within 6 cycles of it); one wide cycle in lock drops lock and sets lol; 7 clean relock, lol sticky |
| lol_jump_relock_by_tracking | in lock, the oscillator x 1.03: lock lost, lol set, relock without a search; lol sticky, cleared by writing 1 to STATUS bit 1 (not by a 0) |
| lol_jump_relock_by_search | in lock, the oscillator x 0.85 (out of the band's reach): TRACK times out, a new search, relock on another band |
| manual_band | CTRL.manual: no search, the written band in use and locked; a new code applied within 3 cycles and locked; band 0 (cannot lock): no search past TRACK's time-out, the band kept |
| reset_mid_search | rst_n low 100 cycles into a search: 0.3 ns later every output at its reset value, STATUS 0; RATIO back to 8; a cold start to lock after the release |
| registers | reset values; enable 0 (en low, hold high, no divided edges); RATIO 5..9 read back and reach m; 0x35 refused; STATUS clear; BAND's read is the band in use; CTRL's restart reads 0; manual with a written code; restart to lock at N = 18 |
| enable_off_on | ff_cold: enable 0 in lock (en low, no divided edges, lol not set), enable 1: lock again |

## Results

`tclsh tb/run_logic.tcl` (as `make logic`) on the tree of commit 345dc92, with the tables from the
oscillator bench's ramp curves (commit 675e1c8) and the lock detector's pull-in wait: failures = 0,
cases = 20, reset_unknowns = 0; about 10 s of CPU (Icarus). Cold-start lock came 562 to 636 reference
cycles (2.25 to 2.54 us) after the count's start at the three corners and three ratios (model, not
transistors). Before the pull-in wait, on the same tables, cold_ss_hot_n14 and cold_ss_hot_n18
failed: a false lock during the pull-in, then lol (docs/failures/logic-false-lock.md). (An earlier
run, `signoff sim signoff/avrin.toml logic --corner tt` on commit 04172de with the tables from the
80-run oscillator bench, gave failures = 0, cases = 20, reset_unknowns = 0.)

The logic fault `tests/faults/logic_lock_after_six.patch` (lock after six clean cycles) applied to a
copy of the tree of commit 345dc92: failures = 1, in six_clean_then_wide (lock rose 8 values into the
pattern, before its seventh clean cycle in a row). On commit 04172de, before the pull-in wait, it
gave failures = 2 (six_clean_then_wide and cold_tt_n18, a lock declared during the pull-in).

Observed on the way (model): a register write in the first two reference cycles after rst_n rises
is lost, as the reset synchroniser holds the flops for two edges (the bench waits three); with a
band whose top stays just below the target, the 7-cycle detector can see a momentary lock while the
phase slips slowly through the window (the bench's 256-cycle hold check catches such a lock).
