# Loop bench at ss_hot: the main run's divider started in another state than the pre-run's

## Seen
In a `.ci/run` on a clean clone of bcd106a (2026-12-22, stopped by hand once the cause was read), the
loop bench at ss_hot started its main run 1.9 ns off: the phase error of its first cycles was -1900 to
-1570 ps, not the 100 ps step; the loop pulled it in through a large swing of C1 (-197 mV/us) and at
296 ns still sat at +78 ps, C1 drifting +13.5 mV/us. tt and ff_cold ran as designed (settled at 60 and
76 ns in the loop bench runs made while designing it and at tt in that CI run). The pre-run had found the divided clock's first edge
at 7.557 ns and placed the reference's first edge 100 ps before it at the PFD.

## Cause
The bench's step rests on the pre-run and the main run being one run up to the reference's first edge.
Since ec01d29 the main run started C1's node n1 0.0275 mV away from the pre-run's start (the compensation
of hold's drag on C1 through its switch on n1), and that alone was a different deck for the operating
point's finding runs. At ss_hot both finding runs failed at a 1 GOhm shunt and served at 10 GOhm, and
they found two states of the divider's counter (xpll.xdiv.x2): in the pre-run's its flip-flops' nodes
sat at 0.326 V, about vdd / 2 (c0, c2, f0_ma, f2_mf ...), in the main run's at the rails (0.665 V and
0 V). Read in the two runs' start files, pll_pre.ic.used and pll_main.ic.used: every node that differs
by more than 40 mV is in that counter. The divided clock's first edge then came where the pre-run did
not put it.

## Fix (benches/lib/pll_run.tcl, main_run_found)
The pre-run is made twice: the first from the bench's start measures C1's move (as before), the second
starts C1 that far the other way, exactly as the main run does, and finds the divided edge that the main
run compares first. The main run's deck is then the second pre-run's up to the reference's first edge,
operating point included. The second pre-run's line prints C1's residual at the PFD's first reference
edge. Cost: one more pre-run a corner (about 50 to 80 CPU-s).

## After
The `.ci/run` on a clean clone of 9894128 (2026-12-22, SIGNOFF PASS): at ss_hot the first pre-run found
the divided edge at 7.557 ns, the second (from the compensated start) at 5.558 ns, and the main run's
first cycle read +100.3 ps; C1 sat -0.0022 mV from its start at the PFD's first reference edge; settled at
60.1 ns, wander 0.391 ps, static phase 1.14 ps. tt and ff_cold: the two pre-runs found the same edge
(7.283 and 7.288 ns), settled at 60.0 and 76.0 ns.

## The main run's start taken from the second pre-run (commit 356d916)
The main run found its operating point afresh (its own finding runs, then its start from them), though
its deck is the second pre-run's up to the reference's first edge. In the `.ci/run` of 9894128 and in
`signoff sim` of the loop bench on a54b561 (transistors) the two runs' finding decks differed in the
reference source's delay alone (no effect at t = 0) and their starts (pll_pre.ic.used, pll_main.ic.used)
were the same at every node at tt, ss_hot and ff_cold. Now the main run starts from the second
pre-run's start (run_shunted's try "start FILE"), with its own finding runs only as the fallback where
that start fails, so the two are one run by construction, not by the finding runs agreeing; and a pre-run
after the first takes first the finding runs' shunt that served the one before ("free R": at ss_hot in
9894128's run every finding run at 1 GOhm failed and 10 GOhm served). The saving is small: the main
run's finding run took 2.4 and 2.6 CPU-s at tt (its deck from a54b561's run, run twice alone), and in
9894128's run at ss_hot each failed finding run about 9 s of wall. On 356d916 the bench at tt,
ss_hot and ff_cold (signoff sim, transistors) gave every figure of a54b561's runs to every digit (vpre,
the first divided edge, first_error_ps, settle_ns, wander, static phase, fout, spur, power, duty,
model_error_pct), with no finding run for pll_main; the crossed pump's fault at tt (its patch on a clone
of 356d916) slipped at 108.05 ns, as in 9894128's fault run.

## Not done: the pre-runs folded into the main run
A main run that halts at its own first divided edge E and only then places the reference can't compare
E: the reference's first edge must reach the PFD PHASE_STEP before E, from a clear PFD, and E is known
only once it has passed; comparing the next divided edge instead leaves an edge at the PFD alone after
hold's fall (dn on until the reference comes), the start this bench was built to avoid. Placing the
reference from the first pre-run's E instead, and checking E at the main run's first halt, fails where
the two starts' finding runs find other states of the counter: in 9894128's run at ss_hot the two
pre-runs' edges were 7.557 and 5.558 ns (above), and such a main run would have to be thrown away at its
first halt (t0 + 17 ns: some 24 ns of run, about 70 CPU-s at 3 CPU-s a ns) and made again. The second pre-run costs about
20 to 26 CPU-s a corner (pre_cpu_s, both pre-runs, 43 to 52 CPU-s in the runs on a54b561 and 356d916),
so the fold would save about that where the states agree and lose more where they do not.
