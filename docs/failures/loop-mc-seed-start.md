# loop_mc: every seed stopped before its loop ran (a run's start file read before it was written)

## Seen
`make loop_mc` on commit cd0d28c (tt, transistors, each seed's own band and preset on fixture decks
run on that seed's PLL devices): all five seeds stopped at their first fixture deck, the bias's vmid,
with "mismatch: the deck includes .../seed_K/vmid.ic, which can't be read". On 2395993, with that
mended, seeds 2 and 5 ran their band search, preset and reference path (band 11 both), then stopped at
the PLL's pre-run: "the deck includes .../seed_K/pll_pre.ic, which can't be read"; seeds 1, 3 and 4
were stopped by hand on the way there.

## Cause
run_shunted starts a deck without a shunt from a finding run's node voltages: it writes the deck
with an "ic FILE" setting, whose options lines include FILE, and writes FILE after the deck (then once
more with every node held). Both of the seed's deck writers read every include of the text that they
are given: ::avrin::mismatch::onto (the fixture decks on the seed's copies) and ::avrin::mismatch::apply
(the PLL deck flattened with the seed's offsets) refuse an include that can't be read. The short
mismatch bench had met this before and stood its options lines aside in its own deck writer; loop_mc's
writers did not.

## Fix
- onto leaves an include that can't be read as it is (commit 2395993; a test with an include not yet
  written). A deck that then lacks the file fails in ngspice, on "Unable to open".
- apply_aside (benches/lib/mismatch.tcl): apply with the deck's options lines stood aside and put back,
  one procedure now for the mismatch bench's decks (their deck writer's copy of it removed) and
  loop_mc's PLL decks (commit a1ab20f; tests: the include refused by apply alone, the lines back in
  place once, the same netlist as apply's, lines the deck lacks refused).
