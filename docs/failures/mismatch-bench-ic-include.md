# The mismatch bench's offsets read an operating point's file before it was written

## Seen
The mismatch bench's seed 1 (its balance deck, tt, transistors, the pump and bias as single devices
as before e576a33, one seed's process run alone with the sign-off's header and cells): the seed stopped with "mismatch: the deck includes
SEED_DIR/static.ic, which can't be read", after the operating point's finding runs at 1 and 10 GOhm
had failed and the one at 0.1 GOhm had served. Seed 0 (no offsets, so no offsets' writer) ran through.

## Cause
::avrin::fixture::run_shunted (as the tree held it then) asks the deck's writer for the run's text
with the setting {ic FILE}, whose options lines include FILE, and writes FILE (the finding run's node
voltages) only after that. ::avrin::mismatch::apply opens every file a deck includes, to learn whether
it holds subcircuits, and refuses one it can't read.

## Fix
benches/mismatch.tcl, mm_deck: the options lines that ::avrin::fixture::op_options gives stand aside
(a placeholder line) while the offsets are applied, and go back in place of it afterwards; a deck that
lacks them, or loses the placeholder, is an error. The offsets' netlist is the same, as the options
lines hold no subcircuit.
