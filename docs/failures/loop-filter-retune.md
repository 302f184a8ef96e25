# Loop filter: C2's pole set the worst peaking; retuned for the lag and the ring of cb525b7

## Seen
With the filter of 29a3980 (R1 4.2k, C1 87p, C2 3.5p) the worst jitter_peaking was 1.279 dB at ss_hot,
N = 16, band 14 (model bench, CI run of 5a5886f). With the varactor's cm-biased gates' lag in the gain
(docs/failures/model-varactor-lag.md) it rose to 1.436 dB on the same folders (calculated), against 1.5,
and 20 % more gain took it to 1.95.

## Cause
The worst case was set by C2's pole, 1/(2 pi R1 C2 C1/(C1+C2)) near 11 MHz, close to the crossover, not
by the zero near 0.44 MHz: at that case C2 x 0.5 gave 0.49 dB, C1 x 1.5 gave 1.31, 20 % more gain 1.94
(model, calculated). A pole that near the bandwidth adds phase lag that grows with the gain, and the
gates' lag adds more at the low-control cases where it sits.

## Fix and attempts (model; every figure a calculation on the named folders unless named a run)
1. The design search on the three folders of 5a5886f with the lag (model/small_signal.py --design): its
   grid held C2 at C1 / 20 .. 80 and its one coordinate search stopped on a ridge of the least margin:
   R1 4.05k, C1 92.3p, C2 3.60p, peaking 1.311 dB, least margin 0.126, worse than a hand candidate's.
   The search now starts from its grid's five best, C2 down to C1 / 180, and holds the typical bandwidth
   within 0.2 MHz of 8 MHz: R1 4.46k, C1 83.5p, C2 2.72p, least 5.02 MHz, peaking 1.191 dB; C2's pole
   at 14 MHz, peaking 1.67 dB with 20 % more gain. Not taken.
2. R1 4.6k, C1 79p, C2 0.8p, C2's pole near 44 MHz (80 pF in all against 90.7): bw at tt 8.02 MHz, least
   4.83, most 10.60, peaking 1.059 dB (ff_cold, N 12, band 5); 1.25 / 0.93 dB at 0.8 / 1.2 x the gain.
   Committed in 9944378. The model bench on that tree (the ring of cb525b7, the tail stack at half the
   current density, committed meanwhile; clean clones, transistor block runs, held-step gains, the lag):
   - ss_hot (`signoff sim signoff/avrin.toml model --corner ss_hot`, build/w_model/m1): bw_mhz 5.634,
     bw_min_mhz 4.494 (N 18, band 13 at 0.500 V), bw_max_mhz 7.034, peaking_db 0.642, coldstart_us
     3.283, dj_ps 7.247 (the pushing at the lock point, 0.150 %/%), cpu_s 1320.7;
   - tt (build/w_model/m2): bw_mhz 7.071 (under 7.2: the new ring's lower gain), bw_min_mhz 5.149,
     bw_max_mhz 8.056, peaking_db 0.721, coldstart_us 2.987, rj_ps: see below.
3. R1 5.1k, C1 79p, C2 0.8p (f4019e0): on those two folders tt 8.047 MHz, least 5.810, most 9.149,
   peaking 0.614 dB; ss_hot least 5.092, most 8.005, peaking 0.546; on the ff_cold folder of 5a5886f (the
   ring before) least 5.399, most 11.908, peaking 0.907.

The built filter (R1 5.1k, C1 79p, C2 0.8p):
- model (calculated on the folders of build/w_model/m1 and m2, R1 changed; the held-step gains and the
  lag): tt bw 8.047 MHz, least 5.810, most 9.149, peaking 0.614 dB; ss_hot least 5.092, most 8.005,
  peaking 0.546; cold start (benches/lib/bhv_loop.tcl's coldstart_all on those folders, one N at a time,
  model with the logic in d_cosim) 2.987 us at tt (N 18), 3.343 us at ss_hot (N 16); random jitter
  (noise_budget.py on m2's folder and its noise runs, an estimate) 2.976 ps at tt; dj_ps 0.518 at tt,
  7.246 at ss_hot (the pushing at the lock point, 0.150 %/%).
- the model bench at tt on 5b7e926 (`signoff sim signoff/avrin.toml model --corner tt` in a clean clone,
  build/w_model/m3; transistor block runs, model): every row met: bw_mhz 8.047, bw_min_mhz 5.810,
  bw_max_mhz 9.149, peaking_db 0.614, coldstart_us 2.987, rj_ps 2.793 (an estimate; the stretch's 3 ps
  met), dj_ps 0.516.
- transistors: the loop bench at tt (`signoff sim signoff/avrin.toml loop --corner tt` on f4019e0 in a
  clean clone, build/w_model/l1; 41 minutes, bench_cpu_s 2619): every row met; settled at 63.1 ns
  (settle_ns 56.0) against 79.1 ns (72.0) on a72a865 with the filter before, judged to 255.1 ns (271.1);
  the 100 ps step's least phase error -0.49 ps (-4.63 before); wander 0.717 ps (2.198), static phase
  0.088 ps (balance +1.067, tail -1.154; 1.518 before), fout 4.57 ppm (15.65), reference spur -89.1 dBc
  (-74.4: the estimate of -64 dBc from C2 alone was pessimistic), power 1.990 mW (1.911), duty 0.077 %,
  model_error_pct 4.45 at 192 ns (3.09); main run 256.1 ns simulated, 1830 CPU-s (7.14 CPU-s a ns). The
  C1 preset (pll_run.tcl's slow_mode_start) read the filter as built: C1 -0.484 mV from vpre, the slow
  mode's time constant 373 ns. Its model part's divider run (m_div) failed from the held start
  (timestep too small) and ran with a node shunt of 1e9 Ohm.

Against the model bench figures of 5a5886f (R1 4.2k, C1 87p, C2 3.5p, the ring before, no lag, curve
slopes): tt bw 7.59 / least 5.62 / peaking 0.894, cold start 3.239 us, rj 3.19 ps; ss_hot least 4.84,
most 7.75, peaking 1.279, cold start 3.563 us, dj 10.42 ps (the pushing at mid control).

Not run: the model bench at ff_cold on any of these trees (the ff_cold figures above are the folder of
5a5886f, the ring before); the model bench at ss_hot on the built filter (its figures above are
calculations on the folder of the 4.6k run, whose block runs do not depend on R1; at tt the bench's own
run agreed with such a calculation to 4 digits); the loop bench at ss_hot and ff_cold. The model bench
costs more with the held steps and the AC run: cpu_s 2017.7 at tt (1440.0 on 5a5886f), 1320.7 at
ss_hot (914.5).
