# A settling test on 8 cycles judged ff_cold's slow tail: lock_corners at its limit

Seen (transistors, `signoff sim signoff/avrin.toml loop --corner ff_cold`, the loop bench ending a run
once 8 cycles in a row lie within 10 ps peak to peak and 32 cycles more have run, those 32 judged):
wander_ps 10.12 (hold falling 0.5 ns before the first reference edge), 10.01 (2 ns), and 9.67 when the
same 2 ns deck's record, run on in steps (the run below), was cut where that rule ends it. lock_corners
allows 10 ps; the run of commit 2211996 (32 cycles within 10 ps, then 32 judged) gave 3.84 ps there.
At tt and ss_hot the same rule passed with less margin than before: 2.93 and 6.66 ps (0.54 and 3.34
before), output_frequency 20 and 56 ppm (6.3 and 30.5).

Cause: the loop's step response has a fast part and a slow tail (the slow real pole of a loop damped
near 1.5, docs/failures/loop-preset.md). At ff_cold the error went 309, 177, 61, -23, -64, -74 ps and
back to -10 ps at 44 ns; 8 cycles later it was still within 10 ps (-13.2 .. -9.7), so the run counted
as settled at 40 ns, while the tail then dipped to -15.2 ps and drifted back to -4.9 ps by 207 ns: the
32 judged cycles (79 to 203 ns) held 10 ps of that drift. 8 cycles (32 ns) are short against the
tail's time constant (over 100 ns), so a turn of the error can pass for settled; the drift also reads
as frequency error (6.6 ps over 128 ns is 52 ppm).

Fix (benches/loop.tcl): SETTLE_RUN = 16 (64 ns in a row within 10 ps), then 32 judged. Computed with
the bench's own procedures (benches/lib/measure.tcl run_end and the figures) from the records of the
runs with SETTLE_RUN = 32 and hold 2 ns before the first edge (the runs' folders run_loop_*_f,
transistors), not printed by a run with 16:

| SETTLE_RUN | tt: wander / static / fout / end | ss_hot | ff_cold |
|---|---|---|---|
| 8 | 3.05 ps / 5.07 ps / 20.3 ppm / 223 ns | 6.59 / 15.77 / 55.5 / 229 | 9.67 / 8.92 / 57.0 / 208 |
| 16 | 1.19 / 4.65 / 8.8 / 255 | 4.98 / 13.85 / 41.9 / 277 | 6.63 / 7.06 / 34.6 / 240 |
| 32 (as the runs printed) | 0.85 / 4.16 / 8.2 / 319 | 3.81 / 11.18 / 33.8 / 353 | 3.71 / 4.63 / 26.7 / 304 |

A run's record also differs a little with where it halts (ngspice resumes each step from where it
stopped, but its time steps after a halt are not those of a run that went on): ff_cold with hold at
2 ns read 10.01 ps when that run ended on the 8-cycle rule and 9.67 ps from the record of the same deck
run on further. The figures near a limit differ by that much between runs.
