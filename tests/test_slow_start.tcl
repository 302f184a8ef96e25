# Tests of the start of the bias's slow outputs (vbn, vcm) where the running ring holds them:
# benches/lib/pll_run.tcl's slow_taus, slow_start and slow_start_at, the fixture deck's creep measures
# and start (benches/lib/fixture.tcl, the corner's keys slow and ic), and pll_deck's SLOW start. Known
# answers: an exponential relaxation whose window means are written here in closed form, and typed
# netlists (tests/cases/slow_bias_*.spice).
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
set cases [file join $here cases]
source [file join $root benches lib ngspice.tcl]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib fixture.tcl]
source [file join $root benches lib model_blocks.tcl]
source [file join $root benches lib pll_run.tcl]
source [file join $here check.tcl]
proc refused {script pattern} {
    if {![catch {uplevel #0 $script} m]} { puts "  no error"; return 0 }
    if {![string match $pattern $m]} { puts "  error: $m"; return 0 }
    return 1
}

# A node relaxing to EQ at TAU from a gap G just after the kick, its operating point X0: the figures that
# the fixture's measures print over the windows of L from A (the means to 7 digits, as ngspice prints
# them, where ROUND is set; their difference, a param, to 6).
proc creep {node x0 eq g tau a l {round 0}} {
    set q [expr {exp(-$l / $tau)}]
    set ma [expr {$eq - $g * $tau / $l * exp(-$a / $tau) * (1 - $q)}]
    set mb [expr {$eq - $g * $tau / $l * exp(-($a + $l) / $tau) * (1 - $q)}]
    set d [expr {$mb - $ma}]
    if {$round} { set ma [format %.6e $ma]; set mb [format %.6e $mb]; set d [format %.5e $d]; set x0 [format %.6e $x0] }
    return [dict create ${node}_0 $x0 ${node}_a $ma ${node}_b $mb ${node}_d $d]
}
set A $::avrin::fixture::SLOW_A
set L $::avrin::fixture::SLOW_L

# ---- slow_start ----
# vbn at ff_cold: the operating point at 0.3605503 V, kicked 39.55 uV down by the ring's start, held at
# 0.3605492 V by the running ring, RF CF 361.25 ns
set tb 361.25e-9
set f [creep vbn 0.3605503 0.3605492 39.55e-6 $tb $A $L]
set s [ok {::avrin::loopm::slow_start $f vbn $tb $A $L}]
check "slow_start: vbn's held level (0.3605492 V) within 1 nV" [expr {$s ne 0 && [near [dict get $s eq] 0.3605492 1e-9]}]
check "slow_start: the gap after the kick (+39.55 uV) within 1 nV" [expr {$s ne 0 && [near [dict get $s gap] 39.55e-6 1e-9]}]
check "slow_start: the start is the operating point plus the gap (0.36059 V)" [expr {$s ne 0 && [near [dict get $s start] [expr {0.3605503 + 39.55e-6}] 1e-9]}]
check "slow_start: x0 is the run's start" [expr {$s ne 0 && [dict get $s x0] == 0.3605503}]
set s [ok {::avrin::loopm::slow_start [creep vbn 0.3605503 0.3605492 39.55e-6 $tb $A $L 1] vbn $tb $A $L}]
check "slow_start: from the figures as ngspice prints them, the start within 0.3 uV" [expr {$s ne 0 && [near [dict get $s start] [expr {0.3605503 + 39.55e-6}] 0.3e-6]}]
# vcm: 37.5 ns, where the windows (7 to 14 ns) are a fifth of the time constant: the exponential matters
set tc 37.49775e-9
set s [ok {::avrin::loopm::slow_start [creep vcm 0.5616711 0.5617747 192.3e-6 $tc $A $L] vcm $tc $A $L}]
check "slow_start: vcm's gap (+192.3 uV) within 1 nV at a time constant of 37.5 ns" [expr {$s ne 0 && [near [dict get $s gap] 192.3e-6 1e-9]}]
check "slow_start: vcm's held level within 1 nV" [expr {$s ne 0 && [near [dict get $s eq] 0.5617747 1e-9]}]
# a kick upward: the start below the operating point
set s [ok {::avrin::loopm::slow_start [creep vbn 0.36 0.35998 -25e-6 $tb $A $L] vbn $tb $A $L}]
check "slow_start: a kick upward (gap -25 uV) starts the node below its operating point" [expr {$s ne 0 && [near [dict get $s start] [expr {0.36 - 25e-6}] 1e-9]}]
# a time constant twice or half the node's: the start is off by far more than the tolerance above
set s2 [ok {::avrin::loopm::slow_start $f vbn [expr {2 * $tb}] $A $L}]
check "slow_start: a time constant of twice RF CF gives a start off by more than 30 uV" [expr {$s2 ne 0 && abs([dict get $s2 start] - (0.3605503 + 39.55e-6)) > 30e-6}]
set s2 [ok {::avrin::loopm::slow_start [creep vcm 0.5616711 0.5617747 192.3e-6 $tc $A $L] vcm [expr {$tc / 2}] $A $L}]
check "slow_start: vcm at half its time constant: the gap off by more than 50 uV" [expr {$s2 ne 0 && abs([dict get $s2 gap] - 192.3e-6) > 50e-6}]
# the windows swapped (b before a): the gap's sign turns
set fs [dict replace $f vbn_a [dict get $f vbn_b] vbn_b [dict get $f vbn_a] vbn_d [expr {-[dict get $f vbn_d]}]]
set s2 [ok {::avrin::loopm::slow_start $fs vbn $tb $A $L}]
check "slow_start: the windows swapped give a gap of the other sign" [expr {$s2 ne 0 && [dict get $s2 gap] < -30e-6}]
check "slow_start: a missing measure refused" [refused {::avrin::loopm::slow_start [dict remove $f vbn_d] vbn $tb $A $L} "*has no vbn_d*"]
check "slow_start: another node's measures refused" [refused {::avrin::loopm::slow_start $f vcm $tb $A $L} "*has no vcm_0*"]
check "slow_start: a garbled mean refused" [refused {::avrin::loopm::slow_start [dict replace $f vbn_a 0.36x] vbn $tb $A $L} "*vbn_a*not a finite number*"]
check "slow_start: a failed measure's nan refused" [refused {::avrin::loopm::slow_start [dict replace $f vbn_d nan] vbn $tb $A $L} "*vbn_d*"]
check "slow_start: a time constant of 0 refused" [refused {::avrin::loopm::slow_start $f vbn 0 $A $L} "*TAU and L must be positive*"]
check "slow_start: a negative window refused" [refused {::avrin::loopm::slow_start $f vbn $tb $A -1e-9} "*TAU and L must be positive*"]

# ---- slow_start_at: linear in vctrl between the preset's first two runs ----
set taus [dict create vbn $tb vcm $tc]
set ra [list 0.28 [dict merge [creep vbn 0.3605 0.3605 40e-6 $tb $A $L] [creep vcm 0.5616 0.5617 100e-6 $tc $A $L]]]
set rb [list 0.48 [dict merge [creep vbn 0.3605 0.3605 20e-6 $tb $A $L] [creep vcm 0.5616 0.5617 300e-6 $tc $A $L]]]
set r [ok {::avrin::loopm::slow_start_at $taus [list $ra $rb] 0.43}]
check "slow_start_at: vbn at 0.43 V, three quarters of the way (0.360530 V)" [expr {$r ne 0 && [near [dict get $r vbn] [expr {0.3605 + 25e-6}] 1e-9]}]
check "slow_start_at: vcm at 0.43 V (0.561850 V)" [expr {$r ne 0 && [near [dict get $r vcm] [expr {0.5616 + 250e-6}] 1e-9]}]
set r [ok {::avrin::loopm::slow_start_at $taus [list $rb $ra] 0.43}]
check "slow_start_at: the runs in the other order, the same start" [expr {$r ne 0 && [near [dict get $r vbn] [expr {0.3605 + 25e-6}] 1e-9]}]
set r [ok {::avrin::loopm::slow_start_at $taus [list $ra] 0.43}]
check "slow_start_at: one run, its own start (vbn 0.36054 V, vcm 0.5617 V)" [expr {$r ne 0 && [near [dict get $r vbn] [expr {0.3605 + 40e-6}] 1e-9] && [near [dict get $r vcm] [expr {0.5616 + 100e-6}] 1e-9]}]
check "slow_start_at: three runs refused" [refused {::avrin::loopm::slow_start_at $taus [list $ra $rb $ra] 0.43} "*one or two runs*"]
check "slow_start_at: two runs at one vctrl refused" [refused {::avrin::loopm::slow_start_at $taus [list $ra $ra] 0.43} "*one vctrl*"]
check "slow_start_at: a run without vcm's measures refused" \
    [refused {::avrin::loopm::slow_start_at $taus [list $ra [list 0.48 [creep vbn 0.3605 0.3605 20e-6 $tb $A $L]]] 0.43} "*has no vcm_*"]

# ---- slow_taus ----
set t [ok {::avrin::loopm::slow_taus [file join $cases slow_bias_good.spice] 0.85 0.85}]
check "slow_taus: vbn's RF CF at rscale and cscale 0.85 (361.25 ns)" [expr {$t ne 0 && [near [dict get $t vbn] 361.25e-9 1e-15]}]
check "slow_taus: vcm's RV CV (37.49775 ns)" [expr {$t ne 0 && [near [dict get $t vcm] 37.49775e-9 1e-15]}]
set t [ok {::avrin::loopm::slow_taus [file join $cases slow_bias_good.spice] 1.15 0.85}]
check "slow_taus: rscale and cscale not swapped (1.15, 0.85: 488.75 ns)" [expr {$t ne 0 && [near [dict get $t vbn] 488.75e-9 1e-15]}]
foreach {name pattern} {slow_bias_two_r "*2 resistors on vcm*" slow_bias_noscale "*not written*rscale*" \
                        slow_bias_nosubckt "*no subcircuit bias_cgm*" slow_bias_no_cf "*0 capacitors on vbn*" missing "*can't be read*"} {
    check "slow_taus: $name refused" [refused [list ::avrin::loopm::slow_taus [file join $cases $name.spice] 1 1] $pattern]
}
check "slow_taus: a garbled rscale refused" [refused [list ::avrin::loopm::slow_taus [file join $cases slow_bias_good.spice] 0.8x 1] "*RSCALE*"]

# ---- the fixture deck's measures and start ----
set corner [dict create corner tt header /h.spice netlist /n.spice dir /d vdd 0.7]
set base [::avrin::fixture::oscillator_deck $corner 7 0.4 1e9]
check "fixture deck: without the keys no creep measure and no start" [expr {![regexp {vbn_|vcm_|\.ic v\(vbn\)} $base]}]
set deck [::avrin::fixture::oscillator_deck [dict merge $corner {slow {vbn vcm} ic {vbn 0.36059 vcm 0.5618634}}] 7 0.4 1e9]
check "fixture deck: vbn and vcm started where the start says" [regexp {(?m)^\.ic v\(vbn\)=0\.36059 v\(vcm\)=0\.5618634$} $deck]
check "fixture deck: vbn's means over 7 to 10.5 and 10.5 to 14 ns" \
    [expr {[regexp {(?m)^\.meas tran vbn_a avg v\(vbn\) from=7e-9 to=1\.05e-8$} $deck] && [regexp {(?m)^\.meas tran vbn_b avg v\(vbn\) from=1\.05e-8 to=1\.4e-8$} $deck]}]
check "fixture deck: their difference as a param, and the start at t = 0" \
    [expr {[regexp {(?m)^\.meas tran vcm_d param='vcm_b-vcm_a'$} $deck] && [regexp {(?m)^\.meas tran vcm_0 find v\(vcm\) at=0$} $deck]}]
check "fixture deck: the rest of the deck as without the keys" \
    [expr {[join [lsearch -all -inline -not -regexp [split $deck \n] {vbn_|vcm_|^\.ic v\(vbn\)|slow outputs}] \n] eq $base}]
check "fixture deck: a garbled start refused" [refused {::avrin::fixture::oscillator_deck [dict merge $corner {ic {vbn 0.36x}}] 7 0.4 1e9} "*start of vbn*"]
check "fixture deck: a node that is not the fixture's refused" [refused {::avrin::fixture::oscillator_deck [dict merge $corner {slow {xpll.vbn}}] 7 0.4 1e9} "*not a fixture node*"]

# ---- pll_deck's SLOW start ----
set tref 4e-9; set EDGE 25e-12
set deck [ok {pll_deck {corner tt vdd 0.7 header h.spice netlist n.spice} 11 {0.38 0.3795 {vbn 0.36059 vcm 0.5618634}} {} {} 1e-7 steps 1e9}]
check "pll_deck: the PLL's vbn and vcm started where SLOW says" [string match "*\n.ic v(xpll.vbn)=0.36059 v(xpll.vcm)=0.5618634\n*" $deck]
set deck2 [ok {pll_deck {corner tt vdd 0.7 header h.spice netlist n.spice} 11 {0.38 0.3795} {} {} 1e-7 steps 1e9}]
check "pll_deck: without SLOW no start of vbn" [expr {$deck2 ne 0 && ![string match "*xpll.vbn*" $deck2]}]
check "pll_deck: a garbled SLOW refused" [refused {pll_deck {corner tt vdd 0.7 header h netlist n} 11 {0.38 0.37 {vbn}} {} {} 1e-7 steps 1e9} "*{V V1 SLOW}*"]
check "pll_deck: a garbled voltage in SLOW refused" [refused {pll_deck {corner tt vdd 0.7 header h netlist n} 11 {0.38 0.37 {vbn 0.3x}} {} {} 1e-7 steps 1e9} "*start of vbn*"]

# ---- preset_vctrl_side with SLOW: the second step, the long reads and the starts passed on ----
# A stubbed fixture: the runs side by side made here in turn, each run's figures from a tuning curve
# f(v) = 4 GHz + 3.2 GHz/V (v - 0.404) + 40 GHz/V^3 (v - 0.404)^3 (so the parabola through 0.283, 0.383
# and 0.483 V has another slope at its root) and the creep measures of a node that the running ring holds
# at 0.36055 V, kicked 40 uV down from wherever it starts (vbn, RF CF 361.25 ns; its operating point
# 0.3605503 V). Each run's corner is kept, to see its keys.
namespace eval ::stub { variable corners {} }
rename ::avrin::fixture::side_by_side ::stub::real_side_by_side
rename ::avrin::fixture::oscillator_run ::stub::real_oscillator_run
proc ::avrin::fixture::side_by_side {scripts} { return [lmap s $scripts {uplevel #0 $s}] }
proc ::avrin::fixture::oscillator_run {corner band v} {
    lappend ::stub::corners $corner
    set f [expr {4e9 + 3.2e9 * ($v - 0.404) + 40e9 * ($v - 0.404) ** 3}]
    set x0 [expr {[dict exists $corner ic] ? [dict get $corner ic vbn] : 0.3605503}]
    set g [expr {0.36055 - ($x0 - 40e-6)}]
    return [dict merge [dict create f_hz $f] [creep vbn $x0 0.36055 $g $::tb $::A $::L]]
}
set fcurve [list apply {{v} { expr {4e9 + 3.2e9 * ($v - 0.404) + 40e9 * ($v - 0.404) ** 3} }}]
set fmid [{*}$fcurve 0.383]
set pc [dict create corner ff_cold vdd 0.735 dir /d]
set taus1 [dict create vbn $tb]
set p [ok {::avrin::fixture::preset_vctrl_side $pc 7 4e9 0.383 $fmid {} {} [list vbn [list ::avrin::loopm::slow_start_at $taus1] 48]}]
check "preset with SLOW: vpre within 2 uV of the curve's 4 GHz point (0.404 V)" [expr {$p ne 0 && [near [dict get $p vctrl] 0.404 2e-6]}]
check "preset with SLOW: the parabola's own Newton step is off by more than 20 uV (the second step is needed here)" \
    [expr {$p ne 0 && abs([dict get $p v_check2] - 0.404) > 20e-6}]
check "preset with SLOW: the gain is the secant's (3.2 GHz/V within 1 %), not the parabola's" \
    [expr {$p ne 0 && [near [dict get $p dfdv] 3.2e9 3.2e7] && abs([dict get $p dfdv_parabola] - 3.2e9) > 3.2e7}]
check "preset with SLOW: four runs, the last at the Newton step" [expr {$p ne 0 && [llength [dict get $p figures]] == 4 && [lindex [dict get $p figures] end 0] == [dict get $p v_check2]}]
set cs $::stub::corners
check "preset with SLOW: every run measures vbn's creep" [expr {[llength $cs] == 4 && [llength [lsearch -all -inline -not [lmap c $cs {expr {[dict exists $c slow] && [dict get $c slow] eq "vbn"}}] 1]] == 0}]
check "preset with SLOW: the first two from the operating point, the last two from a start, over 48 cycles" \
    [expr {[llength $cs] == 4 && ![dict exists [lindex $cs 0] ic] && ![dict exists [lindex $cs 1] long] \
           && [dict exists [lindex $cs 2] ic] && [lindex [dict get [lindex $cs 3] long] 0] == 48}]
check "preset with SLOW: the root and the last run start vbn so that it sits at 0.36055 V after the kick (0.36059 V)" \
    [expr {[llength $cs] == 4 && [near [dict get [lindex $cs 2] ic vbn] 0.36059 1e-9] && [near [dict get [lindex $cs 3] ic vbn] 0.36059 1e-9]}]
check "preset with SLOW: the long runs made long enough for a ring at 0.9 times the target (3.6 GHz)" \
    [expr {[llength $cs] == 4 && [lindex [dict get [lindex $cs 2] long] 1] == 3.6e9 && [lindex [dict get [lindex $cs 3] long] 1] == 3.6e9}]
check "preset with SLOW: the start it returns is the last run's" [expr {$p ne 0 && [near [dict get $p start vbn] 0.36059 1e-9]}]
set ::stub::corners {}
set p0 [ok {::avrin::fixture::preset_vctrl_side $pc 7 4e9 0.383 $fmid}]
check "preset without SLOW: three runs, no creep measure, no start, no long read (as before)" \
    [expr {$p0 ne 0 && [llength $::stub::corners] == 3 && [llength [lsearch -all -inline -regexp [lmap c $::stub::corners {dict keys $c}] {slow|ic|long}]] == 0}]
check "preset without SLOW: the Newton step's own vctrl and the parabola's slope" [expr {$p0 ne 0 && ![dict exists $p0 f_check2] && [dict get $p0 vctrl] == [expr {[dict get $p0 v_check] - ([dict get $p0 f_check] - 4e9) / [dict get $p0 dfdv]}]}]
check "preset with SLOW: a SLOW of two parts refused" [refused {::avrin::fixture::preset_vctrl_side $pc 7 4e9 0.383 $fmid {} {} {vbn x}} "*{NODES START N}*"]
rename ::avrin::fixture::side_by_side {}
rename ::avrin::fixture::oscillator_run {}
rename ::stub::real_side_by_side ::avrin::fixture::side_by_side
rename ::stub::real_oscillator_run ::avrin::fixture::oscillator_run

# ---- the long read in the fixture deck ----
set deck [::avrin::fixture::oscillator_deck [dict merge $corner {long {48 3.2e9}}] 7 0.4 1e9]
check "fixture deck long: four starts (3, 12, 21, 30) and their ends 48 cycles later" \
    [expr {[regexp {(?m)^\.meas tran t_a3 when v\(divclk\)=\{vdd/2\} rise=30 from=7e-9$} $deck] && [regexp {(?m)^\.meas tran t_b3 when v\(divclk\)=\{vdd/2\} rise=78 from=7e-9$} $deck]}]
check "fixture deck long: f_hz = 48 over the mean edges' span" \
    [expr {[regexp {(?m)^\.meas tran t_a param='\(t_a0\+t_a1\+t_a2\+t_a3\)/4'$} $deck] && [regexp {(?m)^\.meas tran f_hz param='48/\(t_b-t_a\)'$} $deck]}]
check "fixture deck long: the run long enough for 80 edges at 3.2 GHz (32 ns)" [regexp {(?m)^\.tran 1p 3\.2e-08 0 } $deck]
check "fixture deck long: no 8-cycle read beside it" [expr {![regexp {rise=11 } $deck]}]
check "fixture deck long: a count under 8 refused" [refused {::avrin::fixture::oscillator_deck [dict merge $corner {long {4 3e9}}] 7 0.4 1e9} "*at least 8*"]
check "fixture deck long: a garbled F_LOW refused" [refused {::avrin::fixture::oscillator_deck [dict merge $corner {long {48 3e9x}}] 7 0.4 1e9} "*F_LOW*"]
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
