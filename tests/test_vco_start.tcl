# Tests of the oscillator decks' start (benches/lib/vco_ramp.tcl): warm_start's lines (the ring's kick
# from its balanced operating point, the clamp on vbn and vcm and its release, the bank nodes' .ic from
# WARM), the plans' check that no hold begins before the release (check_start), and the bank nodes'
# starts read from a run (bank_nodes, bank_output, node_means, bank_starts). Known answers tight enough
# to catch a factor of 2 or a swapped sign; missing and garbled inputs, which must fail.
# Run: tclsh tests/test_vco_start.tcl   (last line: "N passed, N failed"; exit 1 if any failed)

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
foreach lib {ngspice measure fixture vco_ramp} { source [file join $root benches lib $lib.tcl] }
source [file join $here check.tcl]

set corner [dict create dir build/nowhere vdd 0.7 corner tt header H netlist N]
set cfg [::avrin::vcoramp::settings $root build/nowhere $corner]

# ---- warm_start: the kick, the clamp, WARM ----
set lines [::avrin::vcoramp::warm_start $cfg]
set kick [lsearch -inline -glob $lines "ikick *"]
check "warm_start: one kick source, from 0 into outp" [ok { string match "ikick 0 outp PULSE(*" $kick }]
# PULSE(0 I 0 tr tf pw per): its charge I x (pw + (tr + tf) / 2) must be Q_KICK (1 fC): a doubled
# current or a width of T_KICK twice over is 2 fC
check "warm_start: the kick's charge is Q_KICK" [ok {
    regexp {PULSE\(0 (\S+) 0 (\S+) (\S+) (\S+) } $kick -> i tr tf pw
    near [expr {$i * ($pw + ($tr + $tf) / 2)}] [dict get $cfg Q_KICK] 1e-18
}]
set clamp [lsearch -inline -glob $lines "vclamp *"]
check "warm_start: the clamp's control at 1 from 0 to T_CLAMP, 0 from T_CLAMP + T_EDGE" [ok {
    regexp {PWL\(([^)]*)\)} $clamp -> pts
    lassign $pts t0 v0 t1 v1 t2 v2
    expr {$t0 == 0 && $v0 == 1 && abs($t1 - [dict get $cfg T_CLAMP]) < 1e-15 && $v1 == 1
          && abs($t2 - [dict get $cfg T_CLAMP] - [dict get $cfg T_EDGE]) < 1e-15 && $v2 == 0 && [llength $pts] == 6}
}]
check "warm_start: vbn and vcm each clamped to a capacitor of their own, as a conductance v(gclamp)" [ok {
    expr {"bclamp_vbn vbn vbn_hold i=v(gclamp)*(v(vbn)-v(vbn_hold))" in $lines
          && "bclamp_vcm vcm vcm_hold i=v(gclamp)*(v(vcm)-v(vcm_hold))" in $lines
          && "chold_vbn vbn_hold 0 1n" in $lines && "chold_vcm vcm_hold 0 1n" in $lines}
}]
check "warm_start: no .ic without WARM" [ok { expr {[lsearch -glob $lines ".ic*"] < 0} }]
check "warm_start: a cfg without the start's keys takes the file's values" [ok {
    set old [dict remove $cfg Q_KICK T_KICK T_CLAMP]
    expr {[::avrin::vcoramp::warm_start $old] eq $lines}
}]
check "warm_start: a kick that ends after the release refused" [refused { ::avrin::vcoramp::warm_start [dict merge $cfg {T_KICK 2e-9}] } "*T_KICK*"]
check "warm_start: a garbled charge refused" [refused { ::avrin::vcoramp::warm_start [dict merge $cfg {Q_KICK 1fx}] } "*Q_KICK*"]
check "warm_start: a negative clamp time refused" [refused { ::avrin::vcoramp::warm_start [dict merge $cfg {T_CLAMP -1e-9}] } "*T_CLAMP*"]
# WARM: nine nodes, two .ic lines (eight a line), each value as given
set warm [dict create]
foreach n [lrange [::avrin::vcoramp::bank_nodes 15] 0 8] v {1 2 3 4 5 6 7 8 9} { dict set warm $n [expr {$v * 1e-3}] }
set wl [::avrin::vcoramp::warm_start [dict merge $cfg [dict create WARM $warm]]]
check "warm_start: WARM's nodes in .ic lines of eight, each at its value" [ok {
    set ics [lsearch -all -inline -glob $wl ".ic *"]
    set got [dict create]
    foreach l $ics { foreach {- n v} [regexp -all -inline {v\(([^)]+)\)=(\S+)} $l] { dict set got $n $v } }
    expr {[llength $ics] == 2 && [dict size $got] == 9 && [dict get $got xvco.xb1.xp0] == 0.001 && [dict get $got [lindex [dict keys $warm] 8]] == 0.009}
}]
check "warm_start: a WARM node outside the cap banks refused" [refused { ::avrin::vcoramp::warm_start [dict merge $cfg {WARM {vbn 0.3}}] } "*cap banks*"]
check "warm_start: a garbled WARM value refused" [refused { ::avrin::vcoramp::warm_start [dict merge $cfg {WARM {xvco.xb1.xp0 3m}}] }]

# ---- the deck: the start's lines, the outputs no longer held apart ----
set p [::avrin::vcoramp::plan_level $cfg 3e9 4e9 lo]
set text [::avrin::vcoramp::deck $cfg 8 $p build/nowhere/x.txt 1e9]
check "deck: the kick and the clamp in the deck" [ok { expr {[string first "\nikick 0 outp" $text] > 0 && [string first "\nvclamp gclamp 0" $text] > 0} }]
check "deck: no .ic on the ring's outputs" [ok { expr {![regexp -line {^\.ic .*v\(out[pn]\)} $text]} }]

# ---- the deck's tolerance and the pins' damping ----
check "deck: reltol from RELTOL (1e-3), one options line of it" [ok {
    expr {[llength [regexp -all -inline -line {^\.options reltol=\S+$} $text]] == 1 && [regexp -line {^\.options reltol=1e-3$} $text]}
}]
check "deck: RELTOL 1e-4 given is written" [ok {
    regexp -line {^\.options reltol=1e-4$} [::avrin::vcoramp::deck [dict merge $cfg {RELTOL 1e-4}] 8 $p build/nowhere/x.txt 1e9]
}]
# band 5 = b0 and b2 high (from vdd), b1 and b3 low: each of the five pins has its R_PIN and its C_PIN
set t5 [::avrin::vcoramp::deck $cfg 5 $p build/nowhere/x.txt 1e9]
check "deck: en and b0..b3 each damped by C_PIN (1 pF) to vss, beside R_PIN from their rail" [ok {
    set ok [expr {[regexp -line {^ren vdd en } $t5] && [regexp -line {^cpen en 0 1p$} $t5]}]
    foreach i {0 1 2 3} hi {1 0 1 0} {
        if {![regexp -line "^cpb$i b$i 0 1p\$" $t5]} { set ok 0 }
        if {![regexp -line [expr {$hi ? "^rb$i vdd b$i " : "^rb$i b$i 0 "}] $t5]} { set ok 0 }
    }
    set ok
}]
check "deck: a cfg without RELTOL and C_PIN takes the file's values" [ok {
    expr {[::avrin::vcoramp::deck [dict remove $cfg RELTOL C_PIN] 5 $p build/nowhere/x.txt 1e9] eq $t5}
}]

# ---- check_start: the first hold after the release ----
check "plan_level: T_SETTLE 2 ns after a release at 1.55 ns served" [ok { dict exists $p vlo0 }]
foreach {what script} {
    plan       { ::avrin::vcoramp::plan $bad 2e9 3e9 3e9 4e9 }
    plan_step  { ::avrin::vcoramp::plan_step $bad 2e9 3e9 4e9 }
    plan_level { ::avrin::vcoramp::plan_level $bad 3e9 4e9 hi }
} {
    set bad [dict merge $cfg {T_SETTLE 1.5e-9}]
    check "$what: a hold from 1.5 ns, before the release at 1.55 ns, refused" [refused $script "*before the clamp*"]
}
check "plan_step: a cfg without T_CLAMP takes the file's (1.5 ns) and refuses T_SETTLE 1 ns" [refused {
    ::avrin::vcoramp::plan_step [dict remove [dict merge $cfg {T_SETTLE 1e-9}] T_CLAMP] 2e9 3e9 4e9 } "*before the clamp*"]

# ---- bank_nodes, bank_output ----
check "bank_nodes: band 0 has none (every bit's switches on)" [ok { expr {[::avrin::vcoramp::bank_nodes 0] eq {}} }]
check "bank_nodes: band 12 (bits 2, 3 off): 24 nodes, xp2 xn2 xp3 xn3 and band 0's xpz xnz of each bank" [ok {
    set n [::avrin::vcoramp::bank_nodes 12]
    expr {[llength $n] == 24 && "xvco.xb3.xn2" in $n && "xvco.xb4.xp3" in $n && "xvco.xb2.xnz" in $n && "xvco.xb1.xp0" ni $n && "xvco.xb1.xp1" ni $n}
}]
check "bank_nodes: band 1 (bit 0 off) and band 8 (bit 3) apart" [ok {
    expr {[lsort [::avrin::vcoramp::bank_nodes 1]] eq [lsort {xvco.xb1.xp0 xvco.xb1.xn0 xvco.xb2.xp0 xvco.xb2.xn0 xvco.xb3.xp0 xvco.xb3.xn0 xvco.xb4.xp0 xvco.xb4.xn0
                                                          xvco.xb1.xpz xvco.xb1.xnz xvco.xb2.xpz xvco.xb2.xnz xvco.xb3.xpz xvco.xb3.xnz xvco.xb4.xpz xvco.xb4.xnz}]
          && "xvco.xb2.xn3" in [::avrin::vcoramp::bank_nodes 8] && "xvco.xb2.xn0" ni [::avrin::vcoramp::bank_nodes 8]}
}]
check "bank_nodes: code 16 refused" [refused { ::avrin::vcoramp::bank_nodes 16 }]
check "bank_nodes: a garbled code refused" [refused { ::avrin::vcoramp::bank_nodes 1x }]
check "bank_output: bank 1's p node on r1p, bank 3's n node on r3n, bank 4's on outp / outn" [ok {
    expr {[::avrin::vcoramp::bank_output xvco.xb1.xp3] eq "xvco.r1p" && [::avrin::vcoramp::bank_output xvco.xb3.xn0] eq "xvco.r3n"
          && [::avrin::vcoramp::bank_output xvco.xb4.xp2] eq "outp" && [::avrin::vcoramp::bank_output xvco.xb4.xn1] eq "outn"}
}]
check "bank_output: band 0's own node xpz of bank 2 on r2p, xnz of bank 4 on outn" [ok {
    expr {[::avrin::vcoramp::bank_output xvco.xb2.xpz] eq "xvco.r2p" && [::avrin::vcoramp::bank_output xvco.xb4.xnz] eq "outn"}
}]
check "bank_output: a node of no bank refused" [refused { ::avrin::vcoramp::bank_output xvco.xb5.xp0 }]
check "bank_output: a node of no bit (xp4) refused" [refused { ::avrin::vcoramp::bank_output xvco.xb1.xp4 }]

# ---- node_means, bank_starts: sines of 2 GHz sampled unevenly ----
# x = 3 mV + 50 mV sin(w t), its output o = 0.43 V - 4 mV + 0.14 V sin(w t) but 0.43 V at t = 0 (the
# operating point's level); edges every 0.5 ns. Over whole periods the means are 3 mV and 0.426 V, so
# the start is 3 + 4 = 7 mV (a swapped sign gives -1 mV, a mean over a half period is off by tens of mV).
expr {srand(7)}
set ts {}; set xs {}; set os {}
set w0 [expr {2 * acos(-1) * 2e9}]
for {set t 0.0} {$t < 6e-9} {set t [expr {$t + 1e-12 + 4e-12 * rand()}]} {
    lappend ts $t
    lappend xs [expr {3e-3 + 0.05 * sin($w0 * $t)}]
    lappend os [expr {$t == 0 ? 0.43 : 0.426 + 0.14 * sin($w0 * $t)}]
}
set edges {}
for {set k 1} {$k <= 11} {incr k} { lappend edges [expr {$k * 0.5e-9}] }
set wv [dict create time $ts v(xvco.xb1.xp3) $xs v(xvco.r1p) $os]
check "node_means: the means over whole periods, 3 mV and 0.426 V" [ok {
    set m [::avrin::vcoramp::node_means $wv $edges 0.7e-9 5.2e-9 {xvco.xb1.xp3 xvco.r1p}]
    expr {[near [dict get $m xvco.xb1.xp3] 3e-3 2e-6] && [near [dict get $m xvco.r1p] 0.426 5e-6]}
}]
check "bank_starts: mean(x) + o(0) - mean(o) = 7 mV" [ok {
    near [dict get [::avrin::vcoramp::bank_starts $wv $edges 0.7e-9 5.2e-9 {xvco.xb1.xp3}] xvco.xb1.xp3] 7e-3 5e-6
}]
check "node_means: fewer than two edges in the window refused" [refused { ::avrin::vcoramp::node_means $wv $edges 0.6e-9 0.9e-9 {xvco.xb1.xp3} } "*two ring edges*"]
check "node_means: a missing column refused" [refused { ::avrin::vcoramp::node_means $wv $edges 0.7e-9 5.2e-9 {xvco.xb2.xp3} } "*no column*"]
check "bank_starts: the output's column missing refused" [refused { ::avrin::vcoramp::bank_starts [dict remove $wv v(xvco.r1p)] $edges 0.7e-9 5.2e-9 {xvco.xb1.xp3} } "*no column*"]
check "node_means: a column shorter than time refused" [refused { ::avrin::vcoramp::node_means [dict set wv v(xvco.r1p) [lrange $os 1 end]] $edges 0.7e-9 5.2e-9 {xvco.r1p} } "*length*"]

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
