# The logic's fb count stayed unknown in simulation: rst_n low from time zero has no falling edge

**Seen.** In the first Icarus run of avrin_ctrl (a scratch bench outside the project, on the tree of
commit c256edc; logic in simulation, no transistors), with `logic rst_n = 0` declared and raised at
10 ns, the search read every window's count as x: the band went 8, then X, and the sequencer ended
in CALFAIL with an unknown band.

**Cause.** The asynchronous reset acts on rst_n's falling edge (`always_ff @(posedge clk or negedge
rst_n)`). A variable that is 0 from its declaration never falls, so a flop is reset only by a clock
edge that finds rst_n low. The ref_clk side had its clock and was reset that way; the fb_clk side
(the Gray counter and its reset synchroniser) had no clock while en was low, came out of reset
unknown, and x + 1 stays x. In silicon rst_n low resets every flop at once; this is simulation only.
d_cosim meets the same case: it sets every input of the Verilog to 0 before the simulation starts.

**Fix.** Benches start rst_n at 1 and then drive it low (tb/reset_test.sv asserts it at 0.5 ns, after
time zero); the d_cosim wrapper (model/avrin_ctrl_cosim.sv) holds the logic's rst_n high until time
zero's processes have started, which gives a deck's low rst_n its falling edge. rtl/README.md says
so for any bench. With that, the same scratch bench found band 9 and locked; the d_cosim deck
(benches/unit/cosim_ctrl.sp) starts with rst_n low and runs as in Icarus.
