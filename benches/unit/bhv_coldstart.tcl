#!/usr/bin/env tclsh
# The behavioural loop's cold start with the logic in d_cosim, from a model parameter folder:
#   tclsh benches/unit/bhv_coldstart.tcl PDIR [RUNDIR] [N ...]
# (make model first). Runs each N side by side (default 10 12 14 16 18) in RUNDIR (default
# build/unit/bhv_coldstart), prints coldstart_us (the worst reset-to-lock time), worst_n, and each N's
# band, time and CPU; exits 1 when a run fails, does not lock, or ends in calibration failed.
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches lib ngspice.tcl]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib bhv_loop.tcl]
if {[llength $argv] < 1} { puts stderr "usage: tclsh benches/unit/bhv_coldstart.tcl PDIR \[RUNDIR\] \[N ...\]"; exit 2 }
set pdir [file normalize [lindex $argv 0]]
set rundir [file normalize [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join $root build unit bhv_coldstart]}]]
set ns [expr {[llength $argv] > 2 ? [lrange $argv 2 end] : {10 12 14 16 18}}]
if {[catch {::avrin::bhv::coldstart_all $pdir $ns $rundir} r]} { puts "error: $r"; exit 1 }
puts "coldstart_us = [dict get $r coldstart_us]"
puts "worst_n = [dict get $r worst_n]"
dict for {n x} [dict get $r runs] {
    puts "coldstart_n${n}_us = [dict get $x us]"
    puts "coldstart_n${n}_band = [dict get $x band]"
    puts "coldstart_n${n}_cpu_s = [dict get $x cpu_s]"
}
