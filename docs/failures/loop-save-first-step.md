# Loop bench: a run in steps kept every vector despite its .save

## Seen
A toy deck in ngspice 45's pipe mode (an RC and two sources, `.save` of three of its vectors), run in
steps by benches/lib/ngspice.tcl's advance: `display` after the first halt listed every vector of the
circuit, not the three saved. The same deck with `stop when` and `run` issued directly kept the three.

## Cause
advance clears the breakpoints before it sets the next (`delete all`), and ngspice keeps a deck's
`.save` lines in the same list as its breakpoints (`status` shows them as entries 1 .. n): the first
advance removed them before the run had started, so the analysis kept everything. Deleted after the
run has started they no longer change what it keeps.

## Fix (benches/lib/pll_run.tcl, first_step)
The first halt of every run in steps (the loop bench's pre-run and main run, the mismatch bench's main
run) sets its breakpoint and starts the run itself, leaving the saves in place; the later halts go
through advance as before. The decks save only the vectors that the bench reads (SAVED): the main run's
record of a 31 ns hand run at tt was 1.27 MB (about 14 MB for a 330 ns run, against 1.6 GB with every
vector).

## Met with it
In a shortened hand run (AVRIN_SETTLE_NS of 4 ns) the deck's end came at the first halt's time, and
first_step took the run's end for a failure ("the main run did not halt"). A run that reaches its end
before the first halt now ends there, as advance's does.
