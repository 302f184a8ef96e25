# At ss_hot the loop had not settled by the end of the run: the cap bank's floating nodes

Seen: the loop bench at ss_hot (signoff sim build/run_ss_hot.toml loop --corner ss_hot, 536 ns; the CI run of commit 304652c gave the same figures)
locked in frequency (every reference edge paired with one divided edge) but its phase error was still
falling at the end: +300 ps at the first edge, +316 ps at 12 ns, +245 ps at 60 ns, then down with a
time constant near 300 ns to +70 ps at 508 ns. Over the last 32 cycles: wander 31.1 ps (limit 10),
static phase error 79.3 ps (limit 40), output frequency 250 ppm (limit 100); the spur, -54.7 dBc,
met its limit. vctrl sat near 0.379 V; the preset was 0.343 V; C1 was still rising at the end
(0.345 V at 20 ns, 0.371 V at 500 ns), the pump giving about 230 ps of net up pulse a cycle.

Cause: the preset is 35 mV low, about 1.3 % of frequency, which the loop's slow pole (near
1/(R1 C1), 330 ns at ss_hot's R and C) then removes over more than the run. The oscillator fixture
measures its frequency in the first 3 ns of a run, and the oscillator slows by more than 1 % over
tens of ns after its start. The kit's models have self-heating off (shmod = 0 in every card), so
that was not it. Runs of the fixture deck for 40 to 80 ns (ss_hot, vctrl 0.345 V; tt, band 12,
vctrl 0.39 V), with the nodes of the cap bank's bits written out, showed the cause (transistors;
`signoff sim` of a scratch bench around ::avrin::fixture::oscillator_deck, 2026-12-19, not kept): an off bit's
xp and xn (between its capacitors and its off switches) had no DC path but leakage. They came out of
the operating point near 0.03 V, took a kick from the ring's start, and then crept with the ring's
swing rectified through the off devices: at ss_hot, band 13, from 0.034 to 0.064 V in 60 ns, while
the frequency fell from 3.973 to 3.938 GHz and was still falling. Band 15 (every bit off) fell 1.1 %
in 32 ns; band 0 (every bit on, no floating node) did not drift; vbn and the outputs' common mode
stayed within 0.05 %.

Fix (cells/cap_bank.sch): a resistor from each of xp and xn to vss, 200 kOhm/w (w the bit's weight),
which holds an off bit's nodes within 5 mV of vss and settles them in about 1.5 ns, and loads the
outputs by about 15 kOhm at most through the capacitors. The same ss_hot run, band 13, with them:
4.0810 GHz over the first 40 cycles, 4.0789 from 12 ns and 4.0788 from 22 ns (0.05 % in all, settled
by 10 ns), against 0.9 % and still moving without them. Band 13 ran 2.7 % faster at ss_hot with
the nodes near vss than with them drifting; the vco bench is rerun on the new bank.

Result (the loop bench on the new bank; CI: `.ci/run` on a clean clone of commit 2211996,
2026-12-19): at ss_hot band 13, preset 0.311 V, settled from 88 ns, wander 3.34 ps, static phase
10.3 ps, 30.5 ppm, spur -68.2 dBc: lock_corners, static_phase_error and output_frequency are met at
every corner. At tt the wander fell from 8.34 to 0.54 ps.
