# The flow's measurements from the text of the tools' reports, for flow/run_flow.tcl and
# flow/time_routed.tcl (tests: tests/test_flow.tcl). Each procedure raises an error, never returns a
# zero, when its input is missing or is not what it reads.
namespace eval ::avrin::flow {}

# The on-chip-variation derate, in %, from the set_timing_derate lines of an SDC that the timer wrote
# back (write_sdc). Each line ends with its factor; an early factor F derates by (1 - F), a late one by
# (F - 1), so a factor on the wrong side of 1 counts negative. The figure is the weakest of the four
# that on-chip variation needs (cell delays and net delays, early and late); several lines that set one
# of them (clock and data paths, rise and fall) count by their weakest; one that no line sets has a
# factor of 1, 0 %. A line with no -cell_delay, -net_delay or -cell_check sets cells and nets.
proc ::avrin::flow::derate_pct {text} {
    if {![regexp {(?m)^\s*(current_design|create_clock)\s} $text]} {
        error "avrin::flow::derate_pct: not an SDC written back by the timer (no current_design or create_clock)"
    }
    set pct [dict create cell,early {} cell,late {} net,early {} net,late {}]
    foreach line [split $text \n] {
        if {![regexp {^\s*set_timing_derate\s+(.*)$} $line -> words]} continue
        set value [lindex $words end]
        if {![string is double -strict $value]} { error "avrin::flow::derate_pct: unparsed line: $line" }
        set kinds {}
        if {"-cell_delay" in $words} { lappend kinds cell }
        if {"-net_delay" in $words} { lappend kinds net }
        if {![llength $kinds] && "-cell_check" ni $words} { set kinds {cell net} }
        set sides {}
        foreach side {early late} { if {"-$side" in $words} { lappend sides $side } }
        if {![llength $sides]} { set sides {early late} }
        foreach side $sides {
            set derate [expr {$side eq "early" ? 100.0 * (1.0 - $value) : 100.0 * ($value - 1.0)}]
            foreach kind $kinds { dict lappend pct $kind,$side $derate }
        }
    }
    set weakest {}
    dict for {key values} $pct {
        lappend weakest [expr {[llength $values] ? [tcl::mathfunc::min {*}$values] : 0.0}]
    }
    return [tcl::mathfunc::min {*}$weakest]
}

# The detailed router's violation markers: the entries of its DRC report (-output_drc), one
# "violation type:" line each, checked against the count that the router's log gives last
# ("Number of violations = N."). An empty report is no violation only where the log says 0.
proc ::avrin::flow::route_violations {report log} {
    set counts [regexp -all -inline -line {Number of violations = (\d+)\.} $log]
    if {![llength $counts]} { error "avrin::flow::route_violations: the route log gives no violation count" }
    set last [lindex $counts end]
    set markers [regexp -all -line {^\s*violation type:} $report]
    if {!$markers && [string trim $report] ne ""} {
        error "avrin::flow::route_violations: the DRC report has text but no violation entry"
    }
    if {$markers != $last} {
        error "avrin::flow::route_violations: the DRC report has $markers entries, the log's last count is $last"
    }
    return $markers
}

# The value of NAME in lines "NAME = NUMBER"; an error where it is missing, twice or not a number.
proc ::avrin::flow::figure {text name} {
    set found [regexp -all -inline -line "^[string map {. \\.} $name] = (\\S+)\\s*$" $text]
    if {[llength $found] != 2} { error "avrin::flow::figure: $name is printed [expr {[llength $found] / 2}] times" }
    set value [lindex $found 1]
    if {![string is double -strict $value]} { error "avrin::flow::figure: $name is not a number: $value" }
    return $value
}
