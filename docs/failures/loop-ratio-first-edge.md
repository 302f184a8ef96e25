# The loop bench at N = 10: the pre-run's first divided edge 0.4 ns inside its limit

Seen: the loop bench at N = 10 at tt (`make ratios RATIO_RUNS=10:tt` on 92f3142, transistors), its
pre-run found the divided clock's first rising edge after hold's fall at 11.6 ns; the pre-run gives up
at FIND_MAX, 12 ns, with "the ring or the divider did not start". At N = 16 the same edge came at 7.3
ns (the .ci/run of d4e15a0, tt) and at N = 18 at 6.5 ns (the same sweep's run at N = 18, tt).

Cause: FIND_MAX was set for the ring at 4 GHz. The counter's first terminal count comes within 15 of
q2's periods from any start state (div_counter.md), and a q2 period is two of the ring's: 7.5 ns at
4 GHz, 12 ns at 2.5 GHz. At N = 10 a start state a few counts further from the terminal count than this
one would have stopped the bench before its main run.

Fix (benches/lib/pll_run.tcl, find_max_at): below N = 16 the search is longer by 15 q2 periods of the
slower ring (16.5 ns at N = 10, 14.5 ns at N = 12); at N = 16 and 18 it stays 12 ns, so the sign-off's
bench writes the same decks. The model's find run (benches/lib/model_blocks.tcl, find_length) is
lengthened by the same rule. The N = 10 run recorded in the datasheet ran before the fix; its main run,
which does not depend on the limit, is unchanged by it.
