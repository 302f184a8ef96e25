# The mismatch bench: much of its CPU went to waiting for the first divided edge

## Seen
The run of 2773d31 (signoff sim signoff/avrin.toml mismatch --corner tt, build/w_h4/r2; transistors)
cost 198 to 351 CPU-s a seed and about 6,100 CPU-s in all, the largest bench after the loop bench.
Read from its run folder: each seed's time is the balance run and the ring run; the pump's deck and
the operating-point tries take a few seconds each (a failed finding run about 12 s). The balance run
went to 30.1 ns (the nominal: fb's first rising edge at 7.82 ns, the warm-up cycle at 11.8 ns, the
pair at -+60 ps at 15.8 and 19.8 ns, the bracketing pair at 23.8 and 27.8 ns), on TMAX for all of it
(7481 rows, about 4 ps a row: the 4 GHz divider clock never lets the step grow). The ring ran its
whole 13 ns (2610 rows: TMAX bound too). On this machine with two seeds at once, the nominal seed
of e9fe52f's bench took 174 CPU-s: balance run 91 s (already with the divider's start below), ring
82 s.

## Cause
- The divider's counter comes out of the operating point in state 0 and counts 15 states down before
  its first output: two reference periods of every balance run waited for fb's first edge, and the
  PFD's dn then stayed high until the first reference edge, which made the warm-up cycle necessary.
- The ring's verdict needs 17 rising edges of the divider's clock after T_RING; the run went on to
  13 ns whatever the ring did.

## Fix
- benches/lib/mismatch_bench.tcl, div_start_ic: the balance deck starts the divider by .ic: the
  div2_tspc with q2 high (s3 low, a high), the counter in its terminal state 1 with its retiming
  flip-flop low, each master at its flip-flop's value. Every part is needed: with the slaves' nodes
  alone set, seed 8's finding run failed (source stepping: the masters fought the held slaves); with
  the state flip-flops alone, the nominal's r came out high (first edge 4 ns later); with q2 left to
  its operating point, seed 3's q2 came out low (leakage decides it while the clock is low) and fb gave
  a 0.5 V runt at 0.07 ns. With all of it, fb's first rising edge lies at 0.318 to 0.320 ns (seeds 0,
  3, 8). With only this, the old stages gave seed 0 1.7997 ps (1.7997 in the run of 2773d31), seed 3
  -2.6298 (-2.6317), seed 8 14.3540 (14.3513).
- The reference source's first edge on fb's first (FB_FIRST less PATH_GUESS): the PFD's first cycle
  is an ordinary one; fb's first edge away from FB_FIRST by more than FB_TOL is an error of the seed.
- With that first cycle ordinary, the warm-up cycle goes: stage 1 is the pair at -+60 ps right after
  it, as before. The nominal's balance run ends at 18.6 ns instead of 30.1.
- The ring deck stops by autostop at the 18th rising edge after T_RING (measure ring_enough, a
  failed measure allowed: a ring that stops runs whole). Re-read on the records of the run of
  2773d31 cut there, every seed's verdict is the same, ring_f within 0.03 % and amp_ratio within
  0.0013 of the whole record's; the nominal's ring run ended at 11.48 ns. Its .control section ends
  with quit: with a measure in the deck, a batch run of ngspice 45 ran the analysis a second time
  after the .control section (the nominal's ring.log: two runs of 2306 rows, 115.6 s of analysis, in
  the first form of this change, 0071e1b); with quit, one run, 54.7 s of wall against 82.

## What was tried and not kept
A guess from one cycle at offset 0 (moved along the pump deck's current on the zero's side) in place
of the -+60 ps pair: 14.6 ns of balance run, but the bracketing pair then sits elsewhere, and the
zero moves with the pair's place: the nominal 1.9335 ps (pair at -5.43 and +10.94 ps) against 1.7997
(-6.28 and +9.59 ps), seed 8 14.76 (pair at +6.18 and +22.75 ps) against 14.35 (+10.33 and +26.15).
The same two set offsets measured again two and four cycles later read 1.9300 and 1.9300 (tt, the
nominal, a copy of the bench with the repeats added): the run had settled by the first pair; what
moves is the pair's place, by 0.1 to 0.4 ps, and the figure's meaning was to stay.

## The whole run
signoff sim signoff/avrin.toml mismatch --corner tt on f6b7d66 (a clean clone, build/mmfinal;
transistors), beside other work (load 13 to 17 on 8 cores): cpu_s 4,285 (the lock point 353, the
seeds 142 to 239 CPU-s each, the nominal 142.5), wall 25.1 min; the run of 2773d31 had taken about
6,100 CPU-s (198 to 351 a seed, load 10 to 12), so about a third less, not half: what remains is the
two transients themselves, each on TMAX throughout (the balance run's 18.6 ns, the ring's 11.5 ns),
and the lock point's 7 serial runs. On this machine at load 7 to 8, the nominal seed of e9fe52f
took 183.0 CPU-s (balance run 106 s of wall). Figures against the run of 2773d31: the nominal
1.812 ps (1.800), 52.03 / 52.02 uA, 3999.93 MHz; seed 8 14.410 ps (14.351), 32.30 / 38.44 uA,
3720.39 MHz; seed 3 -2.628 ps (-2.632), 29.69 / 25.65 uA, its ring stops. Every verdict as before:
static_phase_ps 14.41 ps (seed 8, met against 40), ring_stops 1 (seed 3), icp_dev_pct 61.04 %
(seed 11's down current; 10 of 20 seeds beyond 25 %). Every seed's fb first edge lay at 0.3174 to
0.3210 ns and every balance took 2 stages.
