# Avrin behavioural model

Behavioural blocks with exactly the ports of the transistor blocks (blocks.md), so that any of them
can stand beside the transistor cells in one deck; a closed behavioural loop; and the loop design.
Every figure below is from the **model**, at tt, from the runs named; none is from transistors.

## Blocks

| subcircuit (file) | ports | equation | parameters (default) |
|---|---|---|---|
| `bhv_pfd` (bhv_pfd.sp) | ref fb clr up upb dn dnb wide vdd vss | ref rising sets up, fb rising sets dn; clr high holds both clear; up and dn cleared trst + tcq after both are high; wide set when up or dn has been high twide, cleared by the next ref rising edge. XSPICE logic | trst 30p, tcq 10p, twide 150p, tedge 10p (reset pulse about 41 ps) |
| `bhv_charge_pump` (bhv_charge_pump.sp) | up upb dn dnb vbn vbp out vdd vss | i(out) = on [icp(1+mis/2) s(up-upb) tanh((vdd-out)/vhr) - icp(1-mis/2) s(dn-dnb) tanh(out/vhr)] - ileak | icp 52.5u (the transistor pump at tt, mid rail, charge_pump.md), mis 0, ileak 0, vhr 40m, vsteer 30m |
| `bhv_loop_filter` (bhv_loop_filter.sp) | in vctrl hold vmid vdd vss | R1-C1 parallel C2 to vdd, R3 to vctrl, C3 to vdd, R4 vctrl to vmid; ideal {R*rscale}, {C*cscale}; hold pulls vctrl and in to vmid through ron each, C1's node n1 through ron1 | the transistor filter's (cells/loop_filter.sch): r1 5.1k, c1 79p, c2 0.8p, r3 1.0k, c3 0.2p, r4 100meg; ron 500 (not measured), ron1 330 (n1's switch at tt) |
| `bhv_vco` (bhv_vco.sp, core bhv_vco.va) | vctrl b0 b1 b2 b3 vbn vcm outp outn vdd vss (vcm taken, not used) | f = (f0[band] + kv[band] xlim (tanh((x-xc)/xlim) - tanh(-xc/xlim))) (1 + kpush (vdd/vdd_nom - 1)), x = vctrl - (vdd - 0.35); dphi/dt = f; outp,n = vdd - vcm_drop +- vswing/2 tanh(2 sin 2 pi phi)/tanh 2, each through rout | fitted to the transistor vco at tt (oscillator bench; bhv_vco.sp says where each number comes from): f0 at x = 0 from 1.830 GHz (band 0) to 5.56 GHz (band 14), band 11 3.90 GHz; kv the gain at x = xc (band 11: 3.45 GHz/V, 1.57 GHz/V at vctrl 0.42 V); xc -72m, xlim 0.15, kpush 0.045, vcm_drop 0.18, vswing 0.266, outputs through rout 750 (the ring's load resistors); band 15 extrapolated. These defaults predate the cap-bank fix: they give 3.924 GHz at vctrl 0.359 V in band 11, 2 % below the transistor vco there (model/bhv_vco.sp's comments) |
| `bhv_out_buffer` (bhv_out_buffer.sp) | inp inn out vbn vdd vss | out = vdd (1 + tanh((inp-inn)/vsharp))/2 | vsharp 60m (about 9 ps edges at 4 GHz) |
| `bhv_divider` (bhv_divider.sp) | clk m0 m1 m2 m3 out vdd vss | div2, then a down-counter reloading M = m3..m0 at c <= 1; out = that terminal count retimed, one edge each N = 2M clk. XSPICE logic | tcq 15p, tg 1p, tedge 20p |
| `bhv_bias_cgm` (bhv_bias_cgm.sp) | en vbn vbp vmid vcm vdd vss | en high: vbn = vbn_level, vbp = vdd - vbp_level, vmid = vdd - vmid_drop, vcm = vdd - vcm_drop; en low: vss, vdd, vss, vdd | the transistor bias at tt (bias_cgm.md): vbn_level 0.447 (vbn 0.447 V), vbp_level 0.524 (vbp 0.176 V), vmid_drop 0.353, vcm_drop 0.196 (the transistor vcm at tt, benches/unit/ring_tail.sp) |

The defaults of icp, the filter, the band table with its gain and pushing, and the bias levels are
the transistor blocks' figures at tt (from their benches, as each file's comments say), so that a
swap run of the loop bench (docs/swap.md) compares like with like; the model takes them as
parameters for any other corner. `model/loop_bhv.sp` sets its own values (the loop design's
proposal, below) on its instances.

Simulator notes (each met here): the OpenVAF core is continuous time only, so the oscillator is an
unwrapped phase integrator (`ddt`), held at 0 at the operating point through `$abstime`
(OpenVAF's `analysis("static")` did not work here). Every XSPICE gate, flip-flop and bridge has
its delay written (the default is 1 ns). adc_bridge reads an edge up to one time step late: the
loop runs with a 0.8 ps max step, which sets a model floor of about 2 ps of wander and a few ps of
static phase offset. Bridges have no unknown band (in_low = in_high). See
docs/failures/model-xspice-stall.md: at 1 ps the loop stalled; always run it under a time-out.
With the filter's 100 MOhm bleed added, `loop_bhv.sp` stalls again at 0.8 ps
(docs/failures/swap-model-loop-stall.md); its figures below are from the run before.
In the loop bench (5 ps largest step) the same lateness quantizes the divided clock's edge and
the PFD's decision by up to about 5 ps: the swap runs with the behavioural divider or PFD show
5-7 ps of wander and 30-50 ppm over 32 cycles from it (docs/swap.md). The behavioural divider
starts at count 8, so that its first edge comes a whole count after the start
(docs/failures/swap-divider-start.md); the oscillator's outputs have the ring's 750 Ohm source
resistance (docs/failures/swap-vco-outputs.md).

## The closed loop: loop_bhv.sp

N = 16 (band 12, M = 8), 250 MHz reference with 20 ps edges; hold high for 1 ns presets vctrl to
vmid (band 12 set to 4.0004 GHz there: 100 ppm from lock); at 103.2 ns the reference is delayed by
300 ps; the run ends 560 ns later. The deck measures each reference cycle's phase error
e = t(fb rising) - t(ref rising) at half the supply, writes `edges.txt` (cycle, t_ref, t_fb, e) in
its run folder, and prints `settle_ns`, `static_phase_ps`, `wander_ps`, `fout_ppm`, `step_ps`.
It fails (exit 1) on a missing or slipped edge, or if fewer than 32 cycles follow the settling.

Run (the core must be compiled first; build/ is not committed):

    mkdir -p build/model && openvaf model/bhv_vco.va -o build/model/bhv_vco.osdi
    timeout 300 make unit DECK=model/loop_bhv.sp CORNER=tt
    python3 model/loop_design.py --edges build/unit/loop_bhv-tt/edges.txt

`make model` does the first line.

Measured (model, tt, `make unit DECK=model/loop_bhv.sp CORNER=tt`, about 40 s on one thread):
see the table in the last section.

## Loop design: loop_design.py

`python3 model/loop_design.py` prints the first-cut transistor filter's figures, the design at
icp = 100 uA, the proposal (icp = 70 uA, rounded), a loop-gain sweep, a table over kvco 1..8 GHz/V
and N = 10..18 at all three R-C corners, and settling against damping and bandwidth.
`--icp --kvco --n --r1 --c1 --c2 --r3 --c3` gives the figures of any filter (kvco as measured at
the band and point of lock). `--selftest` checks the measures on known answers (a second-order
loop's bandwidth, peaking and phase margin; settling of known records; garbled records fail).
The loop is treated in continuous time (it is 30 times slower than the reference).

Proposal (icp 70 uA, kvco 3 GHz/V, N 16): R1 2.8k, C1 90p, C2 1.8p, R3 3.3k, C3 0.3p (92 pF in
all). zeta 1.52, zero 0.63 MHz, C2 pole 32 MHz, third pole 161 MHz.

| corner (R, C) | bandwidth MHz | peaking dB | phase margin deg | settle ns (400 cycles) |
|---|---|---|---|---|
| ff_cold (x0.85) | 6.64 | 1.07 | 71.3 | 352 |
| tt | 8.10 | 0.75 | 70.1 | 348 |
| ss_hot (x1.15) | 9.88 | 0.55 | 66.0 | 304 |

It holds 4..20 MHz and 1.5 dB at all three R-C corners for a loop gain icp kvco / N from 0.66 to
2.05 times its nominal; at N = 16 that is kvco of about 2 to 6 GHz/V. Reference spur from 1 % of
icp for 40 ps each cycle: -96 dBc (vctrl ripple 2.5 uV; the third pole gives -5.3 dB at 250 MHz);
-35 dBc would take 33 fC of charge error a cycle, or 8.3 uA of steady leakage. These are
estimates from the loop equations, not a transistor run.

The first-cut transistor filter (R1 2.7k, C1 60p, C2 2p, R3 2k, C3 0.25p at 100 uA) gives 11.6 MHz
at tt (the specification's 8 MHz is held within 7.2..8.8 MHz), 0.89 dB, 65.7 deg: too wide. At
100 uA the same design needs 131 pF; 70 uA keeps it under 100 pF.

## Results (model, tt)

Run: `make unit DECK=model/loop_bhv.sp CORNER=tt` (0.8 ps max step, 838k points, about 40 s), with
the proposal's defaults (icp 70 uA, kvco 3.0 GHz/V in band 12, the filter above).

| figure | model run | loop_design.py, same loop |
|---|---|---|
| step seen at the PFD | -301.8 ps | -300 ps |
| settle to 10 ps p-p, 141 cycles after the step | 252 ns | 276 ns |
| settle to 10 ps p-p, 400 cycles | (not run) | 348 ns |
| static phase error, last 32 cycles | 5.9 ps (about 4 ps of it is the unfinished tail, about 2 ps the time-step floor) | 0 |
| wander, last 32 cycles | 2.4 ps | - |
| fb frequency, last 32 cycles | 18.8 ppm (2.4 ps of edge quantization over 128 ns) | - |

Settling against damping and bandwidth (loop_design.py, icp 70 uA, 400 cycles, tt): at 8 MHz,
zeta 0.8 / 1.0 / 1.2 / 1.4 / 1.6 settle in 220 / 256 / 300 / 336 / 364 ns and peak 1.96 / 1.41 /
1.07 / 0.85 / 0.69 dB; at 5 and 12 MHz the times scale about as 1/bandwidth (zeta 1.4: 536 and
224 ns). Over the loop-gain spread of the proposal: 0.55x gain 520 ns, 1.8x gain 184 ns. Higher
damping lowers the peaking but lengthens the slow tail set by the filter zero.

The closed loop above (loop_bhv.sp) and its table are the first cut's (its own filter and icp, the
oscillator table of before the staggered varactor); the model that the sign-off judges is the model
bench's, below.

## The model bench (benches/model.tcl): the model's figures at each corner

Every figure of the rows bandwidth_typical, bandwidth_least, bandwidth_most, jitter_peaking,
cold_start, random_jitter and supply_ripple_jitter comes from here, from a parameter folder that the
bench measures at its own corner on the transistors (benches share no results):

1. Block runs (benches/lib/model_blocks.tcl, two ngspice runs at a time): the oscillator (vco, bias_cgm,
   the divider's out_buffer loaded as in the oscillator bench) in one ramp run a band, in every band
   that can hold N x 250 MHz, its frequency and the capacitance it presents on vctrl (the control
   source's charge a period over its change of vctrl); the gain at every lock point (N = 10..18, each
   band whose curve holds N x 250 MHz) by held steps: the oscillator held at the lock point -10 mV and
   +10 mV, each in a run of its own from its own operating point, 8 periods from 2 ns after the ring's
   warm start, f over an even count of whole periods (the ring's periods alternate with the divider
   stage's phase: docs/failures/model-held-odd-periods.md), kvco their chord (kvco_steps.csv); the
   control path's transfer D(f) = Kvco(f) / Kvco(0) on a 25 mV grid of vctrl in every band that the curves
   measured (kvco_ac.csv: .ac of one stage's varactor and cap_bank cells on the ring's balanced output level, the vdd-biased and
   cm-biased slices' Vgs over vctrl's, weighted by the cm slices' share of the capacitance's change at
   4 GHz); the pushing of the band that the logic's search picks at 4 GHz, at the lock point of N = 16 in
   it (a run at each supply level, from its own operating point, where the bias's slow nodes are settled
   at that supply; 8 periods from 3 ns, an even count); the pump's DC currents over the control range;
   the PFD's delay, reset pulse and reset charge with ref and fb aligned, and its wide threshold; the
   divider's delay at 4 GHz; vmid; the loop filter as built (its netlist's values times rscale and
   cscale, checked by an AC run of the cell within 1 %) and the hold switches' resistances (r_hold, vctrl's
   and in's; r_hold_n1, C1's node n1's, from n1's voltage between in and vmid). They write
   the folder: blocks.txt (`key = value`), osc_curves.csv (`band,vctrl,f_hz,cvar_f`), pump_dc.csv
   (`vout,i_up,i_dn`; pump_dc_m.csv, `m,vout,i_up,i_dn`, is read where a pump follows the ratio).
2. model/small_signal.py: by loop_design.py's G = icp kvco D(s) Z / (2 pi N s), Z the filter as built
   with the oscillator's capacitance on vctrl beside C3, D the control path's transfer at the lock point
   (on the cells before b5d350a the cm-biased varactor slices' gates lagged vctrl near 10 to 30 MHz: D at
   10 MHz 0.98 at -2.7 degrees where they carried 74 % of the gain, ss_hot, 0.17 V; since b5d350a they take
   bias_cgm's vcm, and D at 10 MHz read 0.99987 at -0.41 degrees at tt, band 0, 0.30 V, in a scratch run of
   the same decks: docs/failures/vco-varactor-cm-bias.md): bw_mhz at N = 16 in the band that the logic's rule
   (benches/lib/fixture.tcl's band_choice, rtl/avrin_params.svh's numbers) picks on the measured curves
   at vmid; bw_min_mhz, bw_max_mhz and peaking_db over N = 10..18 and every band whose curve holds
   N x 250 MHz inside 0.15 .. vdd - 0.15 V, each at the gain (the held steps' chord; the curve's local
   slope where a folder has no kvco_steps.csv) and the pump's current where that band holds it. It
   prints the worst cases (N, band, vctrl, kvco, icp, cvar, the lag's weight and D at 10 MHz) and a
   table of every case. `--design FOLDERS` searches R1, C1, C2: the typical bandwidth held within
   0.2 MHz of 8 MHz, then the largest least margin of bandwidth_least, bandwidth_most and jitter_peaking
   at all corners (cells/loop_filter.md says how the filter was chosen). `--selftest`.
3. Cold start (benches/lib/bhv_loop.tcl): the fast behavioural loop below, with avrin_ctrl in d_cosim,
   from reset to the lock flag at N = 10, 12, 14, 16, 18, five ngspice runs side by side; coldstart_us
   is the worst.
4. Jitter: at tt, the random-jitter estimate (benches/lib/noise.tcl and model/noise_budget.py, below);
   at every corner, dj_ps from the folder alone (`noise_budget.py --dj`).

## The fast behavioural loop (benches/lib/bhv_loop.tcl, model/bhv_osc.va)

Every number comes from a parameter folder. `::avrin::bhv::loop_deck` writes the deck:
- reference: `bhv_clk_core` (model/bhv_osc.va), rising through vdd/2 at t0 + k / 250 MHz exactly.
- PFD: `bhv_pfd` (XSPICE) with tcq = t_pfd_dly - 1 ps - tedge/2, trst = t_pfd_rst - 1 ps - tcq, twide =
  t_wide, clr = hold; every bridge and gate has its delay (1 ps; 10 ps output edges).
- pump: i = on(en) [s(up) i_up(out) - s(dn) i_dn(out) + min(s(up), s(dn)) q_x / t_pfd_rst], i_up and
  i_dn the pwl() of pump_dc.csv, s(x) = x / vdd within 0 .. 1 (linear over the PFD's 10 ps edges, so a
  pulse's charge is its width at vdd/2 times the current at any time step: a tanh switch of 20 mV was
  sampled by the 5 ps step and put the settled phase error 1.5 ps from the model's own balance,
  docs/failures/model-agreement-pfd-drive.md), q_x = q_rst - (i_up - i_dn)(v_q) t_pfd_rst, v_q the
  pump's pin where q_rst was measured (the folder's q_rst_v; vmid without it).
- filter: r1 c1 c2 r3 c3 as built, capacitors to vdd; hold ties in and vctrl to vmid through r_hold and
  C1's node n1 through r_hold_n1, as the cell's three switches do; vmid, while en is high, is the bias's
  port as the folder's vmid_iv.csv gives it (the current it gives into the node against its voltage,
  measured on the transistor bias at the corner: the diode's pull-up and the sink's pull-down, so that
  the filter's preset from vdd pulls it as the transistors' does), an ideal source at the folder's vmid
  only where the folder has no vmid_iv.csv; vdd while en is low (bias_cgm ties vmid to vdd when off);
  the 100 MOhm bleed is left out.
- varactors: C(vctrl, band), the pwl() of cvar_f, on vctrl beside C3, as I = C(v) dv/dt.
- oscillator and divider: `bhv_osc_core` integrates f(vctrl, band) / N (f the band's pwl() of f_hz,
  chosen by the band pins; N = 2M from the m pins) into the divided clock's phase, unwrapped, and gives
  fb late by t_div. It bounds the time step near fb's edges (0.25 ps at the edge), so that the bridges
  read them within 0.25 ps. A band missing from the folder: the nearest band's curve times the two
  nearest bands' ratio to the power of the distance.
- Phase check (tests/test_bhv_loop.tcl, ngspice): fb's edges over 4 us (1000 edges) at constant control
  and on a control ramp of known integral lie within 0.0001 ps of the known times (limit 0.5 ps).
- Largest time step: 5 ps on the phase step (20 and 100 ps moved the settled error by 1.4 to 1.9 ps),
  100 ps in the cold start.
Cold start: `::avrin::bhv::coldstart_all PDIR NS RUNDIR` compiles avrin_ctrl with Icarus for d_cosim
(model/avrin_ctrl_cosim.sv) and runs one deck an N side by side: the reference from 1 ns, rst_n rising
at 10.5 ns, RATIO written with N/2 at the reference edge at 33 ns; the logic drives en, hold (the
filter's preset and the PFD's clr), band and m; fb and pfd_wide go back. Each run halts at lock or at
calibration failed; a run that fails, does not lock by 8 us or ends in calibration failed is an error.
The bench prints, beside coldstart_us, how far vctrl and C1's node n1 are from the model's settled vmid
(the port's zero current) when the band search starts, en rising + BIAS_WAIT (rtl/avrin_params.svh):
each N's in a note and the farthest as preset_search_vctrl_mv and preset_search_n1_mv (figures, no row;
preset_at_search, preset_worst).
Beside the transistors (benches/loop.tcl, step 5): `::avrin::bhv::step_run` runs the loop without the
logic from the transistor run's start (band, M, vpre on the filter's nodes, hold's fall, the reference's
first edge at the PFD, the first divided edge's offset to within 0.1 ps), and `response_gap` gives
model_error_pct, the largest |e_transistors - e_model| over every reference cycle of the transistor
record as a share of the step (100 ps). The loop bench measures its own folder where the loop runs
(::avrin::mblocks::loop_params): the band in use, its curve corrected to the fixture's held runs in that
band and passing through them (held_correction, held_insert: the preset's four and its Newton step's run,
the nearest to vpre, so that the curve's level at vpre and its slope there are the held runs'; two held
runs within 10 mV, the loop's swing on its step, give the curve their secant over the swing and 10 mV
beyond, where the ramp's rows give way: docs/failures/model-agreement-ramp-rows.md), the
pump's DC currents, the PFD and pump as the loop drives them with the pump's pin at vpre (job_pfd_loop:
ref through the loop bench's reference chain, fb from the divider with the logic's inverter, the loop
bench's 5 ps step, six cycles at -8 .. +8 ps fitted for q_rst, t_pfd_dly and t_pfd_rst; q_rst_v = vpre),
the divider, the filter and vmid. In the loop bench at tt / ss_hot / ff_cold (signoff sim on 1e0833f,
61f3d8d and a09d157, the same code; transistors beside the model) model_error_pct was 1.776 / 1.610 /
1.864 %, against 4.30 / 5.33 / 6.00 % on 7c4bcf3 with the model bench's PFD figures at vmid, the tanh
switches and the four held runs, the transistor figures the same to the digit
(docs/failures/model-agreement-pfd-drive.md, which gives what is left).

## Random jitter: an estimate (benches/lib/noise.tcl, model/noise_budget.py)

ngspice has no periodic noise analysis, so rj_ps is an estimate from simulated sensitivities and
device noise, never the jitter of a noiseless run:
- the ring's impulse sensitivity function: 20 charge kicks of 0.5 fC into one ring node in one trap
  transient at 200 steps a cycle, and two of 1 fC that check linearity; the transistor vco with
  bias_cgm's vbn held at its operating point and its loads as capacitances, in the band and at the
  vctrl where it gives 4 GHz nearest vmid; the other seven nodes take the kicked node's ISF shifted by
  their measured delays;
- .noise (Sparse solver) of the ring frozen at 16 bias points of its cycle, of the pump with both
  switches on, and of bias_cgm's vbn; the filter's resistors as 4kTR; the reference path's and the
  divider's edges bounded by one kit inverter's .noise at its switching point over its slew, times the
  stages counted;
- model/noise_budget.py combines them through the closed loop (loop_design.py's G at N = 16 with the
  folder's icp, kvco, filter and cvar; the held steps' kvco and the gates' lag D(f) where the folder has
  them), integrates 10 kHz to 125 MHz, prints rj_ps and each source's
  share, draws docs/plots/phase_noise_tt.png, and fails where the ring's white phase noise is below
  the ring bound 7.33 kT / P (an estimate below it is wrong). The ring's flicker part is an upper bound
  (.noise gives each device's noise without its sign over the cycle).
- dj_ps: 10 mV of 100 MHz on vdd through the measured pushing (a frequency modulation; the supply runs
  at the lock point of N = 16 in the searched band, its magnitude) and 1 - H of the loop at 100 MHz,
  peak to peak at 4 GHz.
`noise_budget.py PDIR NDIR [--plot PNG --note TEXT]`, `--dj PDIR`, `--lockpoint PDIR`, `--isf ...`
(the kick transient's reader), `--selftest`.
