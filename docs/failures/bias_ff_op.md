# ngspice's DC operating point failed at ff_cold in decks holding bias_cgm

Seen: `.op` and `.ac` of some decks holding bias_cgm stopped at ff_cold (FF, 0.735 V, -40 C): dynamic
gmin stepping stalled (at gmin = 1.46e-12 S, just short of its 1e-12 target), true gmin stepping and
source stepping failed, "Transient op failed, timestep too small; trouble with node xb.na", every
node NaN. The loop filter bench's AC run was one; a deck with one bias on and a second one off
(en low) was another. The same bias with en high alone converged at ff_cold, and so did the bias with a
charge pump and loop filter on its outputs in some decks and not in others, after changes (order of
the lines, a 1 kOhm in series with a source, reltol) that do not touch the circuit.

Cause: nodes whose only DC path is the leakage of transistors that are off. At FF and -40 C that
leakage is a pA or less and its conductance about 1e-11 S or less, the size of gmin itself, so the
solver's continuation in gmin has nothing to hold those nodes by. Found with decks that keep one
piece at a time (run at ff_cold, not kept):
- bias_cgm with en low: vmid (the diode N11 carried only N12's leakage: 0.667 V), sl (the OTA load's
  source between the diode N28 and the open N30: 0.697 V) and sm (between N20 and N21, both off).
- loop_filter with hold low: in, vctrl and n1, tied only to the open hold switches (about 2e-11 S,
  and their current is zero near 0.15 V, not at vmid). With an ideal source in place of the bias's
  vmid the filter failed the same way, so the node that ngspice names (xb.na) is only the first NaN.
The bias with en high has no such node: every node sits on a conducting device.

Fix, in the circuits (no solver option was changed):
- bias_cgm: N35 (pmos, gate en) ties vmid to vdd and N36 (pmos, gate en) ties sl to vdd while en is
  low; N21 (gate na) now sits on vdd with the enable switch N20 below it, so that N21 holds sm at vdd
  when en is low. None of them conducts with en high; the off current moved from 3.7 / 90 / 0.55 nA to
  3.8 / 90 / 0.67 nA (tt / ss_hot / ff_cold); the bias's other figures are as before (the vbp
  settling figure's measurement was corrected at the same time, see bias_cgm.md).
- loop_filter: R4 = 100 MOhm from vctrl to vmid gives in, vctrl and n1 a DC path. 1 GOhm was
  enough for the filter's own leakage, but with the pump's sink-matching loop in place the idle
  pump's leakage falls as its output rises (a negative conductance of about 2e-9 S at tt), and the
  operating point of bias, pump and filter then failed at tt (gmin stepping stalled at 1.8e-10 S).
  100 MOhm costs 2 nA at 0.2 V from vmid, 0.08 ps of static phase error against 100 uA.
Now the .op converges at tt, ss_hot and ff_cold in the bias bench (a copy alone and a copy with a
charge pump and loop filter on vbn, vbp, vmid), in the loop filter and charge pump benches, and in
the decks that failed before. ngspice's first plain Newton iteration from zero still goes to NaN at
every corner (the model has no voltage limiting) and gmin stepping then converges: that part is
numerical and is left to the solver.
