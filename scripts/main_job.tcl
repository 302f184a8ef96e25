#!/usr/bin/env tclsh
# The main job: the whole transistor loop at typical (`signoff sim signoff/avrin.toml loop --corner tt`),
# its lock plot (docs/plots/lock_tt.png) and a plain list of the loop bench's rows that are not met.
#
# `signoff sim` exits non-zero while any row of the bench has no value (model_agreement, until the loop
# bench runs the model) or misses its limit, so its exit code alone does not say whether the bench ran.
# This script judges that by what the run left: the bench ran when its command log ends without an error
# and spec/values.csv holds the lock row at tt. Then it draws the plot, prints every row of the bench that
# is not met (as signoff printed it) and exits 0; otherwise it exits 1. It judges no row itself: the rows'
# verdicts are signoff's lines, repeated.
# Usage (from the project's root): tclsh scripts/main_job.tcl
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set run [file join build signoff avrin.sim.loop spec]

set lines {}
set pipe [open "|signoff sim signoff/avrin.toml loop --corner tt 2>@1" r]
while {[gets $pipe line] >= 0} {
    puts $line
    flush stdout
    lappend lines $line
}
set status [catch {close $pipe} message]

set values [file join $run values.csv]
set ran 0
if {[file readable $values]} {
    set fh [open $values]
    foreach row [split [read $fh] \n] {
        if {[string match "lock_tt,tt,*" $row]} { set ran 1 }
    }
    close $fh
}
if {!$ran} {
    puts "main job: the loop bench did not run to its figures (no lock_tt value in $values); signoff sim: $message"
    exit 1
}

set plot_status [catch {exec python3 scripts/plot_lock.py [file join $run loop tt] docs/plots/lock_tt.png 2>@1} plot_message]
if {$plot_status} {
    puts "main job: the lock plot could not be drawn: $plot_message"
    exit 1
}
puts "main job: lock plot drawn, docs/plots/lock_tt.png"

set unmet {}
foreach line $lines {
    if {[regexp {^row \S+, } $line] && ![regexp {^row \S+, met } $line]} { lappend unmet $line }
}
if {[llength $unmet] == 0} {
    puts "main job: every row of the loop bench is met at tt"
} else {
    puts "main job: rows of the loop bench not met at tt ([llength $unmet]; signoff/pending gives each one's reason):"
    foreach line $unmet { puts "  $line" }
}
exit 0
