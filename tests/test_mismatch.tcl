# Tests of benches/lib/mismatch.tcl: the seeded Gaussian draws, the flattened netlist with one
# delvtrand on every transistor instance (tests/cases/mismatch_*), its refusals, the worst-of picker,
# and the sign of delvtrand in the kit's BSIM-CMG (one ngspice run of tests/cases/mismatch_sign.sp).
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib mismatch.tcl]
source [file join $here check.tcl]
set cases [file join $here cases]
set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] avrin-test-mismatch-[pid]]
file mkdir $work
proc slurp {file} { set fh [open $file]; set t [read $fh]; close $fh; return $t }

# ---- the draws ----
set a [::avrin::mismatch::gaussians 3 50 0.015]
check "same seed, same values" [expr {$a eq [::avrin::mismatch::gaussians 3 50 0.015]}]
check "other seed, other values" [expr {$a ne [::avrin::mismatch::gaussians 4 50 0.015]}]
check "the count asked for (50; 7, odd)" [expr {[llength $a] == 50 && [llength [::avrin::mismatch::gaussians 3 7 0.015]] == 7}]
check "a shorter list is the longer one's start (fixed order)" [expr {[::avrin::mismatch::gaussians 3 7 0.015] eq [lrange $a 0 6]}]
set d [::avrin::mismatch::gaussians 11 2000 0.015]
set sum 0.0; foreach x $d { set sum [expr {$sum + $x}] }
set mean [expr {$sum / 2000}]
set ss 0.0; set in1 0
foreach x $d { set ss [expr {$ss + ($x - $mean) ** 2}]; if {abs($x) <= 0.015} { incr in1 } }
set sd [expr {sqrt($ss / 1999)}]
# 2000 draws: the mean's standard error is 0.34 mV, the sigma's 1.6 %; 2 or 1000 times sigma fails
check "2000 draws: mean within 1.5 mV of 0" [near $mean 0.0 0.0015]
check "2000 draws: sigma 15 mV within 10 % (not 7.5 or 30 mV, not 15 V)" [near $sd 0.015 0.0015]
check "2000 draws: 68 % within one sigma (a Gaussian, not uniform: 58 %)" [near [expr {$in1 / 2000.0}] 0.683 0.03]
check "sigma given in mV (15) is refused" [catch {::avrin::mismatch::gaussians 1 10 15}]
check "a seed of 0 is refused" [catch {::avrin::mismatch::gaussians 0 10 0.015}]
check "a garbled seed is refused" [catch {::avrin::mismatch::gaussians 1x 10 0.015}]
check "a threshold offset of +15 mV is written as delvtrand -15 mV (the kit's sign)" [expr {[::avrin::mismatch::delvtrand_of 0.015] == -0.015}]

# ---- the flattened netlist ----
foreach f [glob -directory $cases mismatch_*] { file copy -force $f $work }
proc deck_text {netlist} {
    global work
    set t [string map [list CASES $work] [slurp [file join $work mismatch_deck.sp]]]
    return [string map [list mismatch_good.spice $netlist] $t]
}
proc apply_case {netlist seed tag} {
    global work
    return [::avrin::mismatch::apply [deck_text $netlist] $seed 0.015 [file join $work net_$tag.spice] [file join $work table_$tag.txt]]
}
set r [apply_case mismatch_good.spice 5 a]
set net [slurp [file join $work net_a.spice]]
set deck [dict get $r deck]
set devlines {}
set ndelv 0
foreach line [split $net \n] { if {[regexp -nocase {^n} $line]} { lappend devlines $line } }
foreach line [split $deck \n] { if {[regexp -nocase {^n} $line]} { lappend devlines $line } }
set once 1
foreach line $devlines { if {[llength [regexp -all -inline -nocase {delvtrand=} $line]] != 1} { set once 0 } }
check "the case's 12 transistor instances counted (2 x (2 + 2) + 1 below top, 2 + 1 in the deck)" [expr {[dict get $r count] == 12}]
check "12 device lines, each with exactly one delvtrand" [expr {[llength $devlines] == 12 && $once}]
set table {}
foreach line [split [string trim [slurp [file join $work table_a.txt]]] \n] { if {![string match #* $line]} { lappend table $line } }
check "the table has one row a transistor (12)" [expr {[llength $table] == 12}]
set tv [dict create]
foreach row $table { dict set tv [lindex $row 0] [list [lindex $row 2] [lindex $row 3]] }
check "the table names each instance path (xt.xa.x1.np1, xi.n1, n0)" [expr {[dict exists $tv xt.xa.x1.np1] && [dict exists $tv xi.n1] && [dict exists $tv n0]}]
check "two instances of pair get different values (xt.xa.n1, xt.xb.n1)" [expr {[lindex [dict get $tv xt.xa.n1] 0] != [lindex [dict get $tv xt.xb.n1] 0]}]
set draws [::avrin::mismatch::gaussians 5 12 0.015]
set same 1; set signs 1; set i 0
foreach row $table {
    if {abs([lindex $row 2] - 1e3 * [lindex $draws $i]) > 1e-3} { set same 0 }
    if {abs([lindex $row 3] + [lindex $draws $i]) > 1e-7} { set signs 0 }
    incr i
}
check "the table's offsets are the seed's draws in the deck's order (mV)" $same
check "each delvtrand is minus its offset (V)" $signs
check "the line of xt.xa.n1 carries the table's value" [regexp "(?n)^N1 mid in vss vss nmos_rvt l=20n nfin=3 delvtrand=[format %.6e [lindex [dict get $tv xt.xa.n1] 1]]\$" $net]
check "per-instance copies named SUBCKT__PATH (pair__xt_xa, inv__xt_xb_x1)" [expr {[regexp -nocase {(?n)^\.subckt pair__xt_xa } $net] && [regexp -nocase {(?n)^\.subckt inv__xt_xb_x1 } $net]}]
check "a subcircuit with no transistor stays shared, once (rc)" [expr {[llength [regexp -all -inline -nocase {(?n)^\.subckt rc } $net]] == 1 && [regexp {(?n)^XR n out rc$} $net]}]
check "the deck's instances renamed to their copies (XT -> top__xt)" [regexp {(?n)^XT in out vdd 0 top__xt$} $deck]
check "the deck's second line states the seed and the sigma" [regexp {^[^\n]*\n\* mismatch: seed 5, [^\n]*15 mV sigma} $deck]
check "the netlist's header states the seed and the sigma" [regexp {^\* Avrin mismatch netlist: seed 5, threshold offsets of 15 mV sigma} $net]
check "the header include stays, the netlist include is replaced" [expr {[string first mismatch_header.spice $deck] > 0 && [string first mismatch_good.spice $deck] < 0 && [string first net_a.spice $deck] > 0}]
check "the .control section stays, before .end" [regexp {\.control\nrun\n\.endc\n\.end$} $deck]
check "the deck's own subcircuit (top) is no longer in the deck" [expr {![regexp -nocase {(?n)^\.subckt} $deck]}]
apply_case mismatch_good.spice 5 b
check "same seed, the same netlist" [expr {[slurp [file join $work net_b.spice]] eq $net}]
apply_case mismatch_good.spice 6 c
check "other seed, another netlist" [expr {[slurp [file join $work net_c.spice]] ne $net}]
foreach {name file} {
    "an unclosed .subckt is refused" mismatch_unclosed.spice
    "an unknown subcircuit is refused" mismatch_unknown.spice
    "an M device is refused" mismatch_mdevice.spice
    "a line that already sets delvtrand is refused" mismatch_already.spice
    "a missing netlist is refused" mismatch_not_there.spice
} {
    check $name [catch {apply_case $file 1 bad}]
}
check "a deck that instantiates an undefined subcircuit is refused" [catch {
    ::avrin::mismatch::apply [string map {{XI out o2 vdd 0 inv} {XI out o2 vdd 0 nor3}} [deck_text mismatch_good.spice]] 1 0.015 \
        [file join $work net_u.spice] [file join $work table_u.txt]
}]

# ---- an instance of multiplicity m written as its m units (tests/cases/mismatch_mult*.spice) ----
set r [apply_case mismatch_mult.spice 5 m]
set net [slurp [file join $work net_m.spice]]
set deck [dict get $r deck]
set mtable {}
foreach line [split [string trim [slurp [file join $work table_m.txt]]] \n] { if {![string match #* $line]} { lappend mtable $line } }
set mv [dict create]
set mdv [dict create]
foreach row $mtable { dict set mv [lindex $row 0] [lindex $row 2]; dict set mdv [lindex $row 0] [lindex $row 3] }
check "multiplicity: 18 units counted (inv's m=3 as 3: 2 x 6 + 1 below top, 1 + 4 in the deck)" [expr {[dict get $r count] == 18}]
check "multiplicity: the table has one row a unit (18)" [expr {[llength $mtable] == 18}]
set u [lmap k {1 2 3} { expr {[dict exists $mv xi.n1_$k] ? [dict get $mv xi.n1_$k] : ""} }]
check "multiplicity: m=3 gives units xi.n1_1 .. xi.n1_3 in the table, and no xi.n1 nor xi.n1_4" \
    [expr {"" ni $u && ![dict exists $mv xi.n1] && ![dict exists $mv xi.n1_4]}]
check "multiplicity: the 3 units have 3 different offsets" [expr {"" ni $u && [llength [lsort -unique -real $u]] == 3}]
check "multiplicity: the units of each inv copy (xt.xa.x1.n1_1 .. _3, xt.xb.x1.n1_3)" \
    [expr {[dict exists $mv xt.xa.x1.n1_1] && [dict exists $mv xt.xa.x1.n1_3] && [dict exists $mv xt.xb.x1.n1_3]}]
set ulines [regexp -all -inline -line {^N1_[0-9]+ y a vss vss nmos_lvt l=20n nfin=2 asej='2 \*9\.18e-16' m=1 delvtrand=\S+$} $net]
check "multiplicity: each unit line has the instance's nodes and sizes, m=1 and one delvtrand (3 units x 3 inv copies)" [expr {[llength $ulines] == 9}]
check "multiplicity: no line keeps m=3" [expr {![regexp -nocase {m=3} $net$deck]}]
set same 1
foreach k {1 2 3} {
    if {![regexp -line "^N1_$k y a vss vss \[^\\n\]* delvtrand=[dict get $mdv xi.n1_$k]\$" $net]} { set same 0 }
}
check "multiplicity: each unit's line carries its own row's value" $same
check "multiplicity: m=1 unchanged (NP1 one line, its m=1 kept, no NP1_1)" \
    [expr {[regexp -line {^NP1 y a vdd vdd pmos_lvt l=20n nfin=2 m=1 delvtrand=\S+$} $net] && ![regexp -nocase {NP1_} $net] && [dict exists $mv xi.np1]}]
check "multiplicity: m absent unchanged (pair's N2 one line, as xt.xa.n2)" \
    [expr {[regexp -line {^N2 out mid vss vss nmos_slvt l=20n nfin=1 delvtrand=\S+$} $net] && [dict exists $mv xt.xa.n2] && ![dict exists $mv xt.xa.n2_1]}]
set draws [::avrin::mismatch::gaussians 5 18 0.015]
set same 1; set i 0
foreach row $mtable { if {abs([lindex $row 2] - 1e3 * [lindex $draws $i]) > 1e-3} { set same 0 }; incr i }
check "multiplicity: the table's offsets are the seed's 18 draws in the order the units are met" $same
apply_case mismatch_mult.spice 5 m2
check "multiplicity: same seed, the same netlist" [expr {[slurp [file join $work net_m2.spice]] eq $net}]
check "multiplicity: without any m the netlist is as before (good case: 12, no unit names)" \
    [expr {[dict get [apply_case mismatch_good.spice 5 g] count] == 12 && ![regexp {_[0-9]+ } [slurp [file join $work net_g.spice]]]}]
check "multiplicity: m=0 is refused" [catch {apply_case mismatch_mult_zero.spice 1 bad}]
check "multiplicity: m=2.5 is refused" [catch {apply_case mismatch_mult_frac.spice 1 bad}]
foreach {name line} {
    "m=-2 is refused" "N1 d g s b nmos_lvt l=20n nfin=2 m=-2"
    "m given as an expression is refused" "N1 d g s b nmos_lvt l=20n nfin=2 m={n}"
    "m given as a parameter name is refused" "N1 d g s b nmos_lvt l=20n nfin=2 m=n"
    "m given twice is refused" "N1 d g s b nmos_lvt l=20n nfin=2 m=2 m=2"
    "an empty m is refused" "N1 d g s b nmos_lvt l=20n nfin=2 m="
} {
    check "multiplicity: $name" [catch {::avrin::mismatch::multiplicity $line test}]
}
check "multiplicity: M=4 (upper case) is read as 4" [expr {[lindex [::avrin::mismatch::multiplicity "N1 d g s b nmos_lvt nfin=2 M=4" test] 0] == 4}]
check "multiplicity: an m inside a quoted value is not read (1), one outside is (2)" [expr {
    [lindex [::avrin::mismatch::multiplicity "N1 d g s b nmos_lvt asej='2 m=9' nfin=2" test] 0] == 1 &&
    [lindex [::avrin::mismatch::multiplicity "N1 d g s b nmos_lvt asej='2 m=9' m=2" test] 0] == 2}]
check "multiplicity: a unit's name that another line has is refused (N1 m=2 beside N1_2)" [catch {
    set t [string map [list "NP1 y a vdd vdd pmos_lvt l=20n nfin=2 m=1" "N1_2 y a vdd vdd pmos_lvt l=20n nfin=2"] [slurp [file join $work mismatch_mult.spice]]]
    set fh [open [file join $work mismatch_mult_clash.spice] w]; puts $fh $t; close $fh
    apply_case mismatch_mult_clash.spice 1 bad
}]

# ---- the worst of the seeds ----
# ---- apply with the options lines stood aside (apply_aside) ----
set later [file join $work later_start.ic]
set opts ".options method=trap gminsteps=0 srcsteps=0\n.include $later"
set dtext [deck_text mismatch_good.spice]
set at [string first "\nvdd vdd 0" $dtext]
set dtext [string replace $dtext $at $at "\n$opts\n"]
check "apply_aside: apply alone refuses the include not written yet" [catch {::avrin::mismatch::apply $dtext 5 0.015 [file join $work net_s.spice] [file join $work table_s.txt]}]
set rs [ok { ::avrin::mismatch::apply_aside $dtext $opts 5 0.015 [file join $work net_s.spice] [file join $work table_s.txt] }]
set sdeck [expr {$rs eq "0" ? "" : [dict get $rs deck]}]
check "apply_aside: the options lines back, once, just before vdd's line" [expr {[llength [regexp -all -inline -line {^\.include \S+later_start\.ic$} $sdeck]] == 1 && [string first "$opts\nvdd vdd 0" $sdeck] >= 0}]
check "apply_aside: the same offsets as apply's (12 transistors, the same netlist as seed 5's)" \
    [expr {$rs ne "0" && [dict get $rs count] == 12 && [slurp [file join $work net_s.spice]] eq [slurp [file join $work net_a.spice]]}]
check "apply_aside: lines that the deck lacks are refused" [catch {::avrin::mismatch::apply_aside $dtext ".options nothing" 5 0.015 [file join $work net_s.spice] [file join $work table_s.txt]}]

# ---- another bench's deck on a flattened deck's devices (onto) ----
set fix [string map [list CASES $work] [slurp [file join $cases mismatch_onto.sp]]]
set netf [file join $work net_a.spice]
set paths {xp1 xt.xa xp2 xt.xb xv xi}
set o [::avrin::mismatch::onto $fix $netf $paths]
proc xsub {text inst} {
    foreach line [split $text \n] { if {[string tolower [lindex $line 0]] eq $inst} { return [string tolower [lindex $line end]] } }
    return ""
}
check "onto: each instance on its path's copy (xp1 pair__xt_xa, xp2 pair__xt_xb, xv inv__xi)" \
    [expr {[xsub $o xp1] eq "pair__xt_xa" && [xsub $o xp2] eq "pair__xt_xb" && [xsub $o xv] eq "inv__xi"}]
set o2 [::avrin::mismatch::onto $fix $netf {xp1 xt.xb xp2 xt.xa xv xi}]
check "onto: the paths swapped, the copies swapped (xp1 pair__xt_xb, xp2 pair__xt_xa)" \
    [expr {[xsub $o2 xp1] eq "pair__xt_xb" && [xsub $o2 xp2] eq "pair__xt_xa"}]
check "onto: a transistor-free subcircuit stays shared (XR2 rc)" [expr {[xsub $o xr2] eq "rc"}]
check "onto: the instances' nodes kept (XP1 in m vdd 0)" [regexp -nocase {(?m)^XP1 in m vdd 0 pair__xt_xa$} $o]
set incs [regexp -all -inline -line {^\.include \S+$} $o]
check "onto: the header's include kept, the netlist's replaced by one include of the flattened netlist" \
    [expr {[llength $incs] == 2 && [string match *mismatch_header.spice [lindex $incs 0]] && [lindex $incs 1] eq ".include $netf"}]
check "onto: the rest of the deck as it was (R9, .tran, the .control section)" \
    [expr {[regexp {(?m)^R9 p 0 1k$} $o] && [regexp {(?m)^\.tran 1p 10p$} $o] && [regexp {(?m)^\.control\nrun\n\.endc$} $o]}]
check "onto: every copy it names is defined in the flattened netlist" [expr {
    [regexp -nocase -line {^\.subckt pair__xt_xa } [slurp $netf]] && [regexp -nocase -line {^\.subckt inv__xi } [slurp $netf]]}]
check "onto: an instance with no path is refused" [catch {::avrin::mismatch::onto $fix $netf {xp1 xt.xa xv xi}}]
check "onto: a path whose copy the netlist does not define is refused (xt.xz)" [catch {::avrin::mismatch::onto $fix $netf {xp1 xt.xz xp2 xt.xb xv xi}}]
check "onto: a transistor of the deck's own is refused" [catch {::avrin::mismatch::onto "$fix\nN7 a b 0 0 nmos_lvt l=20n nfin=1" $netf $paths}]
check "onto: a subcircuit defined in the deck is refused" [catch {::avrin::mismatch::onto ".subckt q a\nR1 a 0 1k\n.ends\n$fix" $netf $paths}]
check "onto: a deck that includes no netlist is refused" [catch {::avrin::mismatch::onto [string map [list ".include $work/mismatch_good.spice" ""] $fix] $netf $paths}]
check "onto: an include not written yet (a run's start) stays as it is" \
    [regexp -line "^\\.include [file join $work later.ic]\$" [::avrin::mismatch::onto "$fix\n.include [file join $work later.ic]" $netf $paths]]
check "onto: a missing flattened netlist is refused" [catch {::avrin::mismatch::onto $fix [file join $work no_such.spice] $paths}]

check "worst: unequal values, the larger second" [expr {[::avrin::mismatch::worst {1 5.0 2 7.5}] eq {7.5 2}}]
check "worst: unequal values, the larger first" [expr {[::avrin::mismatch::worst {1 7.5 2 5.0}] eq {7.5 1}}]
check "worst: of five, the middle one" [expr {[lindex [::avrin::mismatch::worst {1 3 2 4 3 41 4 2 5 39}] 0] == 41}]
check "worst: a missing value is refused" [catch {::avrin::mismatch::worst {1 5.0 2 {}}}]
check "worst: a garbled value is refused" [catch {::avrin::mismatch::worst {1 5.0 2 7.5x}}]
check "worst: no seeds is refused" [catch {::avrin::mismatch::worst {}}]

# ---- the sign of delvtrand in the kit's BSIM-CMG: a threshold offset of +15 mV carries less current ----
# One operating point in ngspice (the kit's models and OSDI); at |Vgs| 0.35 V, 15 mV is about 0.84 times
# the current (a 30 mV offset would give about 0.70, the wrong sign about 1.19).
set pdk [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? $::env(PDK_ROOT) : "/opt/pdk"}]
set sdir [file join $work sign]
file mkdir $sdir
set fh [open [file join $sdir .spiceinit] w]
puts $fh "set num_threads=1\nset ng_nomodcheck\nosdi $pdk/asap7/models/osdi/bsimcmg.osdi"
close $fh
set fh [open [file join $sdir sign.sp] w]
puts $fh [string map [list MODELS $pdk/asap7/models/ngspice/7nm_TT.pm DELV [::avrin::mismatch::delvtrand_of 0.015]] [slurp [file join $cases mismatch_sign.sp]]]
close $fh
set cur [dict create]
if {[catch {exec sh -c "cd [list $sdir] && ngspice -b sign.sp" 2>@1} out]} { puts "  ngspice: $out" }
foreach line [split $out \n] { if {[regexp {^i\((\w+)\) = (\S+)$} $line -> name value]} { dict set cur $name [expr {abs($value)}] } }
set ran [expr {[dict size $cur] == 4}]
check "sign test: ngspice ran the one-device deck and printed its four currents" $ran
if {$ran} {
    set rn [expr {[dict get $cur vb] / [dict get $cur va]}]
    set rp [expr {[dict get $cur vpb] / [dict get $cur vpa]}]
    check "sign test: nmos_lvt with +15 mV of threshold carries less current, 0.84 of it (+-0.05)" [near $rn 0.84 0.05]
    check "sign test: pmos_lvt with +15 mV of threshold carries less current, 0.84 of it (+-0.05)" [near $rp 0.84 0.05]
}

file delete -force $work
puts "test_mismatch: $passed passed, $failed failed"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
