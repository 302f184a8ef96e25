# The model bench's PFD-and-pump deck stopped at ss_hot on the new pump

## Seen
In the `.ci/run` of 25961a6 (clean clone, transistors) the model bench at ss_hot failed its block runs:
m_pfd (the PFD and the charge pump, ref and fb aligned, the pump's pin held at vmid by an ideal source)
stopped at 6.9875 ns, where ref and fb fall together, with "Timestep too small ... trouble with node
vout#branch". No model row at ss_hot was measured. The same deck at tt and ff_cold ran. The pump is that
of ef6be5b (the source on vbp, wider switches, the sink of 36 units).

## Cause
Not found in full. The deck's pin is held by a voltage source alone, whose branch current (the pump's
current and the switches' charge) is the only unknown at that node; at the inputs' joint falling
breakpoint ngspice's step control failed on that branch. Pulling fb's falling edges 10 ps earlier (so
that the two sources do not break together) did not help (the same stop).

## Fix
The pin held through 1 Ohm (benches/lib/model_blocks.tcl, deck_pfd; the wire between the pump and a
filter has more): the copy of that run's ss_hot deck with it ran to its end (8 ns), and the same change in
copies of the tt and ff_cold decks of that CI run moved the charge over the judged cycle from -0.09635 to
-0.09640 fC (tt) and from -0.05315 to -0.05325 fC (ff_cold): 0.05 and 0.19 %. Scratch copies in a folder
outside the repository, transistors, 2026-12-21.
