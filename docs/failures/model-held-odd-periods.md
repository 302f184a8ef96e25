# The model bench's held runs: odd counts of alternating periods, and the settle on the warm start

## Seen
The oscillator decks start warm since 8370343 (docs/failures/vco-cold-start-kick.md) and run at reltol
1e-3 with the pins damped since 0cd089d. `signoff sim signoff/avrin.toml model --corner C` on 427bb39
(those decks, the model bench's own 4.5 ns settle; transistors, 2026-12-22, the machine shared, load
about 5 on 8 cores), against the `.ci/run` of 9894128:
- tt: bw_mhz +0.18 %, bw_min -0.29 %, bw_max +0.25 %, peaking -0.0009 dB, cold start -0.012 us, rj
  +0.47 %, but dj_ps 0.6282 against 0.4926 (+27.5 %): the pushing at N = 16's lock point in band 11,
  -0.01366 against -0.01071 %/%. Of the 16 held pairs, N = 14 band 10 read kvco -0.67 %.
- ss_hot: bw_mhz +0.44 %, bw_min -0.43 %, dj +1.6 %; N = 16 band 12 kvco +0.75 %, band 13 +0.40 %.
- ff_cold: bw_min 4.5735 against 4.6094 MHz (-0.78 %; N = 10 band 1, kvco -0.72 %), dj 0.2454
  against 0.3025 ps (-18.9 %); bw_mhz +0.05 %, bw_max -0.13 %, peaking +0.005 dB.

## Cause
Two errors of the held runs' reading, which the old start's error had hidden in part:
- The ring's periods alternate. Single periods of a held run (tt, band 11, the lock point of N = 16,
  vdd -1 %, from 4.5 ns) read 249.876, 249.942, 249.868, 249.949 ps ..., the two differing by 2.6e-4 of
  the period, the difference swelling and fading over some 30 periods (the divider stage's two phases
  load the buffer differently, and the time step's grid slides along the period). A hold planned at
  (4 + 1.5) periods of the plan's low frequency holds 4 or 5 whole periods by the phase of its first
  edge, and the mean of an odd count carries half a difference over the count: that hold read 5
  periods, 4001598810 Hz, where the first 4 read 4001458759 Hz (-3.5e-5). The pushing is a difference of
  2.4e-4 of f (tt) and 1.0e-4 (ff_cold) over its two runs, a held pair's chord 0.8 to 1.3 % of f: one
  odd hold moves the pushing by some 15 % and a chord by up to 0.4 %. The old decks had the same
  error, and their runs fell on other counts.
- Beyond the alternation, 4-period means of a held run wander about its settled value by 2.2 to
  2.5e-5 rms at tt (N = 18 band 13, N = 14 band 10: runs of the bench's decks held 14 ns), 8-period
  means by 5 to 6e-6. And the model bench's runs start the cap banks' floating nodes from 0 (it has no
  bank starts, WARM): at ss_hot, N = 16 band 12, both runs of the pair read 2.0e-4 of f high at 2 ns,
  alike (their chord +0.03 %), and ff_cold's vdd +1 % supply run read 3.6e-5 of f low at 2 ns.

Read on the bench's decks (427bb39's; the same decks serve 2 ns, the stimulus being held) run to 14 ns,
against the mean over the whole periods from 6 ns (18 to 36 periods), kvco in GHz/V:

| case | settled | the .ci/run of 9894128 | 427bb39 (4.5 ns, 4 or 5 periods) | 4 even from 4.5 ns | 8 even from 2 ns |
|---|---|---|---|---|---|
| tt N 14 band 10 | 1.85655 | 1.86386 (+0.39 %) | 1.85140 (-0.28 %) | -0.17 % | +0.07 % |
| tt N 18 band 13 | 2.67555 | 2.66920 (-0.24 %) | 2.67497 (-0.02 %) | -0.18 % | +0.08 % |
| tt N 18 band 11 | 2.29268 | 2.30161 (+0.39 %) | 2.29950 (+0.30 %) | +0.56 % | -0.12 % |
| tt N 16 band 11 | 2.21836 | 2.21722 (-0.05 %) | 2.22046 (+0.09 %) | +0.12 % | +0.25 % |
| ss_hot N 16 band 12 | 1.56180 | 1.55726 (-0.29 %) | 1.56891 (+0.46 %) | +0.38 % | +0.03 % |
| ff_cold N 10 band 1 | 1.05290 | 1.05762 (+0.45 %) | 1.04997 (-0.28 %) | -0.28 % | +0.13 % |

(N 18 band 13, N 18 band 11 and N 16 band 11: the decks of the run on a6b313e, at its lock points,
0.01, 0.18 and 0.26 mV from the `.ci/run`'s and 0.01, 0.77 and 0.12 mV from 427bb39's; the others
427bb39's decks.)

The pushing (%/%), the same way (tt band 11, ff_cold band 7, at N = 16's lock point; settled: the whole
periods from 4 ns, 38): tt -0.01184, the `.ci/run` -0.01071 (-9.5 %), 427bb39 -0.01366 (+15 %); ff_cold
-0.00528, the `.ci/run` -0.00689 (+31 %), 427bb39 -0.00559 (+6 %). From 2 ns over 4 even periods: -3.5 %
and +24 %; from 3 ns over 8: -2.6 % and +4.3 %; from 4.5 ns over 16: -0.6 % and -8.0 %. At ff_cold the
pushing lies near the held means' own wander (1e-5 of f): its dj is known to some 10 %.
The old decks held as long settle elsewhere (the old start's kick of vbn and vcm stays through
RF CF's 500 ns): ss_hot N 16 band 12 1.55519 GHz/V, ff_cold N 10 band 1 1.05644; reltol 1e-4 in place
of 1e-3 moved the new decks' settled f by under 1e-6 (tt N 14 band 10, ss_hot N 16 band 12).

So the moved figures of 427bb39 were not the truer ones at tt (dj), and no truer at ff_cold's bw_min
and ss_hot's kvco than the old; the old ones carried the same reading error.

## Fix
benches/lib/model_blocks.tcl: every held run reads f over an even count of whole periods (hold_even:
the last period left out of an odd count); the held pairs hold 8 periods (KVS_N) from 2 ns (OSC_SHORT's
T_SETTLE, also the curves'), the supply pair 8 periods from 3 ns (STEPS_SETTLE, STEPS_N); both runs of
a pair on one try of the operating point (held_runs).

`signoff sim signoff/avrin.toml model --corner C` on c1fe29e (transistors, 2026-12-22, the corners in
turn on the shared machine), against the `.ci/run` of 9894128:

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| bw_mhz | 8.0205 (7.9923, +0.35 %) | 7.8801 (7.8572, +0.29 %) | 7.8070 (7.8019, +0.07 %) |
| bw_min_mhz | 5.6697 (5.6808, -0.20 %) | 5.4597 (5.4577, +0.04 %) | 4.5805 (4.6094, -0.63 %) |
| bw_max_mhz | 8.8416 (8.8094, +0.37 %) | 8.7637 (8.7426, +0.24 %) | 8.0981 (8.0781, +0.25 %) |
| peaking_db | 0.6231 (0.6238) | 0.5215 (0.5218) | 1.0034 (1.0003) |
| coldstart_us | 3.095 (3.107) | 3.543 (3.543) | 3.599 (3.591) |
| rj_ps (an estimate) | 2.752 (2.748, +0.15 %) | | |
| dj_ps | 0.5374 (0.4926, +9.1 %) | 2.5073 (2.4388, +2.8 %) | 0.2210 (0.3025, -27 %) |
| pushing_pct | -0.01168 (-0.01071) | 0.05194 (0.05052) | -0.00503 (-0.00689) |
| kvco of the cases against the `.ci/run`'s | -0.51 to +0.32 % | -0.22 to +0.67 % | -0.53 to +0.74 % |

Beyond tolerance of the `.ci/run`: ff_cold's bw_min (N = 10 band 1: kvco 1.05201 GHz/V against the
settled 1.05290 above, -0.08 %; the `.ci/run`'s +0.45 %) and dj at tt and ff_cold (the pushing -1.3 %
and -4.7 % from the held runs' figures above, the `.ci/run`'s -9.5 % and +31 %): the new figures are
the truer ones. The cases beyond 0.5 % of kvco: tt N 18 band 11 (-0.51 %; the same decks held 14 ns:
-0.12 % from settled, the `.ci/run` +0.39 %), ss_hot N 12 band 10 (+0.67 %; this run's decks held 14 ns
settled at 1.06345, this run +0.17 %, the `.ci/run` 1.05825, -0.49 %), ff_cold N 10 band 1 (above) and
N 18 band 7 (+0.74 %: this run's decks held 14 ns settled at 2.58897, this run +0.09 %; the `.ci/run`'s
decks, at its lock point 0.73 mV higher, held as long, at 2.56661, that run +0.22 %: the rest of the
move is the lock point's and the old start's, not the reading's).

CPU, the bench's own figures (the block runs' cpu_s by kind; in turn, not side by side: 427bb39 at
13:13 to 13:35, 1-minute load 2.5 to 6.5 on 8 cores; c1fe29e at 13:44 to 13:58, load 2.3 to 6.1):

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| curves | 194.7 -> 163.3 | 141.7 -> 123.4 | 221.6 -> 181.9 |
| held pairs | 219.5 -> 180.7 | 121.2 -> 107.9 | 340.4 -> 287.0 |
| supply pair | 14.3 -> 12.4 | 14.1 -> 11.8 | 14.4 -> 14.0 |
| all block runs | 487.2 -> 417.0 | 329.0 -> 294.9 | 642.8 -> 550.1 |
| the bench's cpu_s | 721.1 -> 660.5 | 461.4 -> 423.4 | 786.5 -> 687.6 |

(the `.ci/run` of 9894128, alone on the machine: block runs 588.2 / 414.4 / 816.2, cpu_s 824.9 / 555.6
/ 974.4.) With 4 periods from 2 ns in place of 8 (a6b313e, tt): block runs 369.8, held pairs 140.3, the
held pairs' error against the settled chords above up to 0.36 % (8 periods: 0.25 %), bw_max +0.69 % of
the `.ci/run`'s.
