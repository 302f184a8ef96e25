# The mismatch bench: a seed's balance deck finds no operating point from zero

## Seen
The mismatch bench's first run (signoff sim signoff/avrin.toml mismatch --corner tt --out
build/w_h4/r1, on 6d5b88c with the tree's changes that landed as f7814a0 and e576a33: operating points
without a shunt in the run, the pump and bias as m-arrays; transistors): seed 7's balance deck (bias, pump, PFD, reference buffers, divider: 392 transistor
instances with offsets) failed every try of the operating point: the five finding runs (straight to
source stepping, 1 to 0.3 GOhm) and the five shunted runs (gmin stepping, then source stepping, then
"Transient op failed, timestep too small", every node at nan). The bench would have failed on it (a
seed that does not simulate is an error); the run was stopped with seeds 0 to 6 done.

## Cause
As for the PLL deck at a mismatch seed (its own failure note): Newton's first iterations from zero go
to nan, and the homotopies start from there. The seed's circuit has an operating point: the same deck
with the nominal's node voltages as .nodeset converged at 1 GOhm by plain Newton (ngspice 45, this
machine).

The second run (the same command with --out build/w_h4/r2, on 2773d31 with the same changes, the nominal's .nodeset in
the balance and ring decks): seeds 12 and 13's pump decks (bias and pump, 184 transistor instances)
were refused at all six tries, although each try's operating points had converged: ngspice printed
"Warning: singular matrix" for its first iteration and then converged by gmin stepping, and the
batch run's judge (benches/lib/ngspice.tcl) counts that line as a failure.

## Fix
benches/mismatch.tcl: before the seeds, the nominal balance and ring decks are cut to their operating
point and run at the fixture's shunts in turn; their node voltages become .nodeset lines that every
seed's deck of that kind includes (a .nodeset starts the search there and is then released, so each
seed's point is its own); the pump's deck takes the bias's and the pump's nodes of the balance deck's
listing. Seeds 12 and 13's pump decks then served at their first try, with no shunt (73.69 and
66.07 uA up, 72.09 and 64.07 uA down, against 52.03 and 52.02 without offsets).

In the same second run, seeds 18 to 20 stopped at once ("the nominal's node voltages
nominal_icp.nodeset can't be read"): each seed's process sources benches/mismatch.tcl when it starts,
and the tree's bench had changed to 8e0e798 (which reads that file) after the run's own start on
2773d31 (which does not write it). A bench run's seeds run the tree as it is when each starts: the tree
must not change under a run.
