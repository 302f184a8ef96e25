#!/usr/bin/env tclsh
# The routed layout of avrin_ctrl: the stock OpenROAD-flow-scripts asap7 flow ($FLOW_HOME) on the
# logic of rtl/, with flow/config.mk and flow/avrin_ctrl.sdc, then the routed block timed at the slow
# and at the fast corner, each alone in an openroad session (flow/time_routed.tcl).
#
# Run from the project's root: `tclsh flow/run_flow.tcl`. It works in $SIGNOFF_DIR when sign-off runs
# it (bench `flow`), else in build/flow/; each run starts from an empty flow folder there. The flow
# uses one core (NUM_CORES=1). It prints, as "name = number":
#   setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns
#   derate_pct        the on-chip-variation derate as the timer writes it back, the smallest of cells
#                     and nets, early and late, at either corner
#   route_violations  the detailed router's violation markers, from the route step's DRC report
#   core_area_um2, die_area_um2, cell_area_um2, cells (logic cells: no fillers, decaps, taps or end caps)
#   flow_wall_s, cpu_s  the run's wall time, and CPU time with its children's
# and exits non-zero when the flow, a report or a read fails.
set root [file normalize [file join [file dirname [info script]] ..]]
set start [clock seconds]
source [file join $root flow measure.tcl]
# ::avrin::ng::cpu_s: CPU seconds of this process and of the children it waited for.
source [file join $root benches lib ngspice.tcl]

proc fail {message} { puts stderr "run_flow: $message"; exit 1 }

if {![info exists ::env(FLOW_HOME)] || ![file readable [file join $::env(FLOW_HOME) Makefile]]} {
    fail "FLOW_HOME does not name an OpenROAD-flow-scripts flow folder"
}
set flow_home $::env(FLOW_HOME)
set sources [lsort [glob -nocomplain -directory [file join $root rtl] *.sv]]
if {![llength $sources]} { fail "rtl/ holds no SystemVerilog (*.sv)" }

set work [expr {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne "" ? $::env(SIGNOFF_DIR) : [file join $root build flow]}]
set orfs [file join $work orfs]
file delete -force $orfs
file mkdir $orfs
set make [list make -C $flow_home DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$orfs NUM_CORES=1]

# A make variable of the flow, as the flow sets it for this design.
proc flow_var {name} {
    set text [exec {*}$::make print-$name 2>@1]
    if {![regexp -line "^$name: (.*)$" $text -> value] || [string trim $value] eq ""} { fail "the flow gives no $name" }
    return [string trim $value]
}

# ---- The flow, RTL to routed layout and its final report ----
set log [file join $work flow.log]
if {[catch {exec {*}$make >& $log} message]} {
    set fh [open $log]; set lines [split [read $fh] \n]; close $fh
    puts stderr [join [lrange $lines end-30 end] \n]
    fail "the flow stopped (its log: $log)"
}
set results [flow_var RESULTS_DIR]
set reports [flow_var REPORTS_DIR]
foreach file [list $results/6_final.odb $results/6_final.spef $results/6_final.gds $reports/5_route_drc.rpt] {
    if {![file exists $file]} { fail "the flow left no [file tail $file]" }
}

# ---- Detailed-route violations: the route step's DRC report, against its log's last count ----
set fh [open $reports/5_route_drc.rpt]; set drc [read $fh]; close $fh
set routelog [file join [flow_var LOG_DIR] 5_2_route.log]
if {![file readable $routelog]} { fail "the flow left no route log 5_2_route.log" }
set fh [open $routelog]; set rlog [read $fh]; close $fh
if {[catch {::avrin::flow::route_violations $drc $rlog} markers]} { fail $markers }

# ---- Timing, one corner a session ----
set figures [dict create]
foreach {corner libs} [list slow [flow_var SLOW_LIB_FILES] fast [flow_var FAST_LIB_FILES]] {
    set env(AVRIN_CORNER) $corner
    set env(AVRIN_LIBS)   $libs
    set env(AVRIN_ODB)    $results/6_final.odb
    set env(AVRIN_SPEF)   $results/6_final.spef
    set env(AVRIN_SDC)    [file join $root flow avrin_ctrl.sdc]
    set env(AVRIN_OUT)    [file join $work timing $corner]
    set sessionlog [file join $work timing_$corner.log]
    if {[catch {exec openroad -no_init -exit [file join $root flow time_routed.tcl] >& $sessionlog} message]} {
        fail "timing at $corner failed (its log: $sessionlog)"
    }
    set fh [open $sessionlog]; set text [read $fh]; close $fh
    foreach name {setup_slack_ns hold_slack_ns derate_pct core_area_um2 die_area_um2 cell_area_um2 cells} {
        if {[catch {::avrin::flow::figure $text ${corner}_$name} value]} { fail "timing at $corner: $value (its log: $sessionlog)" }
        dict set figures $corner $name $value
    }
}

puts [format "setup_slack_slow_ns = %.4f" [dict get $figures slow setup_slack_ns]]
puts [format "hold_slack_slow_ns = %.4f" [dict get $figures slow hold_slack_ns]]
puts [format "setup_slack_fast_ns = %.4f" [dict get $figures fast setup_slack_ns]]
puts [format "hold_slack_fast_ns = %.4f" [dict get $figures fast hold_slack_ns]]
puts [format "derate_pct = %.3f" [expr {min([dict get $figures slow derate_pct], [dict get $figures fast derate_pct])}]]
puts "route_violations = $markers"
foreach name {core_area_um2 die_area_um2 cell_area_um2 cells} { puts "$name = [dict get $figures slow $name]" }
puts "flow_wall_s = [expr {[clock seconds] - $start}]"
puts [format "cpu_s = %.1f" [::avrin::ng::cpu_s]]
