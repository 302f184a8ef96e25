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

# ---- the cap: cores, workers, slots, the pool ----
check "workers: 3 jobs on 8 cores: 3" [expr {[::avrin::ng::workers 3 8] == 3}]
check "workers: 21 jobs on 2 cores: 2" [expr {[::avrin::ng::workers 21 2] == 2}]
check "workers: 2 jobs on 2 cores: 2" [expr {[::avrin::ng::workers 2 2] == 2}]
check "workers: a garbled count is an error" [catch {::avrin::ng::workers 3x 8}]
check "workers: no jobs is an error" [catch {::avrin::ng::workers 0 8}]
check "workers: a garbled core count is an error" [catch {::avrin::ng::workers 3 0}]
check "cores: a count of at least 1" [expr {[::avrin::ng::cores] >= 1}]
set ::env(OMP_NUM_THREADS) 1
check "cores: OMP_NUM_THREADS=1 does not make it 1 (nproc alone would)" [expr {[::avrin::ng::cores] == [exec env -u OMP_NUM_THREADS nproc]}]
unset ::env(OMP_NUM_THREADS)

# One slot: a command that holds it (writes a-start, sleeps, writes a-end) and a second one started
# while the first runs; the second can't start before the first ends, so its line follows a-end.
set ::avrin::ng::slot_dir [file join $work slots]
set ::avrin::ng::slot_count 1
set order [file join $work order.txt]
# slot_order N: the lines of the order file after a held run (a-start, a sleep, a-end) and a second
# run started while the first holds its slot, with N slots.
proc slot_order {n} {
    global order
    file delete $order
    set ::avrin::ng::slot_count $n
    set a [open |[list {*}[::avrin::ng::slotted [list sh -c "echo a-start >> $order; sleep 0.6; echo a-end >> $order"]]] r]
    while {![file exists $order]} { after 20 }
    exec {*}[::avrin::ng::slotted [list sh -c "echo b-start >> $order"]]
    close $a
    set fh [open $order]; set lines [split [string trim [read $fh]] \n]; close $fh
    return $lines
}
check "slots: with one slot the second run waits for the first" [expr {[slot_order 1] eq {a-start a-end b-start}}]
check "slots: with two slots the second runs beside the first" [expr {[slot_order 2] eq {a-start b-start a-end}}]
set ::avrin::ng::slot_count ""
set ::avrin::ng::slot_dir [file join $work afile slots]
set fh [open [file join $work afile] w]; close $fh
check "slots: a slot folder that can't be made is an error, not a run" [expr {[catch {exec {*}[::avrin::ng::slotted [list sh -c "echo ran"]]} out] && ![string match "*ran*" $out] && [string match "*slot folder*" $out]}]
check "slots: a batch run under a bad slot folder fails" [catch {::avrin::ng::run [file join $work ng_good.sp] [file join $work good_noslot.log]}]
set ::avrin::ng::slot_dir [file join $work slots]
set ::avrin::ng::slot_count 0
check "slots: a slot count of 0 is an error" [catch {::avrin::ng::slotted {sh -c true}}]
set ::avrin::ng::slot_count ""
check "slots: no command is an error" [catch {::avrin::ng::slotted {}}]

# The pool: five jobs, two at once; each appends its start and end to a log; the most running at once
# is 2, every job's output reaches DONE, and the statuses are passed on.
set plog [file join $work pool.txt]
set ::queue {0 1 2 3 4}
proc take_job {} {
    global queue plog
    if {![llength $queue]} { return "" }
    set i [lindex $queue 0]; set queue [lrange $queue 1 end]
    return [dict create name j$i cmd [list sh -c "echo s >> $plog; sleep 0.3; echo e >> $plog; echo out$i"]]
}
set ::seen [dict create]
proc got_job {name out status} { dict set ::seen $name [list [string trim $out] $status] }
::avrin::ng::pool take_job got_job 2
set fh [open $plog]; set events [split [string trim [read $fh]] \n]; close $fh
set now 0; set most 0
foreach e $events { incr now [expr {$e eq "s" ? 1 : -1}]; set most [expr {max($most, $now)}] }
check "pool: five jobs ran, each ended" [expr {[llength $events] == 10 && $now == 0}]
check "pool: at most 2 at once, and 2 at once" [expr {$most == 2}]
check "pool: every output reached DONE" [expr {[dict size $::seen] == 5 && [lindex [dict get $::seen j3] 0] eq "out3" && [lindex [dict get $::seen j0] 1] eq ""}]
set ::queue {0 1}
proc fail_job {} {
    global queue
    if {![llength $queue]} { return "" }
    set i [lindex $queue 0]; set queue [lrange $queue 1 end]
    return [dict create name f$i cmd [list sh -c "echo half$i; exit $i"]]
}
set ::seen [dict create]
::avrin::ng::pool fail_job got_job 1
check "pool: a non-zero exit is passed to DONE (not a failure by itself)" [expr {[lindex [dict get $::seen f1] 1] ne "" && [lindex [dict get $::seen f0] 1] eq ""}]
set ::queue {0 1 2}
proc strict_done {name out status} { if {$status ne ""} { error "failed: [string trim $out]" } }
check "pool: DONE's error is the pool's, naming the job" [expr {[catch {::avrin::ng::pool fail_job strict_done 1} m] && [string match "*f1: failed: half1*" $m]}]
check "pool: after a failure no further job starts" [expr {$::queue eq {2}}]
proc bad_next {} { error "no plan" }
check "pool: NEXT's error is the pool's" [expr {[catch {::avrin::ng::pool bad_next got_job 2} m] && [string match "*no plan*" $m]}]
set ::once 0
proc noname {} { if {$::once} { return "" }; set ::once 1; return [dict create cmd {true}] }
check "pool: a job without a name is an error" [catch {::avrin::ng::pool noname got_job 2}]
set ::queue {0}
proc echo_in {} {
    global queue
    if {![llength $queue]} { return "" }
    set queue {}
    return [dict create name in cmd {cat} input "fed text\n"]
}
set ::seen [dict create]
::avrin::ng::pool echo_in got_job 2
check "pool: the input reaches the child" [expr {[lindex [dict get $::seen in] 0] eq "fed text"}]

file delete -force $work
puts "test_ngspice: $passed passed, $failed failed"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
