# Flow fault tried: the hold margin left out of flow/config.mk, no row moved

**Seen.** A planted slip for the layout's fault: flow/config.mk without `HOLD_SLACK_MARGIN = 20` (the
line and its comment deleted, so the repair takes the flow's default margin, 0), tried in a clone of
commit f349d4f by `signoff sim signoff/avrin.toml flow --corner tt -j 1`, on one core beside the
wire2x sign-off run. The post-tree repair found 10 hold endpoints below 0 (worst -44.5 ps, the removal
check of the ref_clk domain's reset synchroniser, u_rst_ref.meta_n, from rst_n), inserted 10 hold
buffers and ended at +5.7 ps; the global-route repair found none. The routed layout then read setup
0.454 ns slow and 0.7261 ns fast, hold 0.0214 ns slow and 0.0054 ns fast (the same removal check,
rst_n through three hold buffers), derate 5 %, 0 route violations, 1011 cells: every flow row met
(889 s wall, 667.5 s CPU). The clean flow (the faults check's clean run on 9e7a4ac, the same rtl/
and flow/) read hold 0.0513 ns slow and 0.0191 ns fast, 1039 cells.

**Cause.** The repair inserts whole buffers, each about 11 to 14 ps at the fast corner, so with no
margin it still ends a few ps above zero (5.7 ps here), and the routed layout's own timing is within
about 0.3 ps of the repair's last estimate on this block. Leaving the margin out costs 14 ps of hold
slack at the fast corner but does not make it negative.

**What was done.** Not kept as the layout's fault: a planted slip must turn a met row into a missed one.
The margin stays at 20 ps in flow/config.mk.
