# Running ngspice from the benches' Tcl: one batch run, one thread, its log read for every sign of
# failure. ngspice can abort and still exit 0 (known here), so the log decides, not only the exit code.
#
#   ::avrin::ng::run DECK LOG ?MAYFAIL?  -> dict of the figures that the run printed as "name = number",
#                                        and analysis_s, ngspice's CPU time of the analysis
#   ::avrin::ng::env            -> the corner as the sign-off gives it (SIGNOFF_* variables), as a dict
namespace eval ::avrin::ng {
    # Lines that make a run's results worthless.
    variable fatal {^\s*(Error|ERROR|Fatal|FATAL)\M|error:|simulation\(s\) aborted|Timestep too small|doAnalyses|no such vector|Unable to open|cannot open|is not a valid|Too (few|many) parameters|Undefined parameter|singular matrix}
}

proc ::avrin::ng::env {} {
    set corner {}
    foreach {key name} {header SIGNOFF_HEADER netlist SIGNOFF_NETLIST dir SIGNOFF_DIR vdd SIGNOFF_VDD corner SIGNOFF_CORNER} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set: run this bench through the sign-off (signoff sim signoff/avrin.toml BENCH --corner tt)"
        }
        dict set corner $key $::env($name)
    }
    foreach key {header netlist} {
        if {![file readable [dict get $corner $key]]} { error "[dict get $corner $key] can't be read" }
    }
    return $corner
}

# Run one deck; return {name value ...} of its printed figures. A failed measure ("failed" in place of a
# number) is an error unless the name is in MAYFAIL.
proc ::avrin::ng::run {deck log {mayfail {}}} {
    variable fatal
    set status [catch {exec ngspice -b $deck >& $log} message]
    if {![file exists $log]} { error "ngspice left no log for $deck: $message" }
    set fh [open $log]; set text [read $fh]; close $fh
    # A failed measure names itself twice: "Error: measure NAME ..." and ".meas tran NAME ... failed!".
    set failed {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*Error:\s*measure\s+(\S+)} $line -> name]
            || [regexp -nocase {^\s*\.meas\w*\s+\w+\s+(\S+).*failed!\s*$} $line -> name]} {
            lappend failed [string tolower $name]
            continue
        }
        if {[regexp $fatal $line]} { error "ngspice failed on [file tail $deck]: [string trim $line] (see $log)" }
    }
    foreach name [lsort -unique $failed] {
        if {$name ni $mayfail} { error "the measure $name failed in [file tail $deck] (see $log)" }
    }
    if {$status && ![regexp {^\s*$} $message] && ![string match "*child process exited abnormally*" $message]} {
        error "ngspice did not run on [file tail $deck]: $message"
    }
    if {$status} { error "ngspice exited non-zero on [file tail $deck] (see $log)" }
    # ngspice prints its row count only when an analysis ran to its end.
    if {![regexp {(?m)^\s*No\. of Data Rows\s*:\s*[1-9]} $text]} { error "ngspice ran no analysis to its end on [file tail $deck] (see $log)" }
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            if {[string is double -strict $value]} { dict set figures [string tolower $name] $value }
        }
    }
    # ngspice's own CPU time of the analysis, for planning CI's budget.
    if {[regexp {(?m)^\s*Total analysis time \(seconds\)\s*=\s*(\S+)} $text -> seconds]} { dict set figures analysis_s $seconds }
    return $figures
}

# CPU seconds of this process and of the children it has waited for (ngspice runs), from Linux's
# /proc/self/stat (utime, stime, cutime, cstime in clock ticks).
proc ::avrin::ng::cpu_s {} {
    set fh [open /proc/self/stat]; set stat [read $fh]; close $fh
    set fields [split [string trim [string range $stat [expr {[string last ")" $stat] + 2}] end]]]
    set ticks 0
    foreach i {11 12 13 14} { incr ticks [lindex $fields $i] }
    return [expr {double($ticks) / [exec getconf CLK_TCK]}]
}
