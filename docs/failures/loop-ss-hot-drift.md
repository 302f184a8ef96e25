# At ss_hot the loop had not settled by the end of the run (open)

Seen: the loop bench at ss_hot (signoff sim build/run_ss_hot.toml loop --corner ss_hot, 536 ns; the CI run of commit 304652c gave the same figures)
locked in frequency (every reference edge paired with one divided edge) but its phase error was still
falling at the end: +300 ps at the first edge, +316 ps at 12 ns, +245 ps at 60 ns, then down with a
time constant near 300 ns to +70 ps at 508 ns. Over the last 32 cycles: wander 31.1 ps (limit 10),
static phase error 79.3 ps (limit 40), output frequency 250 ppm (limit 100); the spur, -54.7 dBc,
met its limit. vctrl sat near 0.379 V; the preset was 0.343 V; C1 was still rising at the end
(0.345 V at 20 ns, 0.371 V at 500 ns), the pump giving about 230 ps of net up pulse a cycle.

Cause, in part found: the preset is 35 mV low, about 1.3 % of frequency, which the loop's slow pole
(near 1/(R1 C1), 330 ns at ss_hot's R and C) then removes over more than the run. The oscillator
fixture measures its frequency in the first 3 ns of a run; a 30 ns run of the same fixture deck
(band 13, vctrl 0.345 V, ss_hot) gave 4.003 GHz over 1 to 3 ns, 3.959 GHz from 10 ns and
3.946 GHz from 25 ns, while vbn moved by 0.15 % only. The oscillator slows by more than 1 % over
tens of ns after its start: the kit's BSIM-CMG models carry self-heating (each device's thermal node,
the #t of the operating-point warnings), the likely cause, not yet shown. At tt the same drift is
about 0.5 %: in the CI run at tt (commit 304652c) the preset was 0.389 V and vctrl in lock 0.401 V,
and the loop settled within the limit but with little margin (wander 8.3 ps against 10; an earlier
run whose fixture counted 16 cycles from 3 ns, preset 0.393 V, gave 2.8 ps).

Fix: not done. The preset could be taken from a fixture run long enough for the drift, or corrected by
one long run at the preset; the drift itself (and whether self-heating is its cause) wants its own
bench. lock_corners, static_phase_error and output_frequency stay in signoff/pending with these
figures.
