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

Against the model bench figures of 5a5886f (R1 4.2k, C1 87p, C2 3.5p, the ring before, no lag, curve
slopes): tt bw 7.59 / least 5.62 / peaking 0.894, cold start 3.239 us, rj 3.19 ps; ss_hot least 4.84,
most 7.75, peaking 1.279, cold start 3.563 us, dj 10.42 ps (the pushing at mid control).

Not run: the model bench at ff_cold on any of these trees (the ff_cold figures above are the folder of
5a5886f, the ring before); the model bench on the built filter (R1 5.1k) at any corner.
