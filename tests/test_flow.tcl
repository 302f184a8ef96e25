# Tests of flow/measure.tcl: each procedure on a text with a known answer, tight enough to catch a
# factor of 2 or a swapped sign; the weakest derate picked with unequal values in both orders; missing
# and garbled inputs, which must fail. The texts are in the tools' own forms: set_timing_derate lines as
# OpenSTA's write_sdc writes them, and a detailed-route DRC report and log lines as OpenROAD's router
# wrote them on this machine (a route of the flow's database stopped after two iterations).
# Run: tclsh flow/test_flow.tcl   (last line: "N passed, N failed"; exit 1 if any failed)
set here [file dirname [file normalize [info script]]]
source [file join $here .. flow measure.tcl]
source [file join $here .. tests check.tcl]
# raises SCRIPT: SCRIPT raises one of measure.tcl's own errors (not a Tcl slip in the test).
proc raises {script} { expr {[catch {uplevel 1 $script} r] && [string match "avrin::flow::*" $r]} }
proc near {a b} { expr {abs($a - $b) < 1e-9} }

# ---- derate_pct ----
set head "current_design avrin_ctrl\ncreate_clock -name ref_clk -period 4000.0000 \[get_ports {ref_clk}\]\n"
# The derate of an SDC made of the given set_timing_derate lines.
proc derate {args} { ::avrin::flow::derate_pct "$::head[join $args \n]\n" }

check derate_both_5 [near [derate {set_timing_derate -early 0.9500} {set_timing_derate -late 1.0500}] 5.0]
check derate_both_10 [near [derate {set_timing_derate -early 0.9000} {set_timing_derate -late 1.1000}] 10.0]
check derate_early_weaker [near [derate {set_timing_derate -early 0.9700} {set_timing_derate -late 1.0500}] 3.0]
check derate_late_weaker [near [derate {set_timing_derate -early 0.9500} {set_timing_derate -late 1.0300}] 3.0]
check derate_early_left_out [near [derate {set_timing_derate -late 1.0500}] 0.0]
check derate_none [near [derate] 0.0]
# A factor on the wrong side of 1 derates the wrong way: negative.
check derate_wrong_side [near [derate {set_timing_derate -early 1.0500} {set_timing_derate -late 1.0500}] -5.0]
# Kinds apart, as write_sdc splits them: cells 5 and nets 3, then the other way round.
check derate_cells_nets [near [derate {set_timing_derate -cell_delay -early 0.9500} \
    {set_timing_derate -cell_delay -data -rise -late 1.0500} {set_timing_derate -net_delay -early 0.9700} \
    {set_timing_derate -net_delay -late -data 1.0500}] 3.0]
check derate_nets_cells [near [derate {set_timing_derate -cell_delay -early 0.9700} \
    {set_timing_derate -cell_delay -data -rise -late 1.0500} {set_timing_derate -net_delay -early 0.9500} \
    {set_timing_derate -net_delay -late -data 1.0500}] 3.0]
# Clock and data, rise and fall on one kind count by the weakest, in both orders.
check derate_clock_weaker [near [derate {set_timing_derate -early 0.9500} \
    {set_timing_derate -cell_delay -clock -rise -late 1.0200} {set_timing_derate -cell_delay -data -rise -late 1.0500} \
    {set_timing_derate -net_delay -late 1.0500}] 2.0]
check derate_data_weaker [near [derate {set_timing_derate -early 0.9500} \
    {set_timing_derate -cell_delay -clock -rise -late 1.0500} {set_timing_derate -cell_delay -data -rise -late 1.0200} \
    {set_timing_derate -net_delay -late 1.0500}] 2.0]
# Nets left out: only cell derates (the form write_sdc gives when nets keep a factor of 1).
check derate_nets_left_out [near [derate {set_timing_derate -cell_delay -early 0.9500} \
    {set_timing_derate -cell_delay -late 1.0500}] 0.0]
# A check derate is not a delay derate.
check derate_check_only [near [derate {set_timing_derate -cell_check -early 0.9000} \
    {set_timing_derate -cell_check -late 1.1000}] 0.0]
check derate_garbled [raises { derate {set_timing_derate -early abc} }]
check derate_empty [raises { ::avrin::flow::derate_pct "" }]
check derate_not_sdc [raises { ::avrin::flow::derate_pct "set_timing_derate -early 0.95\n" }]

# ---- route_violations ----
set report6 {violation type: Metal Spacing
	srcs: net:clknet_0_ref_clk
	bbox = (5.5920, 6.2290) - (5.6160, 6.2750) on Layer M5
violation type: Lef58CutSpacingTable
	srcs: net:clknet_0_ref_clk
	bbox = (5.5920, 6.2400) - (5.6160, 6.2640) on Layer V4
violation type: Short
	srcs: net:_334_ net:VDD
	bbox = (13.2990, 5.6530) - (13.3020, 5.6870) on Layer M3
violation type: Recheck
	srcs: net:rs\[1\]
	bbox = (11.7000, 2.9160) - (11.9700, 2.9340) on Layer M2
violation type: Recheck
	srcs: net:rs\[1\]
	bbox = (11.7000, 2.8350) - (11.7180, 2.9340) on Layer M3
violation type: Recheck
	srcs: net:rs\[1\]
	bbox = (11.6950, 2.9160) - (11.7230, 2.9340) on Layer M2
}
set log6 "\[INFO DRT-0199\]   Number of violations = 45.\n\[INFO DRT-0199\]   Number of violations = 6.\n"
set log0 "\[INFO DRT-0199\]   Number of violations = 45.\n\[INFO DRT-0199\]   Number of violations = 0.\n"
set report3 [join [lrange [split $report6 \n] 0 8] \n]
set log3 "\[INFO DRT-0199\]   Number of violations = 3.\n"
check drc_six [expr {[::avrin::flow::route_violations $report6 $log6] == 6}]
check drc_three [expr {[::avrin::flow::route_violations $report3 $log3] == 3}]
check drc_clean [expr {[::avrin::flow::route_violations "" $log0] == 0}]
check drc_empty_report_log_says_6 [raises { ::avrin::flow::route_violations "" $log6 }]
check drc_report_log_disagree [raises { ::avrin::flow::route_violations $report6 $log3 }]
check drc_garbled_report [raises { ::avrin::flow::route_violations "DRC report\nnothing here\n" $log0 }]
check drc_no_log_count [raises { ::avrin::flow::route_violations "" "\[INFO DRT-0180\] Post processing.\n" }]

# ---- figure ----
set text "slow_setup_slack_ns = 2.4500\nslow_hold_slack_ns = -0.0120\nslow_cells = 740\n"
check figure_value [near [::avrin::flow::figure $text slow_setup_slack_ns] 2.45]
check figure_negative [near [::avrin::flow::figure $text slow_hold_slack_ns] -0.012]
check figure_integer [expr {[::avrin::flow::figure $text slow_cells] == 740}]
check figure_missing [raises { ::avrin::flow::figure $text fast_setup_slack_ns }]
check figure_twice [raises { ::avrin::flow::figure "$text$text" slow_cells }]
check figure_garbled [raises { ::avrin::flow::figure "slow_cells = many\n" slow_cells }]
check figure_prefix_only [raises { ::avrin::flow::figure "xslow_cells = 3\n" slow_cells }]

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
