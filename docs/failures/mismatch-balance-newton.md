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

## Fix
Both edge sources in Norton's form (::avrin::mmb::norton_source): the reference a current source of
its voltage over RSRC into ref_a with RSRC to ground (the same circuit, iref's PWL altered by the bench
as vref's was), the divider's clock a 4 GHz current source of vdd / RSRC with RSRC to ground: the clock
now has the reference's source resistance, where it had none. A current source has no branch current
to test. The ties (en, clr, m0 to m3) are the fixture's as before: with the ties held high in Norton's form as
well, the nominal's operating point (op_only, the bench's step 2) failed at all five shunts
(singular-matrix warnings in the counter's nodes, which the bench counts as a failure; the ties' form
alone gave the warnings, the two sources' did not).

## Checked
(to be filled in with the runs below)
