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

# The run in steps: a 1 ns transient halted at 0.4 ns, then run to its end; the second rising
# crossing of 0.5 V, measured after the steps, is the batch run's 205 ps.
set h [::avrin::ng::start [file join $work ng_good.sp] [file join $work steps.log]]
check "steps: halted at 0.4 ns" [expr {[::avrin::ng::advance $h 0.4e-9] == 1}]
set out [::avrin::ng::command $h "print time\[length(time)-1\]"]
check "steps: the waveform ends at 0.4 ns" [expr {[regexp {=\s*(\S+)} $out -> tlast] && abs($tlast - 0.4e-9) < 2e-12}]
check "steps: the run goes on to its end (1 ns) before 2 ns" [expr {[::avrin::ng::advance $h 2e-9] == 0}]
set out [::avrin::ng::command $h "meas tran t_rise2 when v(a)=0.5 rise=2"]
check "steps: the resumed run's waveform is whole (205 ps)" [expr {[regexp {t_rise2\s*=\s*(\S+)} $out -> tr] && abs($tr - 205e-12) < 1e-12}]
check "steps: advancing an ended run is an error" [catch {::avrin::ng::advance $h 3e-9}]
check "steps: a time that is not a number is an error" [catch {::avrin::ng::advance $h 1n}]
check "steps: printing a vector that is not there is an error" [catch {::avrin::ng::command $h "print v(nonode)"}]
check "steps: writing a vector that is not there is an error" [catch {::avrin::ng::command $h "wrdata [file join $work none.dat] v(nonode)"}]
check "steps: the run ends cleanly" [expr {![catch {::avrin::ng::finish $h}]}]
check "steps: a finished run takes no command" [catch {::avrin::ng::command $h "echo x"}]
check "steps: a garbled deck is an error" [catch {
    set hg [::avrin::ng::start [file join $work ng_garbled.sp] [file join $work steps_garbled.log]]
    ::avrin::ng::advance $hg 0.5e-9
}]
check "steps: a missing deck is an error" [catch {::avrin::ng::start [file join $work nothere.sp] [file join $work steps_none.log]}]
check "steps: the halt's doAnalyses line is no failure" [expr {![::avrin::ng::bad_line "1 : condition met: stop  when time > 3e-08" "doAnalyses: Too many iterations without convergence"]}]
check "steps: the same line elsewhere is a failure" [::avrin::ng::bad_line "Initial Transient Solution" "doAnalyses: Too many iterations without convergence"]
check "steps: a time step too small after a halt is still a failure" [::avrin::ng::bad_line "run simulation interrupted" "doAnalyses: TRAN:  Timestep too small; time = 1e-09"]
check "steps: pause requested is no failure" [expr {![::avrin::ng::bad_line "" "doAnalyses: pause requested"]}]
check "steps: a vector not available is a failure" [::avrin::ng::bad_line "" "Warning from checkvalid: vector nonode is not available or has zero length."]
check "steps: an error line is a failure" [::avrin::ng::bad_line "" "Error: no such vector x"]
check "steps: a plain line is no failure" [expr {![::avrin::ng::bad_line "" "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000"]}]
file delete -force $work
puts "test_ngspice: $passed passed, $failed failed"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
