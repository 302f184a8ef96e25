# Avrin behavioural model

Behavioural blocks with exactly the ports of the transistor blocks (blocks.md), so that any of them
can stand beside the transistor cells in one deck; a closed behavioural loop; and the loop design.
Every figure below is from the **model**, at tt, from the runs named; none is from transistors.

## Blocks

| subcircuit (file) | ports | equation | parameters (default) |
|---|---|---|---|
| `bhv_pfd` (bhv_pfd.sp) | ref fb clr up upb dn dnb wide vdd vss | ref rising sets up, fb rising sets dn; clr high holds both clear; up and dn cleared trst + tcq after both are high; wide set when up or dn has been high twide, cleared by the next ref rising edge. XSPICE logic | trst 30p, tcq 10p, twide 150p, tedge 10p (reset pulse about 41 ps) |
| `bhv_charge_pump` (bhv_charge_pump.sp) | up upb dn dnb vbn vbp out vdd vss | i(out) = on [icp(1+mis/2) s(up-upb) tanh((vdd-out)/vhr) - icp(1-mis/2) s(dn-dnb) tanh(out/vhr)] - ileak | icp 97u (the transistor pump at tt near the lock point, charge_pump.md), mis 0, ileak 0, vhr 40m, vsteer 30m |
| `bhv_loop_filter` (bhv_loop_filter.sp) | in vctrl hold vmid vdd vss | R1-C1 parallel C2 to vdd, R3 to vctrl, C3 to vdd, R4 vctrl to vmid; ideal {R*rscale}, {C*cscale}; hold pulls vctrl and in to vmid through ron each | the transistor filter's (cells/loop_filter.sch): r1 4.0k, c1 62p, c2 1.2p, r3 4.8k, c3 0.2p, r4 100meg; ron 500 |
| `bhv_vco` (bhv_vco.sp, core bhv_vco.va) | vctrl b0 b1 b2 b3 vbn outp outn vdd vss | f = (f0[band] + kv[band] xlim (tanh((x-xc)/xlim) - tanh(-xc/xlim))) (1 + kpush (vdd/vdd_nom - 1)), x = vctrl - (vdd - 0.35); dphi/dt = f; outp,n = vdd - vcm_drop +- vswing/2 tanh(2 sin 2 pi phi)/tanh 2, each through rout | fitted to the transistor vco at tt (oscillator bench; bhv_vco.sp says where each number comes from): f0 at x = 0 from 1.830 GHz (band 0) to 5.56 GHz (band 14), band 11 3.90 GHz; kv the gain at x = xc (band 11: 3.45 GHz/V, 1.57 GHz/V at vctrl 0.42 V); xc -72m, xlim 0.15, kpush 0.045, vcm_drop 0.18, vswing 0.266, outputs through rout 750 (the ring's load resistors); band 15 extrapolated. These defaults predate the cap-bank fix: they give 3.924 GHz at vctrl 0.359 V in band 11, 2 % below the transistor vco there (model/bhv_vco.sp's comments) |
| `bhv_out_buffer` (bhv_out_buffer.sp) | inp inn out vbn vdd vss | out = vdd (1 + tanh((inp-inn)/vsharp))/2 | vsharp 60m (about 9 ps edges at 4 GHz) |
| `bhv_divider` (bhv_divider.sp) | clk m0 m1 m2 m3 out vdd vss | div2, then a down-counter reloading M = m3..m0 at c <= 1; out = that terminal count retimed, one edge each N = 2M clk. XSPICE logic | tcq 15p, tg 1p, tedge 20p |
| `bhv_bias_cgm` (bhv_bias_cgm.sp) | en vbn vbp vmid vdd vss | en high: vbn = vbn_level, vbp = vdd - vbp_level, vmid = vdd - vmid_drop; en low: vss, vdd, vss | the transistor bias at tt (bias_cgm.md): vbn_level 0.447 (vbn 0.447 V), vbp_level 0.524 (vbp 0.176 V), vmid_drop 0.353 |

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

Not done: corners other than tt in the behavioural loop, the logic in d_cosim, cold start, noise.
