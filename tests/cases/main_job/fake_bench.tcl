# A stand-in for `signoff sim ... loop` in the test of scripts/main_job.tcl's follower (no simulation):
# like signoff, it empties the run folder's log first (the file LOG is removed and made anew), writes the
# bench's lines into it over about 3 s (one a step, then 2.5 s of silence, then a last line without its
# newline), prints its own two lines on stdout at the end and exits with CODE.
# Usage: tclsh fake_bench.tcl LOG CODE
lassign $argv log code
after 300
file delete $log
set fh [open $log w]
fconfigure $fh -buffering none
puts $fh "name: rshunt 1000: f 4.01e9"
after 300
puts $fh "step 1: 16 ns simulated, phase error 40.0 ps"
after 300
puts -nonewline $fh "step 2: 32 ns simu"
after 300
puts $fh "lated, phase error 12.5 ps"
after 2500
puts -nonewline $fh "the last line, without its newline"
close $fh
after 300
puts "loop tt: wander_ps=3.1"
puts "row lock_tt, met on the schematic: 3.1 ps (at most 10) at tt"
exit $code
