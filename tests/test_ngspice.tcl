# Tests of benches/lib/ngspice.tcl: a run's figures are read, and every sign of failure is an error.
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib ngspice.tcl]
source [file join $here check.tcl]
set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] avrin-test-ngspice-[pid]]
file mkdir $work
foreach name {ng_good ng_badmeas ng_garbled} { file copy -force [file join $here cases $name.sp] $work }

set figures [::avrin::ng::run [file join $work ng_good.sp] [file join $work good.log]]
check "good deck: the measure is read (205 ps)" [expr {abs([dict get $figures t_rise2] - 205e-12) < 1e-12}]
check "good deck: the CPU time is read" [dict exists $figures analysis_s]
check "failed measure is an error" [catch {::avrin::ng::run [file join $work ng_badmeas.sp] [file join $work bad.log]}]
check "failed measure that may fail is not" [expr {![catch {::avrin::ng::run [file join $work ng_badmeas.sp] [file join $work bad2.log] t_never} f2] && [dict exists $f2 t_rise2] && ![dict exists $f2 t_never]}]
check "garbled deck is an error" [catch {::avrin::ng::run [file join $work ng_garbled.sp] [file join $work garbled.log]}]
check "missing deck is an error" [catch {::avrin::ng::run [file join $work nothere.sp] [file join $work none.log]}]
file delete -force $work
puts "test_ngspice: $passed passed, $failed failed"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
