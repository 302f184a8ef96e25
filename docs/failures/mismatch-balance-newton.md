# The mismatch bench's balance run: Newton held to 1 pA by its edge sources

## Seen
In the `.ci/run` of 9894128 (alone on the machine; the mismatch bench at tt, its folder
build/signoff/avrin/spec/mismatch/tt) the balance runs took 2,675 of the bench's 3,687 CPU-s: the
nominal 29.98 s, the seeds 67.8 to 371 s (seed 19 371, seed 13 310, seed 6 179). Each seed's run is
the same 18.6 ns with the same four balance points, so the spread was in the simulator's steps.

## What was run (copies outside the repository, not kept)
The balance decks of that run (its static.sp, static_net.spice, static.ic.used, header and nodesets),
in batch mode with `rusage all`, the reference's last PWL (the bench's last alter) in place from t = 0,
one ngspice thread each, transistors, tt; CPU from /usr/bin/time (user). First the whole 18.62 ns:

| deck | Newton iterations | accepted points | rejected | CPU-s |
|---|---|---|---|---|
| nominal (seed 0) | 15,581 | 4,691 | 0 | 25.1 |
| seed 19 | 86,459 | 6,254 | 635 | 308.4 |

So a seed costs more twice over: 5.5 times the iterations, and 2.2 times the CPU an iteration (3.57
against 1.61 ms): the mismatch writer expands the bias's and the pump's arrays, drawn as instances of
multiplicity m, into their units (832 transistor instances a seed), which the offsets need and stays.

Where: the points per 0.5 ns were the nominal's (124, the 5 ps cap) except in the reference's low
half-periods, 2.5 to 4, 6.5 to 8, 10.5 to 12 and 14.5 to 16 ns (200 to 282). There the steps ran
0.625, 1.25, 2.5 ps and then fell back to 0.625: each try at 5 ps ran out of Newton iterations and
ngspice cut the step by 8, again and again. No node moved: over 0.5 to 4.3 ns the bias's nodes moved by
60 uV at most, as with seed 19's bias offsets set to zero.

Then the first 4.3 ns of seed 19's deck, one change at a time:

| seed 19, first 4.3 ns | iterations | rejected | CPU-s |
|---|---|---|---|
| as run | 20,093 | 147 | 79.8 |
| nominal (seed 0), as run | 3,611 | 0 | 7.1 |
| the divider's offsets set to zero | 20,712 | 151 | 75.8 |
| the PFD's offsets set to zero | 18,951 | 136 | 68.2 |
| the pump's offsets set to zero | 12,925 | 76 | 48.6 |
| the bias's offsets set to zero | 3,679 | 0 | 15.1 |
| vntol 1e-5 (1e-6 before) | 23,571 | 179 | 84.3 |
| abstol 1e-11 (1e-12 before) | 3,580 | 0 | 13.5 |
| abstol 1e-10 | 3,522 | 0 | 13.9 |
| a 10 uA source from the held pin (vmeas's current away from zero) | 24,618 | 190 | 90.0 |
| the clock through 100 Ohm (a voltage source behind a resistor) | 10,829 | 61 | 45.8 |
| the same for the nominal | 35,026 | 272 | 57.2 |
| the reference in Norton's form (a current source, RSRC to ground) | 11,652 | 68 | 41.4 |
| the ties held high from vdd in place of the bench's supply | 12,351 | 75 | 45.3 |
| the reference and the clock in Norton's form | 3,574 | 0 | 12.9 |

## Cause
ngspice tests every voltage source's branch current, like a node, against abstol (1 pA) plus reltol
of the current. The balance deck's reference was a voltage source behind RSRC (100 Ohm) into a kit
buffer's gate, and the divider's clock an ideal voltage source into the divider's gates: between edges
both carry next to no current, so Newton had to settle ref_a to 1 pA x 100 Ohm (0.1 nV), and the
divider's input gates' charge to 1 pA, far below the node test's 1 uV. Whether it got there within
the step's iterations depended on the rest of the matrix: a seed's bias offsets made it fail, the
nominal's did not, and the same clock behind 100 Ohm made the nominal fail (35,026 iterations).
Loosening abstol mended it too, but it would loosen the test on vmeas's current, the figure itself.

## Fix (569c810, then the bench supply)
Both edge sources in Norton's form (::avrin::mmb::norton_source): the reference a current source of
its voltage over RSRC into ref_a with RSRC to ground (the same circuit, iref's PWL altered by the bench
as vref's was), the divider's clock a 4 GHz current source of vdd / RSRC with RSRC to ground: the clock
now has the reference's source resistance, where it had none. A current source has no branch current
to test. The ties (en, clr, m0 to m3) are the fixture's 1 kOhm: held high in Norton's form too, the
nominal's operating point (op_only, the bench's step 2) failed at all five shunts (singular-matrix
warnings in the counter's nodes, which the bench counts as a failure; the ties' form alone gave the
warnings, the two sources' did not).

The whole bench on 569c810 (signoff sim at tt, build/mm_full, as the run below: static phase 8.6477
ps, pump 16.94025 %, ring stops 0; 2,275 CPU-s, balance runs 1,393) showed what was left: seed 5's
balance run took 95 CPU-s where the others took 56 to 75 (seed 3's 102 ran shunted), and in batch (its
deck and last PWL) 22,272 iterations with 51 rejected steps. The bench supply vbench (vdd_b), which
fed only the reference's buffers, the logic's two inverters and the ties held high, carries their
leakage between edges, about 90 nA, and its branch test asks for 0.1 nA: seed 5's first 8.3 ns took
9,942 iterations and 21 rejected steps with it, 6,672 and none with those parts on vdd (and 6,675 and
none with abstol 1e-11 instead). Nothing in the balance deck reads a supply's current, so its kit
cells and ties are now on vdd and the deck has no vbench (head's BENCH argument; the pump's deck keeps
vdd_b). That also let seed 3 find its operating point without a shunt: on 569c810 its finding run had
failed at all five shunts and its balance had run whole with a 1 GOhm shunt on every node.

## Checked: single seeds (569c810 against 3815e78's bench, whose decks are 9894128's)
The bench's own balance run (its pump deck, then static_run: the finding run, the pipe-mode run and
its four balance points), seed by seed, from a driver outside the repository that sources each tree's
benches/mismatch.tcl; the header, netlist and band 11 / vlock 0.32523 V of 9894128's run at tt,
transistors; the nominal's .nodeset made by each tree's own step 2. One ngspice a run, two at once
(the old and the new side by side, or in turn in the same half hour), beside other work (load 5 to
7 on 8 cores). cpu_static_s is the bench's own count (the children's CPU over the deck, every try).

| seed | static phase, ps, before | after | moved | balance CPU-s, before | after |
|---|---|---|---|---|---|
| 0 (nominal) | 0.5748 | 0.5743 | -0.0005 | 27.8 | 26.3 |
| 10 | 1.1708 | 1.1311 | -0.040 | 60.9 | 58.3 |
| 12 | 3.6434 | 3.6515 | +0.008 | 63.7 | 57.6 |
| 17 | 1.4793 | 1.5061 | +0.027 | 67.6 | 60.3 |
| 19 | -3.5822 | -3.5800 | +0.002 | 305.6 | 59.5 |
| 13 | -1.2412 | -1.2710 | -0.030 | 249.0 | 60.7 |
| 6 | 3.5945 | 3.5874 | -0.007 | 160.0 | 63.9 |

Every "before" figure is the one that seed printed in 9894128's run. The moves (0.04 ps at most)
are within the 0.2 ps allowed and of the order of the balance pair's own resolution (the bench's
header: about 0.1 ps): the reference's circuit is the same, the clock's edge into the divider is
slowed by 100 Ohm times its few femtofarads (under 0.1 ps), and the runs now take other Newton paths.
Seeds 10, 12 and 17 had not stalled (about 60 CPU-s either way); 19, 13 and 6 had. With seed 10's
last PWL from t = 0 in batch, the new deck takes 15,203 iterations, 4,687 points and none rejected
(the nominal 15,581 and 4,691): the seeds' cost is now the nominal's steps at 2.2 times the cost an
iteration, the arrays' units. The ring deck has no such stall: seed 19's 8,905 iterations against
the nominal's 9,395 (9894128's decks in batch), 24.3 CPU-s against 13.5.

## Checked: the whole bench (a26c9d9; signoff sim signoff/avrin.toml mismatch --corner tt, build/mm_full2)
Transistors, AVRIN_MISMATCH_JOBS=2 and AVRIN_FIXTURE_SLOTS=2 (two ngspice at once), beside other work
(a load of 4.6 as the seeds started, 5 to 9 through the run, on 8 cores); against 9894128's `.ci/run`,
alone on the machine with four seed processes:

| figure | 9894128 | a26c9d9 | moved |
|---|---|---|---|
| static_phase_ps (the worst, seed 20) | 8.6064 | 8.6477 | +0.041 ps |
| icp_dev_pct (seed 5, down) | 16.94026 | 16.94025 | 0.00001 points |
| ring_stops | 0 | 0 | |
| nominal's static phase | 0.5748 | 0.5744 | -0.0003 ps |
| the bench's CPU (cpu_s) | 3,687 | 2,154 | -42 % |
| balance runs (seeds_cpu_static_s) | 2,675 | 1,309 | -51 % |
| rings, pump decks, the seeds' Tcl | 763, 12.7, 14.3 | 634, 12.0, 13.8 | |
| lock point (preset_cpu_s) | 208 | 173 | |
| wall | 1,593 s | 1,099 s | (2 seed processes against 4) |

A seed's balance run 55 to 83 CPU-s (before 68 to 371), the nominal 26.4 (30.0). Every seed's static
phase within 0.06 ps of 9894128's but seed 11's (-3.5340 against -3.3908, -0.143): its first stage's
+60 ps cycle was measured at +60.391 ps there and +59.935 here (its -60 ps cycle alike in both,
-59.864 and -59.878), so its second stage's pair sat 0.8 ps elsewhere (-12.275 / 3.463 against
-13.104 / 3.336 ps), and a pair's zero moves with its place by about 0.1 ps (the bench's header).
One seed of the 20 still runs its balance whole with a 1 GOhm shunt on every node, the pin's share
taken out (its finding run failed at all five shunts): seed 13 here (-1.2192 ps against -1.2412),
seed 8 in 9894128's run (-0.1651 there, -0.1090 here without one), seed 3 on 569c810. Which seed's
operating point fails moves with the matrix, as the iterations did; not mended.
The ring decks are unchanged: every seed's ring frequency equal to 9894128's.

## Tried, not kept: the counter cut to its output stage
The balance deck with the divider cut to the counter's clock buffer, its retiming flip-flop and its
output inverter (22 of the divider's 179 transistor instances, the netlist's own devices with their
draws), q2 and the terminal state t from edge sources of RSRC timed on the nominal's crossings (q2
0.0366 / 0.2763 ns, t 0.3407 / 3.8485 ns), on top of the fix above; the nominal only (a scratch
patch, not kept): the balance run 11.9 CPU-s against 26.3, but the figure 0.7469 ps against 0.5743
(+0.17) and fb's first edge 4.3 ps earlier (0.3142 ns against 0.3185): the buffer's ck and ckb had
lost the other four flip-flops' gates (16 of 1 fin each on each line). With 0.9 fF on each in their
place: 0.9289 ps (+0.35), fb's first edge 0.3213 ns, its balance points' charges 0.03 fC off the
whole divider's line at -8 ps. The balance follows fb's edge at a few tenths of a ps, and a lumped
load is not the four flip-flops' gates; the whole divider stays. Not tried: the four flip-flops kept
whole as the clock's load (64 instances more), on seeds 10, 12 and 17.
