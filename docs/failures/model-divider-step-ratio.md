# The loop bench's divider deck at N = 10, ff_cold: an ngspice error on the way voided the run

Seen: `make ratios RATIO_RUNS=10:ff_cold` on f56c87e (transistors): the loop locked (band 0, settled at
92 ns, wander 0.289 ps, static phase 0.601 ps) and the model ran beside it (model gap 1.28 %), but
`signoff sim` failed the bench: "the command of bench loop_n10 printed: m_div: the run from the finding
run's voltages, the held blocks' nodes held: ngspice failed on m_div.sp: doAnalyses: TRAN: Timestep
too small; time = 1.33524e-09 ... trouble with node xb.sn". The deck then failed its operating point
without a shunt ("Transient op failed") and at 1 GOhm (singular matrix), and ran at 10 GOhm: t_div 45.54
ps. An ngspice error printed on the way voids the run, whatever try served at the end.

Cause: the divider deck's largest step is a 50th of its clock's period (DIV_STEPS). At N = 16 that is
5 ps, the loop bench's own; with the clock at N x 250 MHz (set_ratio) it became 8 ps at 2.5 GHz, and
the ASAP7 divider and bias at ff_cold did not start on that step.

Fix (benches/lib/model_blocks.tcl, DIV_TMAX): no step longer than 5 ps, the loop bench's. The same deck
at 5 ps (job_div alone at ff_cold, M = 5, in a scratch folder of the run's header and netlist) served at
its first try, t_div 43.75 ps, spread 0.12 ps. At N = 16 and above the step is as before (5 ps, 4.44 ps
at N = 18): the N = 16 decks are unchanged.
