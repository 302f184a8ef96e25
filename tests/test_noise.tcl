# Tests of the noise estimate's code (benches/lib/noise.tcl, model/noise_budget.py): the budget's own
# known answers (its --selftest: a white source through a known transfer, a factor of 2, the ISF read
# from a synthetic ring, the lock point in both orders, garbled and missing inputs), the kicks' plan, the
# frozen deck's weighting chain, and the budget on a noise folder of known content (tests/cases/noise_*):
# four times the ring's noise must give four times its variance, and missing or garbled files must fail.
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
source [file join $here check.tcl]
source [file join $root benches lib ngspice.tcl]
source [file join $root benches lib noise.tcl]
set py [file join $root model noise_budget.py]

# the budget's selftest
set st [catch {exec python3 $py --selftest 2>@1} out]
check "noise_budget.py --selftest passes" [expr {$st == 0 && [regexp {selftest_failures = 0} $out]}]
if {$st} { puts $out }

# the plan: N_KICK + 2 kicks, each at least SEG cycles after the last, the vbn step after the last
lassign [::avrin::noise::plan 250e-12] p text
set ks [dict get $p kicks]
set n [expr {[llength $ks] / 2}]
check "the plan holds [expr {$::avrin::noise::N_KICK + 2}] kicks ($n)" [expr {$n == $::avrin::noise::N_KICK + 2}]
set ok 1
set prev -1
foreach {t i} $ks {
    if {$prev >= 0 && $t - $prev < $::avrin::noise::SEG * 250e-12 - 1e-15} { set ok 0 }
    set prev $t
}
check "each kick SEG cycles at least after the last" $ok
check "the vbn step comes SEG cycles after the last kick" [expr {[dict get $p tv] - $prev >= $::avrin::noise::SEG * 250e-12 - 1e-15}]
check "200 steps a cycle" [expr {abs([dict get $p tmax] - 1.25e-12) < 1e-18}]
set charges {}
foreach line [lrange [split $text \n] 1 end] { lappend charges [lindex $line 1] }
check "the last two kicks carry twice the charge" [expr {[lindex $charges end] == 2 * [lindex $charges 0] && [lindex $charges end-1] == 2 * [lindex $charges 0]}]
check "a kick's pulse carries DQ (2 T_KICK I)" [expr {abs(2 * $::avrin::noise::T_KICK * [lindex $ks 1] - $::avrin::noise::DQ) < 1e-21}]

# the frozen deck: every node held, its current weighted once in the chain, the chain read out
set corner [dict create corner tt header h.sp netlist n.sp vdd 0.7]
set volts [dict create]; set weights [dict create]
set w 1.0
foreach nd $::avrin::noise::NODES { dict set volts $nd 0.5; dict set weights $nd $w; set w [expr {$w * 2}] }
set deck [::avrin::noise::frozen_deck $corner 11 0.36 0.447 0.504 4e9 $volts $weights out.txt]
set holds [regexp -all -line {^vh_\S+ \S+ 0 dc} $deck]
set chain [regexp -all -line {^hw\d+ w\d+ \S+ vh_\S+ \S+$} $deck]
check "the frozen deck holds the eight nodes ($holds)" [expr {$holds == 8}]
check "and weights each node's current once ($chain)" [expr {$chain == 8}]
check "the weight of r3n is its own (128)" [regexp -line {^hw8 w8 w7 vh_r3n 1.280000e\+02$} $deck]
check "the noise is read at the chain's end, with the Sparse solver" [expr {[regexp {noise v\(w8\)} $deck] && [regexp {\.options sparse} $deck]}]

# the proc refuses a parameter folder that lacks a file, before any run
set st [catch {::avrin::noise::rj $corner [file join $root tests cases noise_nofolder] [file join $root build test_noise]} msg]
check "rj fails on a missing parameter folder ($msg)" [expr {$st && [regexp {has no blocks.txt} $msg]}]

# the budget on the case folders
proc budget {pdir ndir} {
    global py
    set st [catch {exec python3 $py $pdir $ndir 2>@1} out]
    return [list $st $out]
}
set cases [file join $root tests cases]
set params [file join $cases noise_params]
lassign [budget $params [file join $cases noise_folder]] st1 out1
check "the budget runs on tests/cases/noise_folder" [expr {$st1 == 0 && [regexp {rj_ps = } $out1]}]
if {$st1} { puts $out1 }
# four times the ring's noise (noise_folder_ring4: every ring point's spectrum twice in amplitude)
lassign [budget $params [file join $cases noise_folder_ring4]] st4 out4
set ok [expr {$st4 == 0 && [regexp {rj_ps = (\S+)} $out1 -> rj1] && [regexp {rj_ps = (\S+)} $out4 -> rj4]
             && [regexp {share_ring_pct = (\S+)} $out1 -> s1] && [regexp {share_ring_pct = (\S+)} $out4 -> s4]}]
if {$ok} {
    # the ring's variance rj^2 share: four times as large
    set v1 [expr {$rj1 * $rj1 * $s1}]
    set v4 [expr {$rj4 * $rj4 * $s4}]
    check "four times the ring's noise gives four times its variance ([format %.3f [expr {$v4 / $v1}]])" [expr {abs($v4 / $v1 - 4) < 0.02}]
} else {
    check "the budget runs on noise_folder_ring4" 0
    puts $out4
}
# a noise folder whose ring lies below the ring bound fails
lassign [budget $params [file join $cases noise_folder_below_bound]] stb outb
check "a ring below the ring bound fails" [expr {$stb != 0 && [regexp {below the ring bound} $outb]}]
# missing and garbled inputs fail
lassign [budget $params [file join $cases noise_folder_missing]] stm outm
check "a noise folder without pump.txt fails" [expr {$stm != 0 && [regexp {pump.txt is missing} $outm]}]
lassign [budget $params [file join $cases noise_folder_garbled]] stg outg
check "a garbled spectrum fails" [expr {$stg != 0}]
lassign [budget [file join $cases noise_nofolder] [file join $cases noise_folder]] stp outp
check "a missing parameter folder fails" [expr {$stp != 0}]

puts "$passed passed, $failed failed"
