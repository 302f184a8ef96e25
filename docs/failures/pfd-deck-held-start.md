# The PFD-and-pump deck from a held start stopped, and its message voided the loop bench at ss_hot

Seen: in `.ci/run` on a clean clone of 5a5886f (2026-12-20, transistors), the loop bench at ss_hot ran
its main run whole and printed every figure (wander 6.64 ps, static phase 2.53 ps, model_error_pct
3.91), but the sign-off gave lock_corners, static_phase_error, output_frequency, reference_spur and
model_agreement no value at ss_hot: "the command of bench loop printed: m_pfd: the run from the finding
run's voltages, the held blocks' nodes held: ngspice failed on m_pfd.sp: doAnalyses: TRAN: Timestep
too small; time = 6.9875e-09, timestep = 2.5e-24: trouble with node vout#branch". The model part's
PFD-and-pump deck (bias, PFD and pump, the pump's output held at vpre, 0.3034 V) had stopped at a
falling reference edge when started with the PFD's nodes held at the finding run's voltages; the next
try (ngspice's own operating point, commit e9fe52f) ran it whole, but an ngspice error in a bench's
output voids its run for the sign-off, whatever came after it.

Cause: the start, not the circuit. The same deck ran whole from ngspice's own operating point and from
the finding run's voltages with no node held (every node a .nodeset); held with the PFD's nodes or
with every node, it stopped at the same time (the deck of that run, rerun here). The PFD's nodes were
held because a PFD beside the divider and the kit cells has latched nodes with no DC path; alone in a
deck with its bias and pump it needs no holding.

Fix (e7bfcff, benches/lib/fixture.tcl held_prefixes): a PFD with no divider and no kit cell beside it
is not held; its nodes are solved from the finding run's guess. The twelve PFD decks of that run (the
loop bench's model part and the model bench, m_pfd, m_wide_coarse and m_wide_fine at tt, ss_hot and
ff_cold) all ran whole that way, the pump's charge in their second reference cycle within 1e-5 of the
held start's (the first cycle, still in the bias's start, within 1 %). Decks with a divider or a kit
cell (the PLL, the fixture, the reference path, the mismatch bench's balance deck) start as before.
Run again on e7bfcff in a clean clone (signoff sim, transistors): the model bench at tt and ss_hot gave
the figures of the .ci/run above to the digits printed (bw_mhz 7.5913 at tt, bandwidth 4.8473 to
7.7521 MHz, peaking 1.2790 dB and cold start 3.563 us at ss_hot); the loop bench at ss_hot gave every
row a value, met, the same figures (wander 6.644 ps, static phase 2.533 ps, fout 42.09 ppm, spur
-75.53 dBc, model_error_pct 3.914), with no failed try in its output. The model bench at ff_cold and
the loop bench at tt and ff_cold were not run on e7bfcff.
