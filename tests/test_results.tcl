# Tests of the README's results table (scripts/results_table.py, `make results`) on the runs of known
# content in tests/cases/results/ (README.md there lists them): each row's figure in its own corner's
# column, unequal at each corner so that a swapped column shows; the model bench's bandwidth rows,
# which the table once printed as "-"; a corner a row does not name left blank, one it names without
# a figure "-"; where each figure is from; the status of a met, a missed and pending, a failed bench's
# and a stretch row as the report gives it; every row of the project's own limits on a run of their
# shape; and inputs that must fail: a garbled figure, no values.csv, no report, no spec check, a row
# without its item or note, a row passed without a figure, a wrong unit, a row twice.
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
source [file join $here check.tcl]
set gen [file join $root scripts results_table.py]
set d [file join $here cases results]
set lim [list --limits [file join $d limits.toml]]

# run ARGS: {status output} of the script, run from the project's root
proc run {args} {
    global gen root
    set st [catch {exec python3 $gen {*}$args 2>@1} out]
    return [list $st $out]
}

# the table's line for ROW, as a list of its cells: row limit tt ss_hot ff_cold from status
proc line_of {out row} {
    foreach l [split $out \n] {
        if {![string match "|*" $l]} continue
        set c [lmap x [split [string trim $l |] |] {string trim $x}]
        if {[lindex $c 0] eq $row} { return $c }
    }
    return {}
}

lassign [run [file join $d run_good] {*}$lim] st out
check "good run: exit 0" [expr {$st == 0}]
if {$st} { puts $out }
check "header: row, limit, the three corners in order, from, status" [string match "| row | limit | tt | ss_hot | ff_cold | from | status |*" $out]
set c [line_of $out push]
check "max row: each corner's figure in its own column (0.0133 / 0.1438 / 0.0059)" [expr {[lrange $c 2 4] eq {0.0133 0.1438 0.0059}}]
check "max row: limit, source and status" [expr {[lindex $c 1] eq "<= 0.25 %/%" && [lindex $c 5] eq "transistors (oscillator bench)" && [lindex $c 6] eq "met"}]
set c [line_of $out fmax]
check "min row: 6.72 / 5.602 / 8.507, limit >= 4.5 GHz" [expr {[lrange $c 2 4] eq {6.72 5.602 8.507} && [lindex $c 1] eq ">= 4.5 GHz"}]
set c [line_of $out bw]
check "the model bench's bandwidth at tt is printed (8.0463 as 8.046)" [expr {[lindex $c 2] eq "8.046"}]
check "a row on tt alone leaves the other corners blank" [expr {[lindex $c 3] eq "" && [lindex $c 4] eq ""}]
check "range row's limit, the model's source, met" [expr {[lindex $c 1] eq "7.2 to 8.8 MHz" && [string match "model (*" [lindex $c 5]] && [lindex $c 6] eq "met"}]
set c [line_of $out bw_least]
check "the model bench's least bandwidth at every corner (5.812 / 5.095 / 5.043)" [expr {[lrange $c 2 4] eq {5.812 5.095 5.043}}]
set c [line_of $out agree]
check "model_agreement's figures are of the model against the transistors" [expr {[lrange $c 2 4] eq {4.33 13.06 3.09} && [string match "model against transistors*" [lindex $c 5]]}]
set c [line_of $out spur]
check "a negative figure at each corner (-82.2 / -80.1 / -71)" [expr {[lrange $c 2 4] eq {-82.2 -80.1 -71} && [lindex $c 1] eq "<= -35 dBc"}]
set c [line_of $out icp]
check "a missed row covered by the pending list: missed, pending" [expr {[lindex $c 2] eq "39.66" && [lindex $c 6] eq "missed, pending"}]
check "the mismatch bench's figure: transistors, 20 seeds" [string match "transistors, 20 mismatch seeds*" [lindex $c 5]]
set c [line_of $out rj]
check "a row whose bench failed: '-' at its corner, not measured" [expr {[lindex $c 2] eq "-" && [lindex $c 6] eq "not measured"}]
check "random jitter says it is an estimate" [string match "model, an estimate*" [lindex $c 5]]
set c [line_of $out "rj_stretch (stretch)"]
check "a stretch row: named so, its figure, stretch, met (from the report's note)" [expr {[lindex $c 2] eq "2.793" && [lindex $c 6] eq "stretch, met"}]
check "the run's verdict is printed" [string match "*SIGNOFF FAIL.*" $out]
check "nine rows, one a limit, under the header" [expr {[llength [lsearch -all [split $out \n] "| *"]] == 9 + 1}]

# every row of the project's limits, on a run of their shape (the README's figures)
lassign [run [file join $d run_avrin]] st out
check "the project's limits: exit 0" [expr {$st == 0}]
if {$st} { puts $out }
set f [open [file join $root signoff avrin.limits.toml]]; set text [read $f]; close $f
set missing {}
foreach {- name} [regexp -all -inline -line {^name = "([^"]+)"} $text] {
    if {$name eq "tt" || $name eq "ss_hot" || $name eq "ff_cold"} continue
    set c [concat [line_of $out $name] [line_of $out "$name (stretch)"]]
    if {[llength $c] != 7 || [lsearch -exact [lrange $c 2 4] -] >= 0} { lappend missing $name }
}
check "the project's limits: every row printed with a figure at each of its corners ($missing)" [expr {$missing eq {}}]
foreach {row tt ss ff} {bandwidth_least 5.812 5.095 5.043 bandwidth_most 9.148 8.004 9.589 jitter_peaking 0.614 0.545 0.982} {
    set c [line_of $out $row]
    check "the project's limits: $row at the three corners" [expr {[lrange $c 2 4] eq [list $tt $ss $ff] && [lindex $c 6] eq "met"}]
}
check "the project's limits: bandwidth_typical at tt" [expr {[lindex [line_of $out bandwidth_typical] 2] eq "8.046"}]
check "the project's limits: the pump's row missed, pending" [expr {[lindex [line_of $out mismatch_pump_current] 6] eq "missed, pending"}]
check "the project's limits: cold start is the model with the logic" [string match "model, the logic*" [lindex [line_of $out cold_start] 5]]

# inputs that must fail, each saying why
foreach {name dir says} {
        "a garbled figure" run_garbled "*is not a number*"
        "no values.csv" run_missing "*values.csv*"
        "no report.json" run_noreport "*report.json*"
        "a report without the spec check" run_nospec "*no spec check*"
        "a binding row without its item" run_noitem "*no item for row agree*"
        "a stretch row without its note" run_nonote "*stretch row rj_stretch*"
        "a row passed without a figure" run_passed_empty "*row rj passed*"
        "a unit the limits do not hold" run_unit "*fmax in 'MHz'*"
        "a row twice at one corner, unequal figures" run_twice "*push at tt twice*"} {
    lassign [run [file join $d $dir] {*}$lim] st out
    check "fails: $name" [expr {$st != 0 && [string match "results_table.py: *" $out] && [string match $says $out] && ![string match "*| row |*" $out]}]
}
lassign [run [file join $d no_such_run] {*}$lim] st out
check "fails: a run folder that is not there" [expr {$st != 0}]
lassign [run [file join $d run_good] --limits [file join $d no_such_limits.toml]] st out
check "fails: no limits file" [expr {$st != 0 && [string match "*no_such_limits.toml*" $out]}]

puts "$passed passed, $failed failed"
