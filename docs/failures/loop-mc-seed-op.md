# The PLL deck's operating point fails at a mismatch seed

(The per-seed presets and the keyed offsets this note names, and its fix's retry, are held back from
this tree with commit 77bd7eb, reverted in 9ea4519; the failure is the circuit's operating point under
mismatch, and stands for the mismatch run on any form of the bench.)

## Seen
The mismatch bench's seed 1 (its pre-run deck, the whole PLL with hold high, tt, transistors, offsets
keyed by instance path; one seed's process run under signoff sim): the operating point failed at all
five node shunts (1, 10, 0.1, 3 and 0.3 GOhm). Dynamic and true gmin stepping and source stepping
failed, then "Transient op failed, timestep too small", with every node at nan in the last iteration.
The same deck (at 0.3 GOhm, as in every variant below) with no offsets converged (by source stepping, as the nominal PLL deck does at tt,
ss_hot and ff_cold in the CI run of 622a277). With the offsets of one block alone (bias, pump, PFD,
vco, out_buffers, divider, loop filter or the bench's kit cells) it converged; with the offsets of
every block but the pump, or but the divider, or but the kit cells, it converged too; with those of
every block but the bias, the PFD or the vco it failed. Without the .ic that pushes the ring (outp at
vdd, outn 0.3 V below) it converged, at vbn 0.511 V, vbp 0.063 V. itl1 500, itl6 200, gminsteps and
srcsteps 50, KLU, gmin 1e-11, and a .nodeset of the bias's three levels did not help.

## Cause
Not found in full: the deck's operating point already needs source stepping with no mismatch, and
where ngspice's first plain Newton iteration from zero goes to nan, the homotopies that follow it
start from there. With `.options noopiter` (straight to gmin and source stepping) the same deck
converged at 0.3 GOhm, to the same bias levels as without the ring's .ic; at 1, 10, 0.1 and 3 GOhm
it failed even so (singular matrix at the divider's xdiv.x2.n79 at 0.1 GOhm).

## Fix
benches/lib/fixture.tcl, run_shunted: once every shunt has failed as written, each is tried again
with `.options noopiter` after the deck's title. A deck that passes as written runs as before. Seed
1's pre-run then started (noopiter at 0.3 GOhm, its tenth try; tests/test_fixture_deck.tcl tests the
order of the tries on a stand-in run). That it succeeds at only one shunt of five says the deck's
operating point stays fragile under mismatch: a seed that fails all ten tries fails the bench.

## Met again on the present circuits (make loop_mc on a1ab20f, 2026-12-21)
Seed 3 (band 10, preset 0.3626 V): the finding runs of its fixture decks and of its PLL pre-run and main
run failed at all five shunts (source stepping stalled with the supply at 0.30 V; `.options noopiter`
is now the finding runs' own, with source stepping alone), so they ran with a node shunt in the run, and
the loop's figures at that seed carry its current. The same PLL finding deck at band 11 and 0.327 V (the
same die) converged; at band 10 with 0.327 V, or band 11 with 0.3626 V, it did not; gmin stepping, fixed
source steps (40), itl1 and itl6 at 400, a transient operating point (optran 100 ns) and a .nodeset from
the converged neighbour all failed. With the offsets of one block at a time set to 0 (copies of that
finding deck, transistors, not kept) it converged only without those of the divider's out_buffer
(xpll.xbuf_div; the clock's out_buffer, the bias, PFD, pump, vco, divider and kit cells: no). The
out_buffer holds two weak cross-coupled inverters (cells/out_buffer.md), a latch, whose offsets bend
the homotopy's path at low supply: a solver's trouble, not the circuit's at its supply.

Tried and not kept (commit 5fe656e, reverted in the commit after it): a seed's finding run that failed at
every shunt was made on the nominal circuit (the same deck without offsets: node names are instance
paths, the same in both), and its voltages started the seed's own run without a shunt (the held blocks
held and the rest solved, which failed, then every node held). A run of seed 3 alone on it (AVRIN_MC_SEEDS=3,
a design run, stopped at 152 ns) started every fixture deck and the PLL's so, found band 11 (band 10
in the recorded run, whose fixture ran with a shunt) and a preset of 0.3106 V, but its loop did not
lock: the phase error grew by about 5 ps a cycle, to -205 ps at 152 ns, and C1 ran down at -33 mV/us
and faster. A start with every node at the nominal's voltages holds nodes that move slowly (vbn behind
its filter, the varactors' common-mode nodes behind 2 x 200 kOhm) away from the seed's own, and the
fixture's frequency and the loop's start are then not the seed's. So in the recorded run seed 3's loop
ran with a node shunt of 0.3 GOhm in the run, and its figures carry that shunt's current; the seed's
own operating point is still to be found.
