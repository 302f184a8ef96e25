# Flow: the reset's bound into the fb_clk domain shorter than its own budget

**Seen.** The first run of the stock asap7 flow on the real avrin_ctrl (`tclsh flow/run_flow.tcl` in a
copy of the working tree of 2026-12-19, commit 4d3e600 with the flow's files not yet committed; routed
layout timed with OpenRCX parasitics and the kit's Liberty, each corner alone) gave setup slack
-0.146 ns at the slow corner and -0.074 ns at the fast one; hold, derate and routing were met
(0.053 ns, 0.019 ns, 5 %, 0 violations). The failing paths ran from the port rst_n to the
recovery check of the fb_clk domain's reset synchroniser (u_rst_fb), in the path-delay group.

**Cause.** The SDC bounded every ref_clk to fb_clk path by `set_max_delay -ignore_clock_latency` of one
fb_clk period, 1000 ps. The only such path is rst_n, whose input budget is itself 1000 ps (a quarter
of the reference cycle) counted from ref_clk's mean arrival at the registers (145 ps at slow): the
bound was shorter than the budget it contains, so no layout could meet it.

**Fix.** rst_n into the fb_clk domain is bounded as into the ref_clk domain's synchroniser: budget and
wire within one reference cycle (`set_max_delay -ignore_clock_latency $ref_period` from ref_clk to
fb_clk, with no hold check). The next run (`tclsh flow/run_flow.tcl` on the working tree of 12:57
that day, the SDC fixed; extracted layout, each corner alone) met every flow row: setup 0.454 ns slow
and 0.726 ns fast, hold 0.054 ns and 0.020 ns, derate 5 %, 0 violations, as did the run of commit
8b973d0 that flow/README.md names. The bound of the fb_clk to ref_clk crossing (the Gray code) stays one fb_clk
period.
