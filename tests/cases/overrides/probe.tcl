# The child of launcher.tcl in tests/test_overrides.tcl: ACTION is
#   chain   prints the signoff verbs of its own and its parents' command lines, up to launcher.tcl's
#   guard   prints what ::avrin::overrides::guard returns on that chain (or fails with its error)
#   fixture sources benches/lib/fixture.tcl and prints its behavioural blocks and slots
#   settle  sources benches/lib/pll_run.tcl and prints SETTLE_NS
set root [file normalize [file join [file dirname [info script]] .. .. ..]]
source [file join $root benches lib overrides.tcl]
set chain {}
foreach cmd [::avrin::overrides::ancestry] {
    lappend chain $cmd
    if {[lsearch -glob $cmd *launcher.tcl] >= 0} break
}
switch -- [lindex $argv 0] {
    chain   { puts "verbs: [join [lmap a $chain { ::avrin::overrides::verbs $a }]]"; puts "mode: [::avrin::overrides::mode $chain]"; puts "depth: [llength $chain]" }
    guard   { puts "guard: [::avrin::overrides::guard $chain]" }
    fixture { source [file join $root benches lib fixture.tcl]; puts "bhv: $::avrin::fixture::bhv; slots: $::avrin::fixture::SLOTS" }
    settle  { source [file join $root benches lib pll_run.tcl]; puts "settle: $SETTLE_NS" }
}
