# Runs every tests/test_*.tcl in its own tclsh, adds up the counts that each prints on its last line
# ("N passed, N failed"), and ends with that line for the whole. A file that crashes, or prints no such
# line, counts as one failure.
set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
foreach file [lsort [glob -directory $here test_*.tcl]] {
    set status [catch {exec tclsh $file 2>@1} output]
    puts $output
    set last [lindex [split [string trim $output] \n] end]
    if {[regexp {^(\d+) passed, (\d+) failed$} $last -> p f]} {
        incr passed $p
        incr failed $f
        if {$status && $f == 0} { incr failed; puts "[file tail $file]: exited non-zero with no failed test" }
    } else {
        incr failed
        puts "[file tail $file]: printed no count line; taken as one failure"
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
