# Swap runs: the behavioural divider's first edge came before the first reference edge

**Seen.** In the loop bench's swap runs with the behavioural PFD and divider (docs/swap.md, first
series, runs 0, 1 and 2, tt), the phase error at the PFD's inputs went from +300 ps to
+1.0 ns, +1.8 ns and then slipped a cycle (-2.2 ns) in the first four reference cycles, and vctrl
fell from its preset 0.415 V to 0.13 V within 12 ns, although the reference led the divided clock
by the bench's 300 ps. The loop then recovered and locked (settle_ns 84-88 ns).

**Cause.** The behavioural divider started with every flip-flop at 0: counter c = 0, so its
terminal count (c <= 1) was high at once and fb rose on the first q2 edge, at 0.29 ns. The loop
bench places the reference's first edge 300 ps ahead of the first fb edge that leaves room for the
reference path (4.45 ns), so that early edge reached the PFD with no reference edge before it and
set dn. The first reference edge (4.15 ns) then only cleared that dn, and the next fb edge
(4.45 ns) was paired with the next reference edge (8.15 ns): 3.7 ns of dn instead of 300 ps of up.
The transistor divider gives no such edge: its fb starts high and first rises near 7 ns in the
bench's pre-run (tt, the loop bench's own runs).

**Fix (model/bhv_divider.sp).** The counter's flip-flop c3 starts at 1 (c = 8, terminal count
low): fb starts low and first rises after 8 q2 cycles, 3.9 ns into the oscillator fixture's run
at band 11 (4.0 GHz), instead of 0.29 ns. The swap series was run again with it.

**Left for the bench (not changed here).** Any fb edge that reaches the PFD before the first
reference edge does the same to the transistor loop; the bench does not check for one.
