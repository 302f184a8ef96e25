# Flow fault tried: a placement density of 0.95, no route markers

**Seen.** A planted slip for the layout's fault: flow/config.mk with `PLACE_DENSITY = 0.95` in place of
0.55 (the core still at 40 % utilisation), to leave detailed-route markers. Tried in a clone of commit
6a11707 (rtl/ and flow/ as at f349d4f) by `signoff sim signoff/avrin.toml flow --corner tt -j 1`, one core, beside the wire2x sign-off
run. Global placement met 0.95 (timing-driven target 0.951) with no routing overflow; the post-tree
repair found 23 hold endpoints under its 20 ps margin and inserted 31 hold buffers. The detailed router
read 209 violations after its first pass, then 5, 5 and 0 (176, 2 and 0 in the margin-left-out try at
0.55, docs/failures/flow-fault-no-hold-margin.md). The routed layout read setup 0.3859 ns slow and 0.6975 ns
fast, hold 0.0545 ns and 0.0196 ns, derate 5 %, 0 route violations, 1031 cells: every flow row met
(883 s wall, 826.5 s CPU).

**Cause.** The block is small (about 1,000 cells in a 20.9 um square die): packed to 0.95 it still has
the routing room of the whole core above it, and the router's repair passes clear every marker. The
dense cluster only costs setup slack (0.068 ns at slow).

**What was done.** Not kept as the layout's fault: no row went from met to missed. PLACE_DENSITY stays
0.55.
