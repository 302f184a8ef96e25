# Tests of benches/unit/power_blocks.tcl: the deck's options line put in place for each of run_shunted's
# settings, a template with no or two @OPTIONS@ lines refused, and the figures reported in the deck's
# order, a missing one refused. (The averages themselves are ngspice's .meas avg in the deck.)
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib fixture.tcl]
source [file join $here .. benches unit power_blocks.tcl]
source [file join $here check.tcl]

set text "* a deck\n.include corner.spice\n.include \$ROOT/build/netlists/pfd.spice\n@OPTIONS@\n.tran 1p 12n 0 5p\n.end"
set t [ok {::power_blocks::template $text /r /d}]
check "template: \$ROOT is the project's root" [regexp {(?m)^\.include /r/build/netlists/pfd\.spice$} $t]
check "template: the corner header is the run folder's" [regexp {(?m)^\.include /d/corner\.spice$} $t]
check "template: no @OPTIONS@ line is refused" [catch {::power_blocks::template [string map {@OPTIONS@ {}} $text] /r /d}]
check "template: two @OPTIONS@ lines are refused" [catch {::power_blocks::template "$text\n@OPTIONS@" /r /d}]
check "template: @OPTIONS@ inside a comment line is not the line" [catch {::power_blocks::template [string map {@OPTIONS@ {* @OPTIONS@}} $text] /r /d}]

set find [::power_blocks::deck $t {find 1e9}]
check "deck: the finding run's options (a shunt, straight to source stepping)" \
    [regexp {(?m)^\.options method=trap noopiter gminsteps=0 rshunt=1e9$} $find]
check "deck: nothing of @OPTIONS@ is left" [expr {[string first @OPTIONS@ $find] < 0}]
set run [::power_blocks::deck $t {ic /d/power_blocks.ic}]
check "deck: the run's options (no shunt) and its start included" \
    [regexp {(?m)^\.options method=trap gminsteps=0 srcsteps=0\n\.include /d/power_blocks\.ic$} $run]
check "deck: the run carries no shunt" [expr {![regexp rshunt $run]}]
check "deck: the other lines as they were" [regexp {(?m)^\.tran 1p 12n 0 5p\n\.end$} $run]

# the report: every figure in the deck's order, whatever the dict's order
set names [::power_blocks::names]
check "names: 9 blocks' current and power, the sum and the lock's 6 figures, tfb first" \
    [expr {[llength $names] == 1 + 18 + 2 + 6 && [lindex $names 0] eq "tfb_first_ns" && [lindex $names end] eq "c1_drift_mv_us"}]
set figures [dict create]
foreach n [lreverse $names] { dict set figures $n 1.5 }
dict set figures p_ring_uw 1464.07
dict set figures p_sum_mw 2.01212
set r [ok {::power_blocks::report $figures /d/log}]
set lines [split $r \n]
check "report: one line a figure" [expr {[llength $lines] == [llength $names]}]
check "report: in the deck's order (p_ring_uw third, after i_ring_ua)" [expr {[lindex $lines 2] eq "p_ring_uw = 1464.07"}]
check "report: the sum where the deck prints it" [expr {[lsearch -exact $lines "p_sum_mw = 2.01212"] == 20}]
dict unset figures p_pump_uw
check "report: a missing figure is refused" [catch {::power_blocks::report $figures /d/log}]
check "report: an empty run is refused" [catch {::power_blocks::report {} /d/log}]

puts "test_power_blocks: $passed passed, $failed failed"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
