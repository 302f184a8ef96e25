# Flow fault tried: the flow's corner list left out (repair at the slow corner only), no row moved

**Seen.** A planted slip for the layout's fault: flow/config.mk without `CORNERS = slow fast`, so the
flow reads the slow Liberty alone (its CORNER = WC) and places, builds the tree, repairs and routes
against that corner only, while the routed block is still timed at both. Tried in a clone of commit
f349d4f by `signoff sim signoff/avrin.toml flow --corner tt -j 1`, one core, beside the wire2x
sign-off run. The post-tree repair at the slow corner found 10 hold endpoints under its 20 ps margin
(worst -43.9 ps, the removal check of u_rst_ref.meta_n from rst_n), inserted 10 hold buffers and
ended at +21.7 ps. The routed layout read setup 0.454 ns slow and 0.7261 ns fast, hold 0.0216 ns slow
and 0.0056 ns fast (the same removal check), derate 5 %, 0 route violations, 1011 cells: every flow
row met (824 s wall, 601.1 s CPU). The clean flow (the faults check's clean run on 9e7a4ac, the same rtl/
and flow/) read hold 0.0513 ns slow and 0.0191 ns fast, 1039 cells.

**Cause.** On this block the paths that need hold buffers are the same at both corners (rst_n into
the reset synchronisers' removal checks, and the two-flop synchronisers), and the slow corner needs
them as much as the fast one (worst before repair -43.9 ps slow, -44.5 ps at the worse of the two).
Buffers that the slow corner's 20 ps margin asks for leave the fast corner's hold at +5.6 ps.

**What was done.** Not kept as the layout's fault: no row went from met to missed. flow/config.mk keeps
both corners.
