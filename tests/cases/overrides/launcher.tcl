# A stand-in for a signoff process in tests/test_overrides.tcl: its own command line is
# "tclsh launcher.tcl NAME VERB SCRIPT ARGS..." (NAME a path ending in signoff, so that a child reads
# "signoff VERB" among its parents' words); it runs "tclsh SCRIPT ARGS..." as its child with the same
# environment, passes on its output and exits with its status.
lassign $argv name verb script
set status [catch {exec [info nameofexecutable] $script {*}[lrange $argv 3 end] >@stdout 2>@stderr} out opts]
if {$status} {
    set code [lindex [dict get $opts -errorcode] 0]
    if {$code eq "CHILDSTATUS"} { exit [lindex [dict get $opts -errorcode] 2] }
    puts stderr $out
    exit 99
}
exit 0
