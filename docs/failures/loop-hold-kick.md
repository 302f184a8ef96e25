# Loop bench: hold's release kicked vctrl by up to 15 mV

## Seen
In the CI run of b1a8d1b the loop bench printed start_vctrl_mv -15 / -13 / +4 mV at tt / ss_hot /
ff_cold: vctrl against the preset when the first reference edge reached the PFD, 2 ns after hold fell.
The kick is a frequency error of about 0.9 % at tt for the tens of ns that vctrl takes to come back
(through R1 and C2), a phase disturbance of the size of the step itself at the start of the response.

## Cause
Not the switch's charge injection at hold's edge, nor the PFD's clear: hold's switch (cells/loop_filter.sch,
N3/N4 on vctrl, N5/N6 on the pump's node) ties vctrl and the pump's node to vmid for as long as hold is
high, and the bench kept hold high from the operating point until 2 ns before the first reference edge
(about 5 ns at tt), while C1 kept its preset behind R1. vmid is tens of mV from the preset (0.3463 V
against 0.3837 V at tt, -37 mV); the kick followed vmid - vpre in every run recorded
(docs/failures/loop-preset.md: 0.58 of it at tt, 0.59 at ff_cold), which charge injection would not.
A hand run on the bench's own deck (tt, transistors, /tmp decks of this change's pll_run.tcl, vpre
0.3837 V) with hold falling at 0.3 ns: vctrl was already 5.0 mV below the preset at 0.3 ns (its node
is small: C3 and the varactors) and the pump's node 0.9 mV; C1 moved 0.01 mV.

## Fix (benches/lib/pll_run.tcl, main_run_found; the circuit unchanged)
Hold falls at 0.3 ns (HOLD_MIN), as soon as the operating point is made, instead of 2 ns before the
first reference edge. The PFD is clear from the operating point on and then sees no edge until the
reference's first: a pre-run of the main run's own deck, with the reference low and the same hold,
halted every 0.25 ns (pipe mode), ends at the divided clock's first rising edge after hold's fall, and
the main run, the same deck from the same start, places its reference's first edge PHASE_STEP ahead of
that divided edge. Up to the reference's first edge the two runs are one, so that divided edge is where
the pre-run found it. In the hand run above: start_vctrl_mv -1.05 mV, start_charge_mv -0.01 mV, the
first cycle's error 100.8 ps for the 100 ps step; the pre-run took 7.3 ns and 65 CPU-s (the 12 ns
pre-run before it took about 130).

Tried first: the pre-run folded into the main run (the reference and hold set by `alter` of their
sources at a halt of the main run once the divided clock's first edge was seen). Hold then has to stay
high until that edge is seen, 7.3 ns at tt, longer than before, and the drag grows with it. The cure
needs hold to fall before the first divided edge, which only a run up to that edge can place; so the
pre-run stays, shorter and cheaper.

Left: about 1 mV of kick at tt, drawn in the 0.3 ns of hold (about 6 fC from vctrl and the pump's node
into vmid). Its share of the slow mode is small (the slow mode's left eigenvector weighs the pump's node
about 250 times less than C1: equivalent to under 0.01 mV on C1); the model beside the transistors has
the same hold, switch and vmid port, and makes the same kick.
