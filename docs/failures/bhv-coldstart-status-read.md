# Behavioural cold start: "calibration failed" read during the ratio write

**Seen.** The first cold starts of the fast behavioural loop (benches/lib/bhv_loop.tcl, development
parameter folder, tt) halted at 37 ns at N = 10, 12 and 14 with "calibration failed", while N = 16
and 18 ran on to lock at 2.26 us. The logic had not yet started its search.

**Cause.** The deck reads calibration failed from STATUS bit 2 on reg_rdata, which is the read of
reg_addr. While the deck wrote RATIO (address 1) the read was RATIO's, {0000, M}: bit 2 is 1 for
M = 5, 6, 7 (N = 10, 12, 14). The deck's guard was the address line itself, and reg_rdata follows the
address late (d_cosim's delay and the output bridge's 20 ps edge), so the guard reopened while bit 2
still read M's bit.

**Fix.** The guard is a pulse of its own, low from one reference period before the write to one period
after the address returns to STATUS. All five ratios then lock (development folder, tt: 2.263 to
2.283 us, 20 to 22 CPU-s each).
