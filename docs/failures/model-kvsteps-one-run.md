# The model bench's held pair in one run: kvco moved with the settling, and the run cost nearly the pair's

## Seen
The held pair at each lock point (job_kvsteps: the oscillator held 10 mV either side of the case's
control, kvco their chord) is two runs a case, each from its own operating point, f read over 4 periods
from 4.5 ns after the ring's start (T_SETTLE in OSC_SHORT). It was made one run (3f91377 to 4ee94e2:
held at v_a, vctrl stepped by 20 mV in 50 ps, held at v_b; the oscillator bench's deck with its control
source's PWL replaced), transistors, at the lock points of the `.ci/run` of 9894128, against that run's
pairs:
- f_a where the pair reads it, f_b 1 ns after the step: single job runs at ss_hot read kvco 0.87 % low
  at N = 10 in band 6 and 1.35 % low at N = 16 in band 12.
- f_a 2 ns later, f_b 1 ns after the step: the model bench at tt read 14 of the 16 cases under the
  pairs, by up to 1.0 % (0.4 % on average), f_b still rising through its hold (up to 1.8e-4 of f
  between its halves); bw_mhz 7.9661 MHz against 7.9923 (-0.33 %).
- f_a 2 ns later, f_b 2 ns after the step (4ee94e2): at tt, single job runs of the 16 cases lay within
  -0.22 to +0.35 % of the pairs but two (N = 14 band 10 -1.01 %, N = 16 band 12 -0.86 %); the model
  bench at ss_hot read all 9 cases -0.66 to +0.11 % from the pairs, four beyond 0.5 %, and bw_mhz
  7.7992 MHz against 7.8572 (-0.74 %, N = 16 in band 13, whose kvco read -0.66 %); bw_min, bw_max,
  peaking, cold start and dj within 0.2 %, 0.001 dB, 0 and 0.01 %.
- The one run cost 7 % less than the pair, not more: side by side on the same load at tt (6 cases, one
  of each at a time), 12.2 to 13.9 CPU-s a case against 13.1 to 15.1 for the pair. A finding run's
  operating point is 0.34 CPU-s of it; the rest is simulated time, and the one run simulated 11.4 ns at
  4 GHz against the pair's 11.8.

## Cause
Two slow settlings, which the pair meets alike in its two runs and the one run meets once each:
- After the ring's start the bias's slow node (its OTA's dominant pole) still moves f at 4.5 ns: at
  ss_hot, N = 16, band 12, f at v_b fell from 4.0226 to 4.0208 GHz between 3.4 and 5.4 ns. In the pair
  both holds carry nearly the same error and the chord cancels most of it; in one run f_b comes later
  and more settled than f_a, and the chord takes the difference. 1e-5 of f is about 0.1 % of kvco (a
  chord of 20 mV spans 0.8 to 1.3 % of f).
- After the step f reaches its new value over 1.5 to 2 ns (4-period means of single long runs: tt
  N = 10 band 4 and N = 14 band 10, ss_hot N = 16 band 12).
Against settled holds (single runs of the pair's decks held 13 ns, and of the one run held 4 ns longer
before and after the step, means over 16 to 18 periods), at ss_hot, N = 16, band 12: the pair's own
runs settled at 3.98937 and 4.02047 GHz, kvco 1.5551 GHz/V; the pair read 1.5573 (+0.14 %), the one
run of 4ee94e2 1.5490 (-0.39 %: its f_a, 2 ns after T_SETTLE, still 3e-5 of f high), and the long one
run 1.5534 (-0.11 %). At tt, N = 14 band 10, the pair's runs settled at kvco 1.8534 GHz/V; the pair
read +0.57 %, the one run of 4ee94e2 -0.45 % and the long one run -0.30 % (its settled f_b 3e-5 of f
under the pair's own run's, held 13 ns). So the one run was not the truer figure where it moved most, and to be settled at
f_a as well it needs about 4 ns more than T_SETTLE at ss_hot: then it simulates more than the pair.
A shorter start of the oscillator runs (the bias's slow nodes started where the running ring holds
them) would shorten the pair's two starts and leave the one run's wait after its step as it is.

## Fix
The held pair stays two runs a case (job_kvsteps as at 3815e78). The one run's procedures are not kept.
The control path's AC run (m_kac) now covers only the bands whose curves were measured, and waits for
them (kac_bands; the transfer is read at the lock points, which lie in those bands).

Later (docs/failures/model-held-odd-periods.md): the pair's holds read an odd count of alternating
periods as often as an even one; they now hold 8 periods, an even count, from 2 ns after the warm start.
