# avrin_ctrl's constraints: read by the stock ORFS asap7 flow (SDC_FILE, and again once the clock
# tree is built, flow/post_cts.tcl) and by flow/run_flow.tcl when it times the routed block at each
# corner. Units are the asap7 Liberty's: ps and fF.
current_design avrin_ctrl

# ---- Clocks ----
# ref_clk: the tile's 250 MHz reference, which clocks all the logic but the divided clock's edge
# counter and that counter's reset synchroniser.
set ref_period 4000
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
# fb_clk: the divided clock, which clocks only the band search's edge counter. Its fastest is the
# ring's top band at ff_cold at the end of the control range, 9.309 GHz (band_high, transistors, the
# oscillator bench in the CI run of commit 2211996), divided by the least ratio, N = 10: 0.931 GHz,
# 1074 ps. It is timed at 1000 ps (1.0 GHz), 7 % faster, as room for supply noise above ff_cold's
# vdd and for a ring faster than that run's.
set fb_period 1000
create_clock -name fb_clk -period $fb_period [get_ports fb_clk]
# The reference's jitter is a few ps and the divided clock's well under 10 ps; 20 ps for setup and
# 10 ps for hold cover them and what the tree's skew adds beyond the estimate.
set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]
# The two clocks are asynchronous: the divided clock runs at any frequency during the band search.
# fb_clk to ref_clk: only the edge counter's Gray code crosses (avrin_gray_counter's flops into the two
# flops a bit of avrin_gray_sync). The crossing is bounded, not cut: from the Gray flops to the first
# sync flops within one fb_clk period, clock latency aside, so that the bits' skew stays under the
# time between two of the code's one-bit steps and a sample is the count before or after an edge.
# It has no hold check (the clocks hold no phase to each other).
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks fb_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks fb_clk] -to [get_clocks ref_clk]
# ref_clk to fb_clk: nothing but rst_n (its budget is counted from ref_clk, below) at the fb_clk
# domain's reset synchroniser, which takes it asynchronously. It is bounded as at the ref_clk domain's
# synchroniser: its budget and its wire within one reference cycle; no hold check.
set_max_delay -ignore_clock_latency $ref_period -from [get_clocks ref_clk] -to [get_clocks fb_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fb_clk]

# ---- On-chip variation: 5 % early and late, on cells and nets, data and clock paths ----
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- Drivers and loads ----
# Every input, the clocks too, is driven as by a kit buffer of drive 2 in the tile's logic or at the
# divider's and PFD's retiming outputs.
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
# en, hold, band and m run to the analog blocks' switch gates (the cap banks' switches in four
# stages take the band bits): 4 fF with the wire. lock, lol and reg_rdata go to the tile's logic: 2 fF.
set analog_out [get_ports {en hold band[*] m[*]}]
set tile_out   [get_ports {lock lol reg_rdata[*]}]
set_load 4 $analog_out
set_load 2 $tile_out

# ---- Port budgets, against the mean arrival of ref_clk at the registers once the tree exists ----
source /opt/signoff/sdc.tcl
if {[info exists ::clock_tree_built] && $::clock_tree_built} { set_propagated_clock [all_clocks] }
set outside [at_mean_arrival ref_clk]
# The register bus (reg_wr, reg_addr, reg_wdata) comes from the tile's registers on ref_clk: a quarter
# of the cycle for their clock-to-output and the wire, 0 at least (hold against a zero-delay launch).
set bus_in [get_ports {reg_wr reg_addr[*] reg_wdata[*]}]
set_input_delay {*}$outside -max [expr {0.25 * $ref_period}] $bus_in
set_input_delay {*}$outside -min 0 $bus_in
# pfd_wide is the PFD's analog flag, asynchronous to the logic (avrin_lock_detect takes it through two
# flops on ref_clk), and rst_n asserts asynchronously and is released through a two-flop synchroniser
# in each domain: their budgets only bound the wire from the PFD and from the tile's reset.
set async_in [get_ports {pfd_wide rst_n}]
set_input_delay {*}$outside -max [expr {0.25 * $ref_period}] $async_in
set_input_delay {*}$outside -min 0 $async_in
# Outputs: a quarter of the cycle is left to the wire and the far register's setup (the tile's logic)
# or to the analog blocks, which take the codes over many cycles; 0 for hold.
set_output_delay {*}$outside -max [expr {0.25 * $ref_period}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
