# The model bench's divider run: its operating point singular with the clock's sines at their crossing

Seen: the model bench's divider run (benches/lib/model_blocks.tcl, deck_div: out_buffer and divider
at M = 8 on two antiphase sines at 4 GHz through 750 Ohm, vbn from bias_cgm, the counter's state set by
.ic as benches/unit/divider.sp sets it) stopped at its operating point at tt with every node shunt that
the fixture tries (1e8 to 1e10 Ohm): "singular matrix: check node n.xdiv.x2.n55#t" (a device node of
the counter). Transistors, the schematic; run by hand through the bench's procedures, 2026-12-19.

Cause: both sines started at their common mode (phase 0 and 180 degrees), so the buffer's inputs were
equal at the operating point: its CMOS output sat near mid rail, between its two states, and with it
the divide-by-2's clock, whose dynamic nodes then have no unique DC solution. (benches/unit/divider.sp
starts the same way but biases vbn with an ideal diode, not bias_cgm; it converges there.)

Fix (deck_div): the sines start at their peaks (phase 90 and 270 degrees): the buffer's inputs are
0.28 V apart at the operating point, its output at a rail, and the operating point converged at the
first shunt (1e9 Ohm). The delay is each divided edge's time from its own clock edge (the divided edges
after 2.5 ns), so the sines' starting phase does not enter it.
