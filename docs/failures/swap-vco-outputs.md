# Swap run 6: no operating point with the behavioural vco driving the transistor out_buffers

**Seen.** Swap run 6 of docs/swap.md (loop bench, tt; every block transistors but the vco,
which is model/bhv_vco.sp) stopped in its first pre-run: "Transient op failed, timestep too
small" at every node shunt the bench tries (1e9, 1e10, 1e8, 3e9, 3e8 Ohm); dynamic and true
gmin stepping and source stepping all failed; ngspice named node ref_a. Run 5 (the same deck
with the behavioural out_buffers) converged at the first shunt.

**Cause.** The behavioural oscillator's outputs were ideal voltages (Verilog-A voltage
contributions straight onto outp and outn). In copies of the failed deck (build/op6, scratch):
the starting phase at the operating point (phi0 = 0.25, outputs apart instead of equal), no .ic
on outp and outn, and no .nodeset on the reference chain each still failed the same way; 750 Ohm
in series with each output (the ring stage's load resistor, the source resistance of the
transistor ring's outputs) converged, by source stepping, and the divided clock then first rose
at 7.06 ns, as in the all-transistor pre-run. Why ngspice named ref_a was not found.

**Fix (model/bhv_vco.sp).** The outputs now come through rout = 750 Ohm x rscale. Loaded by the
behavioural out_buffer (no input current) and the wire capacitance (0.15 fF, 0.1 ps) this changes
nothing, so swap runs 0 to 5, made before the fix, stand; run 6 was run again with it.
