# The oscillator fixture carried the divider's counter, which its frequency never sees

## Seen
In the `.ci/run` of 9894128 (transistors) the loop bench's fixture runs (the bias's vmid, the band
search, the preset, the reference path and the pump's DC run) cost 340 / 320 / 388 CPU-s at tt / ss_hot /
ff_cold, about a quarter of the bench. Each oscillator run held the whole divider (spice/divider.spice:
div2_tspc, then the counter at M = 8), though the fixture reads the frequency at divclk, the buffer's
output ahead of div2_tspc, and never reads fb. The counter is 166 of the deck's 507 transistor
instances (the kit netlist's div_counter; the bias 40, the vco 208, two out_buffers 48, div2_tspc 13,
the clock root's BUFx12f 32), switching on every q2 edge.

## Cause
The fixture was written with the divider as the PLL has it. The oscillator bench had cut it already
(benches/lib/vco_ramp.tcl: div2_tspc with the counter's clock load C_CNT on q2; the counter moved the
ring's periods by under 1e-7, docs/vco-ramp-check.md), and so had the mismatch bench's ring deck.

## Change (benches/lib/fixture.tcl)
oscillator_deck takes the key divider: whole (the default, the deck as before, which the mismatch
bench's ring deck still cuts itself) or stage (::avrin::vcoramp::divider_stage and the divider's wires on
q2 and q2b, where the divider's instance stood; no ratio pins, no fb). Every fixture frequency run
(oscillator_run) takes the stage, save under a transform (the loop_mc bench's seeds: the stage has no
instance of its own at a path of the PLL deck) or with the divider as its behavioural model.

## Check
- One deck, A B A B (whole, stage, side by side in pairs, then in the other order; this tree's code
  on the header and cells of the tt loop folder of the `.ci/run` of 9894128, transistors, the machine
  shared at a load of 3 to 5): band 11 at vmid 0.3463677 V, the band search's run: 19.44 / 19.28 CPU-s
  whole, 11.81 / 11.53 stage (median 0.60); band 11 at 0.32518 V over 48 cycles with the creep measures
  and the started vbn and vcm (the preset's last run): 55.27 / 61.83 whole, 34.99 / 39.14 stage (0.63).
  f_hz, t_a and t_b the same to the six digits that ngspice prints (10 fs on t_a and t_b: 1e-6 of the
  48 cycles); the creep measures vbn_d and vcm_d moved by 3 nV and 1.5 nV (of 0.37 and 0.50 V).
  At ff_cold, band 7 at vmid 0.3826187 V, the band search's run, one after the other (A B A B, the
  header and cells of that run's ff_cold folder): 25.43 / 24.05 CPU-s whole, 14.42 / 13.82 stage (0.57);
  band 7 at 0.40401 V over 48 cycles with the creep measures and the started vbn and vcm, side by side
  in pairs as at tt (load 5): 56.85 / 58.76 whole, 37.30 / 38.41 stage (0.66), f_hz the same to six digits.
  Here the 8-cycle reading moved: 3.93635 GHz whole (the `.ci/run`'s own reading), 3.93775 stage
  (+356 ppm; t_a +0.37 ps, t_b -0.34 ps). divclk's single periods follow the divider's state (div2_tspc's
  clock load differs between its phases, and the counter's states load q2 in a pattern of its own:
  benches/lib/vco_ramp.tcl, C_CNT's comment, 1e-3 at ff_cold), and an 8-cycle window of the whole
  divider catches part of the counter's pattern; with the stage the load repeats every two cycles, which
  an 8-cycle window averages. The 48-cycle reads of the preset agree (band 7 at 0.404 V: 3.99993 GHz in
  the `.ci/run`, 3.99994 on a54b561), so the stage's 8-cycle reading is the nearer to the ring's own
  frequency. It moved the band search's count of code 7 from 62 to 63 of 64 (search_count at ff_cold); the
  band chosen is the same (7, between k_lo 7 and k_hi 8 at 67).
- The loop bench at tt, ss_hot and ff_cold, `signoff sim signoff/avrin.toml loop --corner C` on
  a54b561 (transistors, the three corners side by side, one fixture slot each), against the `.ci/run`
  of 9894128: the same band at each corner (11, 13, 7); vpre 0.325180 V at tt (the same to every
  digit), 0.296412 V at ss_hot (-0.036 mV), 0.404013 V at ff_cold (+0.002 mV).

| figure | tt: 9894128, a54b561 | ss_hot | ff_cold |
|---|---|---|---|
| wander_ps | 0.395, 0.393 | 0.391, 0.403 | 0.255, 0.105 |
| static_phase_ps | 0.114, 0.090 | 1.137, 1.220 | 0.769, 0.725 |
| fout_ppm | 5.88, 5.79 | 0.10, 0.32 | 1.29, 0.70 |
| spur_dbc | -83.34, -82.56 | -77.94, -78.32 | -86.19, -93.94 |
| power_mw | 2.08453, 2.08454 | 2.02176, 2.02180 | 2.25531, 2.25530 |
| model_error_pct | 1.444, 1.477 | 1.520, 1.642 | 2.364, 2.403 |
| settle_ns | 60.05, 60.05 | 60.06, 60.06 | 76.04, 76.04 |

- The crossed pump's fault (tests/faults/pump_up_dn_crossed.patch applied to a clone of 356d916, the
  loop bench at tt, signoff sim): the divided clock slipped at 108.05 ns (lost_ns 108.0457, the
  `.ci/run` of 9894128's fault run 108.0457), lock_tt 4000 ps, vpre as above: the fault is caught as
  before.
- The mismatch bench's lock point (band_search_side and preset_vctrl_side as benches/mismatch.tcl
  calls them, this tree's code on the header and cells of the mismatch tt folder of that run): band 11,
  vlock 0.3252337173705931 V and preset_check_ppm -47.5, the same to every digit as that run's.

## Where a figure moved beyond its tolerance: ff_cold's wander and spur
At ff_cold wander fell by 0.150 ps (tolerance 0.1) and the spur by 7.8 dB (tolerance 2); the lock point
did not move (vpre +2.2 uV, the main run's starts of vbn +0.13 uV and vcm -0.38 uV, C1's start the same
to 0.07 uV). The path from the cut to these: the fixture's creep measures (vbn_d, vcm_d: tens of nV over
3.5 ns, below the solver's tolerance on 0.4 V nodes) move with any change of the run's time steps, and
the main run's start of vbn multiplies vbn_d by its time constant over the window (661 ns / 3.5 ns at
ss_hot), so the starts move by tenths of a uV to a few uV; the main run's time steps then differ.
What the records show (loop_phase.csv of both runs, the judged 32 cycles from 147 ns): in 9894128's run
the phase error steps up by 0.17 ps at 251 ns, the first reference edge after the main run's halt at
248.2 ns, and stays up to the window's end (0.73 to 0.78 ps before, 0.81 to 0.94 after), with no
stimulus at that time; over the 25 cycles before that halt its wander reads 0.148 ps. a54b561's run has
no such step (0.67 to 0.81 ps throughout). The spur over those 25 cycles reads -84.9 dBc in 9894128's
run and -101.8 in a54b561's, and over the last 7 cycles -85.5 and -80.1: at -80 to -100 dBc the figure
follows the runs' time steps, not the loop (in docs/failures/loop-ff-cold-vbn-creep.md the spur at
ss_hot read -86.9 and -102.7 dBc in two runs of one circuit).

A control run: the tree before the cut (3815e78, the whole divider in the fixture) at ff_cold with its
main run's vbn started 0.1 uV higher and nothing else changed (a line added to a scratch copy of
benches/loop.tcl, not kept; signoff sim, transistors). Its fixture, vpre and starts were 9894128's to
every digit. It read wander 0.187 ps (-0.068), spur -83.79 dBc (+2.40, beyond the 2 dB), static phase
0.763 ps (-0.005), fout 1.26 ppm (-0.03), power 2.25531 mW, model_error_pct 2.296 (-0.068), settle_ns
76.04. Its phase errors part from 9894128's by about 0.1 ps a cycle from 227 ns on, and it has no step
at 251 ns; over the 25 cycles before the halt at 248.2 ns its wander reads 0.182 ps and its spur -83.4
dBc. So at ff_cold the spur moves beyond its tolerance, and the wander by two thirds of its, with a tenth
of a uV on one node's start: the run's own reproducibility, not the circuit. The cut's moves there
(0.150 ps, 7.8 dB) come from starts that differ by that much and more. Neither record is truer than the
other; the 9894128 record's step after a halt, with no stimulus, is the solver's. Both spurs lie 49 to 59
dB inside the limit (-35 dBc) and both wanders far inside theirs.
