# The loop bench's divider deck ran with a node shunt at tt

## Seen
`.ci/run` on a clean clone of d69e777 (transistors): the loop bench's model part at tt printed "note:
m_div: operating point with a node shunt of 1e9 Ohm". Its start from the finding run's voltages had
failed twice ("Transient op failed, timestep too small; trouble with node xdiv.x2.c0" with the
divider's nodes held, then with every node held), so the divider's delay was measured with a 1 GOhm
shunt on every node, which a figure must not carry. At ss_hot the same deck started without a shunt.

## Cause
The deck (benches/lib/model_blocks.tcl, the out_buffer and divider at 4 GHz) guesses its counter's
state with a .nodeset of the flip-flops' nodes. ic_lines, which writes the start, left every node that
the deck sets itself, .ic or .nodeset, to the deck: so the counter's nodes were left to the deck's
guess (0 or vdd) while the rest of the divider, held, sat at the finding run's voltages, which that
guess had led to, but not at them. The held divider and its guessed counter did not agree, and the
operating point from there failed.

## Fix
ic_lines (benches/lib/fixture.tcl, commit b3455d3): a held node that the deck guesses is held at the
finding run's value; a node that is solved keeps the deck's guess, and a deck's own .ic stays the
deck's. From that CI run's finding listing, the deck with its counter held ran without a shunt
(22 CPU-s), the divider's delay 57.26 ps against 57.25 ps with the shunt; with the counter left to the
guess, as before, it failed again. tests/test_op_start.tcl holds both cases. The decks that give a
.nodeset inline are this one and the PLL and mismatch decks' reference chain (top-level nets, which
are solved, so unchanged).
