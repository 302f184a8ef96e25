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
