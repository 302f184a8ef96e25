# Tests of the main job (scripts/main_job.tcl): its follower of a growing log and its list of the rows
# not met, on the cases in tests/cases/main_job/.
# - The follower on a file written step by step: not there yet, left from an earlier run (older than the
#   start: not read), made anew, a line written in two parts, emptied and rewritten shorter, replaced by a
#   longer file, a last line without its newline, CR LF and UTF-8.
# - The follower around a command (tests/cases/main_job/fake_bench.tcl, a stand-in for signoff: it
#   removes the old log, writes lines, keeps 2.5 s of silence, prints two lines of its own): every log line
#   prefixed, in order, none of the earlier run's, a still-running line in the silence, the command's own
#   lines unprefixed after the log's, its exit code kept.
# - The script in its test mode (AVRIN_MAIN_JOB_RUN, with AVRIN_MAIN_JOB_PLOTS naming a folder of this
#   test's own for the plots) on prepared run folders: rows missed, not measured,
#   met and measured (no limit), with and without "on the schematic", listed in signoff's order; every row
#   met; and what must fail: no lock row, no values file, no row line, no phase file (no plot), no folder.
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
source [file join $here check.tcl]
source [file join $root scripts main_job.tcl]
set cases [file join $here cases main_job]
set tmp [file join $root build tests main_job_follow_[pid]]
file delete -force $tmp
file mkdir $tmp

# ---- the follower, poll by poll ----
set log [file join $tmp grow.log]
set start [clock seconds]
set s [::mainjob::follower $log $start]
lassign [::mainjob::poll $s] s lines
check "no file yet: no line, no error" [expr {$lines eq {}}]

proc write {path mode text} { set fh [open $path $mode]; fconfigure $fh -translation binary; puts -nonewline $fh $text; close $fh }
write $log w "an earlier run's line\n"
file mtime $log [expr {$start - 100}]
lassign [::mainjob::poll $s] s lines
check "a file older than the start is an earlier run's: not read" [expr {$lines eq {}}]

write $log w "first\n"
lassign [::mainjob::poll $s] s lines
check "the file made anew is read from its start" [expr {$lines eq {first}}]
write $log a "sec"
lassign [::mainjob::poll $s] s lines
check "a line without its newline is held" [expr {$lines eq {}}]
write $log a "ond\nthird\n"
lassign [::mainjob::poll $s] s lines
check "the held part and the rest make one line, then the next" [expr {$lines eq {second third}}]
lassign [::mainjob::poll $s] s lines
check "nothing new: no line" [expr {$lines eq {}}]

write $log w "emptied\n"
lassign [::mainjob::poll $s] s lines
check "emptied and rewritten shorter: read from its start" [expr {$lines eq {emptied}}]

write $log.new w "a new file, longer than all that was read before it\nand its second line\n"
file rename -force $log.new $log
lassign [::mainjob::poll $s] s lines
check "replaced by another file (another inode): read from its start" \
    [expr {$lines eq {{a new file, longer than all that was read before it} {and its second line}}}]

write $log a "crlf line\r\n[encoding convertto utf-8 "phase error \u00b1 3 ps"]\n"
lassign [::mainjob::poll $s] s lines
check "CR LF loses its CR; UTF-8 is read as UTF-8" [expr {$lines eq [list {crlf line} "phase error \u00b1 3 ps"]}]

write $log a "the end, without a newline"
lassign [::mainjob::finish $s] s lines
check "finish gives the last line without its newline" [expr {$lines eq {{the end, without a newline}}}]
lassign [::mainjob::finish $s] s lines
check "and gives it once" [expr {$lines eq {}}]

file delete $log
lassign [::mainjob::poll $s] s lines
check "the file removed (the folder emptied): no line, no error" [expr {$lines eq {}}]

check "durations: 59 s, 12 min 5 s, 1 h 15 min" [expr {[::mainjob::duration 59] eq "59 s" && [::mainjob::duration 725] eq "12 min 5 s" && [::mainjob::duration 4500] eq "1 h 15 min"}]

# ---- the follower around a command ----
set said {}
proc ::mainjob::say {text} { lappend ::said $text }
set ::mainjob::poll_ms 100
set ::mainjob::silence_s 1
set flog [file join $tmp run command.log]
file mkdir [file dirname $flog]
write $flog w "a line of the earlier run\n"
file mtime $flog [expr {[clock seconds] - 100}]
set fake [file join $cases fake_bench.tcl]
lassign [::mainjob::follow [list tclsh $fake $flog 0 2>@1] $flog] st message out
set logged {}
foreach l $said {
    if {[string match "loop: *" $l] && ![string match "loop: still running*" $l]} { lappend logged [string range $l 6 end] }
}
set ok [expr {$logged eq {{name: rshunt 1000: f 4.01e9} {step 1: 16 ns simulated, phase error 40.0 ps} {step 2: 32 ns simulated, phase error 12.5 ps} {the last line, without its newline}}}]
check "every line of the log, prefixed, in order, the last without its newline" $ok
if {!$ok} { puts "  printed: [join $said "\n  "]" }
check "none of the earlier run's lines" [expr {[lsearch -glob $said "*earlier run*"] < 0}]
set still [lsearch -all -inline -glob $said "loop: still running, *"]
check "a still-running line in the 2.5 s of silence (silence_s 1), with the time since the start" \
    [expr {[llength $still] >= 1 && [regexp {^loop: still running, \d+ s since the start; no new line in command.log for \d+ s} [lindex $still 0]]}]
if {![llength $still]} { puts "  printed: $said" }
check "the command's own lines come unprefixed, after the log's last line" \
    [expr {[lrange $said end-1 end] eq {{loop tt: wander_ps=3.1} {row lock_tt, met on the schematic: 3.1 ps (at most 10) at tt}}
           && [lsearch $said "loop: the last line, without its newline"] < [lsearch $said "loop tt: wander_ps=3.1"]}]
check "the command's lines are returned, its exit 0 kept" [expr {$st == 0 && [llength $out] == 2}]
set said {}
set ::mainjob::silence_s 60
lassign [::mainjob::follow [list tclsh $fake $flog 1 2>@1] $flog] st message out
check "a command that exits 1: status 1, \"exited 1\", its lines still returned and the log still followed" \
    [set ok [expr {$st == 1 && $message eq "exited 1" && [llength $out] == 2 && [lsearch -exact $said "loop: step 1: 16 ns simulated, phase error 40.0 ps"] >= 0}]]
if {!$ok} { puts "  status $st, message $message, returned $out; printed: [join $said "\n  "]" }
check "no still-running line within the silence of 60 s" [expr {[lsearch -glob $said "loop: still running*"] < 0}]
set said {}
file delete $flog
lassign [::mainjob::follow [list sh -c true 2>@1] $flog] st message out
check "a command that writes no log: no line, no error" [expr {$st == 0 && $said eq {}}]
check "a command that cannot start: an error, not a pass" [expr {[catch {::mainjob::follow [list /nonexistent/signoff 2>@1] $flog}] == 1}]

# ---- the unmet rows, directly ----
check "unmet: missed and not measured listed; met and measured (no limit) not" \
    [expr {[::mainjob::unmet {{row a, met on the schematic: 1} {row b, missed: 2} {row c, measured: 3} {row d, not measured: no value} {row e, met: 4}}] eq {{row b, missed: 2} {row d, not measured: no value}}}]
check "unmet: the other order keeps signoff's order" \
    [expr {[::mainjob::unmet {{row d, not measured: no value} {row b, missed: 2}}] eq {{row d, not measured: no value} {row b, missed: 2}}}]
check "unmet: a status it does not know is listed, not taken as met" \
    [expr {[::mainjob::unmet {{row a, metered: 1}}] eq {{row a, metered: 1}}}]
check "unmet: no row line at all fails" [expr {[catch {::mainjob::unmet {{loop tt: band=8} {Not a sign-off.}}}]}]

# ---- the script in test mode on the case folders ----
# job CASE: {status output} of the script with AVRIN_MAIN_JOB_RUN naming the case folder
proc job {case} {
    global root cases
    set ::env(AVRIN_MAIN_JOB_RUN) [file join $cases $case]
    set ::env(AVRIN_MAIN_JOB_PLOTS) [file join $::plots $case]
    set st [catch {exec tclsh [file join $root scripts main_job.tcl] 2>@1} out]
    unset ::env(AVRIN_MAIN_JOB_RUN) ::env(AVRIN_MAIN_JOB_PLOTS)
    return [list $st $out]
}
set plots [file join $tmp plots]
set before [expr {[file exists [file join $root build plots lock_tt.png]] ? [file mtime [file join $root build plots lock_tt.png]] : "none"}]

lassign [job run_good] st out
check "run_good: exit 0" [expr {$st == 0}]
if {$st} { puts $out }
check "run_good: says it is in test mode and does not run signoff" [string match "main job: test mode (AVRIN_MAIN_JOB_RUN=*): signoff sim is not run;*" [lindex [split $out \n] 0]]
check "run_good: says where the plot goes" [string match "*the plot goes to $plots/run_good/*" [lindex [split $out \n] 0]]
set listed {}
foreach l [split $out \n] { if {[string match "  row *" $l]} { lappend listed [string trim $l] } }
check "run_good: the three rows not met, in signoff's order (missed on the schematic, not measured, missed)" \
    [expr {[lmap l $listed {lindex [split $l ,] 0}] eq {{row reference_spur} {row model_agreement} {row duty_cycle}}}]
check "run_good: the count of rows not met is 3" [string match "*rows of the loop bench not met at tt (3;*" $out]
check "run_good: the plot is drawn into the folder AVRIN_MAIN_JOB_PLOTS names" [expr {[file size [file join $plots run_good lock_tt.png]] > 1000}]
set fh [open [file join $plots run_good lock_tt.txt]]; set stamp [read $fh]; close $fh
check "run_good: its run line names the folder it is drawn from, and transistors and model" \
    [expr {[string match "drawn from */tests/cases/main_job/run_good/spec/loop/tt (*" $stamp] && [string match "*transistors and model)*" $stamp]}]
set after [expr {[file exists [file join $root build plots lock_tt.png]] ? [file mtime [file join $root build plots lock_tt.png]] : "none"}]
check "test mode leaves build/plots/lock_tt.png alone" [expr {$before eq $after}]

lassign [job run_all_met] st out
check "run_all_met: exit 0, every row met" [expr {$st == 0 && [string match "*every row of the loop bench is met at tt*" $out]}]
set fh [open [file join $plots run_all_met lock_tt.txt]]; set stamp [read $fh]; close $fh
check "run_all_met: no model files, so the transistors alone" [expr {[string match "*; transistors)*" $stamp]}]

foreach {case words} {
    run_no_lock   "the loop bench did not run to its figures (no lock_tt value at tt in"
    run_no_values "the loop bench did not run to its figures (no lock_tt value at tt in"
    run_no_rows   "the rows could not be read: signoff printed no row line"
    run_no_phase  "the lock plot could not be drawn:"
    run_none      "main job: test mode:"
} {
    lassign [job $case] st out
    check "$case: exit 1 with \"$words\"" [expr {$st == 1 && [string first $words $out] >= 0}]
    if {!($st == 1 && [string first $words $out] >= 0)} { puts "  $case printed: $out" }
}

file delete -force $tmp
puts "$passed passed, $failed failed"
