# Tests of benches/lib/measure.tcl: each procedure on a signal with a known answer, tight enough to
# catch a factor of 2, a swapped edge or a swapped sign; every worst picked with unequal values in
# both orders; missing and garbled inputs, which must fail.
# Run: tclsh tests/test_measure.tcl   (last line: "N passed, N failed"; exit 1 if any failed)

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib measure.tcl]
namespace import ::avrin::meas::*

set passed 0
set failed 0
set tempfiles {}

# check NAME SCRIPT: SCRIPT (run at top level) must return true.
proc check {name script} {
    global passed failed
    if {[catch {uplevel #0 $script} r]} {
        puts "FAIL $name: error: $r"; incr failed
    } elseif {[string is true -strict $r]} {
        incr passed
    } else {
        puts "FAIL $name: got $r"; incr failed
    }
}

# fails NAME SCRIPT ?PATTERN?: SCRIPT must raise an error whose message matches PATTERN.
proc fails {name script {pattern "avrin::meas:*"}} {
    global passed failed
    if {[catch {uplevel #0 $script} r]} {
        if {[string match $pattern $r]} { incr passed } else { puts "FAIL $name: wrong error: $r"; incr failed }
    } else {
        puts "FAIL $name: no error, returned '$r'"; incr failed
    }
}

# near A B TOL: |A - B| <= TOL, printing both when not.
proc near {a b tol} {
    if {abs($a - $b) <= $tol} { return 1 }
    return "$a, expected $b +- $tol"
}

# A file in the temporary folder holding TEXT; its path.
proc tempfile_with {text} {
    set ch [file tempfile path avrin_meas.txt]
    puts -nonewline $ch $text
    close $ch
    lappend ::tempfiles $path
    return $path
}

set pi [expr {acos(-1)}]
expr {srand(7)}

# The tests below run inside one catch: an error outside a check (in making a test signal) counts as a
# failure and the summary line is still printed.
if {[catch {

# ---- read_wrdata: tests/cases/rc_wrdata.txt, written by ngspice 45 from tests/cases/rc_wrdata.cir ----

set rcfile [file join $here cases rc_wrdata.txt]
set rc [read_wrdata $rcfile]
check "wrdata names in header order" { expr {[dict keys $rc] eq {time v(in) v(out) i(V1)}} }
check "wrdata row count" { expr {[llength [dict get $rc time]] == 73 && [llength [dict get $rc i(V1)]] == 73} }
check "wrdata time runs 0 to 2 ns" { expr {[lindex [dict get $rc time] 0] == 0 && [near [lindex [dict get $rc time] end] 2e-9 1e-18]} }
check "wrdata pulse top is 0.7 V" { near [tcl::mathfunc::max {*}[dict get $rc v(in)]] 0.7 1e-9 }
# Ohm's law through the 1 kOhm between the columns: i(V1) = -(v(in) - v(out)) / 1k (ngspice's source
# current is negative when it delivers). A swapped column or sign breaks it.
check "wrdata columns obey i(V1) = -(v(in)-v(out))/1k" {
    set worst 0.0
    foreach vi [dict get $rc v(in)] vo [dict get $rc v(out)] i [dict get $rc i(V1)] {
        set worst [expr {max($worst, abs($i + ($vi - $vo) / 1e3))}]
    }
    expr {$worst < 1e-11 && [tcl::mathfunc::min {*}[dict get $rc i(V1)]] < -1e-4}
}
# The RC output rises through half the pulse at 5 ps (mid-ramp) + ln 2 * tau; it has reached
# 0.7 (1 - exp(-1.005)) = 0.444 V when the input falls (mid-ramp at 1.015 ns) and falls through 0.35 V
# ln(0.444 / 0.35) * tau later. The tolerance is the simulator's own error at its coarse step.
check "wrdata then edges: v(out) rises through 0.35 V at 5 ps + ln2 * 1 ns" {
    near [edges [dict get $rc time] [dict get $rc v(out)] 0.35 rise] [expr {5e-12 + log(2) * 1e-9}] 5e-12
}
check "wrdata then edges: v(out) falls through 0.35 V at 1.015 ns + ln(0.444/0.35) * 1 ns" {
    set vtop [expr {0.7 * (1 - exp(-1.005))}]
    near [edges [dict get $rc time] [dict get $rc v(out)] 0.35 fall] [expr {1.015e-9 + log($vtop / 0.35) * 1e-9}] 5e-12
}
set rctext [string trimright [read [set ch [open $rcfile]]]][close $ch]
set rclines [split $rctext \n]
fails "wrdata missing file" { read_wrdata /nonexistent/avrin_no_such_file.txt } "couldn't open*"
fails "wrdata empty file" { read_wrdata [tempfile_with ""] }
fails "wrdata header only" { read_wrdata [tempfile_with "[lindex $rclines 0]\n"] }
fails "wrdata one row" { read_wrdata [tempfile_with [join [lrange $rclines 0 1] \n]] }
fails "wrdata no header (no wr_vecnames)" { read_wrdata [tempfile_with [join [lrange $rclines 1 end] \n]] }
fails "wrdata repeated time (no wr_singlescale)" {
    read_wrdata [tempfile_with " time v(in) time v(out)\n 0 0 0 0\n 1e-12 0.1 1e-12 0.2\n"]
}
fails "wrdata truncated last row" { read_wrdata [tempfile_with "[string range $rctext 0 end-20]\n"] }
fails "wrdata nan in a row" { read_wrdata [tempfile_with [string map {-5.70060361e-04 nan} $rctext]] }
fails "wrdata text in a row" { read_wrdata [tempfile_with [string map {-5.70060361e-04 oops} $rctext]] }
fails "wrdata broken number" { read_wrdata [tempfile_with [string map {-5.70060361e-04 -5.7e-04e3} $rctext]] }

# ---- edges: a 1 GHz sine sampled unevenly (steps 2 to 8 ps), phase 0.3 rad at t = 0 ----
# v = 0.35 + 0.3 sin(2 pi f t + 0.3): rising through 0.35 V at t = (n - 0.3/2pi)/f, falling half a
# period later.

set f 1e9
set st {}; set sv {}
for {set t 0.0} {$t < 10e-9} {set t [expr {$t + 2e-12 + 6e-12 * rand()}]} {
    lappend st $t
    lappend sv [expr {0.35 + 0.3 * sin(2 * $pi * $f * $t + 0.3)}]
}
set phase0 [expr {0.3 / (2 * $pi)}]
set er [edges $st $sv 0.35 rise]
set ef [edges $st $sv 0.35 fall]
set eb [edges $st $sv 0.35 both]
check "edges rise count" { expr {[llength $er] == 10} }
check "edges rise times within 1e-4 period" {
    set worst 0.0; set n 1
    foreach t $er { set worst [expr {max($worst, abs($t - ($n - $phase0) / $f))}]; incr n }
    near $worst 0 1e-13
}
check "edges fall count" { expr {[llength $ef] == 10} }
check "edges fall times within 1e-4 period (half a period after rise)" {
    set worst 0.0; set n 0
    foreach t $ef { set worst [expr {max($worst, abs($t - ($n + 0.5 - $phase0) / $f))}]; incr n }
    near $worst 0 1e-13
}
check "edges both = rise and fall merged, in order" { expr {$eb eq [lsort -real [concat $er $ef]] && [llength $eb] == 20} }
check "edges sample exactly at threshold counted once" {
    expr {[edges {0 1 2 3} {0 1 1 0} 1 rise] eq {1.0} && [edges {0 1 2 3} {0 1 1 0} 1 fall] eq {2.0}}
}
check "edges interpolation" { near [edges {0 1e-9} {0 1} 0.25 rise] 0.25e-9 1e-21 }
fails "edges bad direction" { edges $st $sv 0.35 up }
fails "edges lengths differ" { edges $st [lrange $sv 1 end] 0.35 rise }
fails "edges empty" { edges {} {} 0.35 rise }
fails "edges no crossing" { edges {0 1 2} {0 0.1 0.2} 0.35 rise }
fails "edges no falling crossing" { edges {0 1 2} {0 0.5 0.6} 0.35 fall }
fails "edges garbled value" { edges {0 1 2} {0 x 1} 0.35 rise }
fails "edges NaN value" { edges {0 1 2} {0 nan 1} 0.35 rise }
fails "edges infinite value" { edges {0 1 2} {0 inf 1} 0.35 rise }
fails "edges time not rising" { edges {0 2 1} {0 1 0} 0.35 rise }
fails "edges bad threshold" { edges {0 1 2} {0 1 0} abc rise }

# ---- phase_errors: two 250 MHz square waves (20 ps ramps, sampled every 5 ps), fb offset known ----

# Samples of a square wave of period T, ramps of 20 ps, rising at t0 + k T, over [0, tend].
proc square {T t0 tend} {
    set ts {}; set vs {}
    for {set i 0} {$i * 5e-12 <= $tend} {incr i} {
        set t [expr {$i * 5e-12}]
        set x [expr {fmod($t - $t0 + 10 * $T, $T)}]
        lappend ts $t
        lappend vs [expr {$x < 20e-12 ? $x / 20e-12 : ($x < $T / 2 ? 1.0 : ($x < $T / 2 + 20e-12 ? 1 - ($x - $T / 2) / 20e-12 : 0.0))}]
    }
    return [list $ts $vs]
}
set T 4e-9
lassign [square $T 1e-9 60e-9] rt rv
set ref [edges $rt $rv 0.5 rise]
lassign [square $T [expr {1e-9 + 37e-12}] 60e-9] ft fv
set fblag [edges $ft $fv 0.5 rise]
lassign [square $T [expr {1e-9 - 53e-12}] 60e-9] ft fv
set fblead [edges $ft $fv 0.5 rise]
set pe [phase_errors $ref $fblag]
check "phase_errors one pair per reference cycle" { expr {[llength $pe] == [llength $ref] && [llength $pe] == 15} }
check "phase_errors t_ref is the reference edge" { near [lindex $pe 3 0] [expr {1e-9 + 3 * $T + 10e-12}] 1e-16 }
check "phase_errors fb lagging 37 ps gives +37 ps" {
    set worst 0.0
    foreach p $pe { set worst [expr {max($worst, abs([lindex $p 1] - 37e-12))}] }
    near $worst 0 1e-16
}
check "phase_errors fb leading 53 ps gives -53 ps" {
    set worst 0.0
    foreach p [phase_errors $ref $fblead] { set worst [expr {max($worst, abs([lindex $p 1] + 53e-12))}] }
    near $worst 0 1e-16
}
check "phase_errors pairs with the nearest edge: a lag of 0.6 T reads as a lead of 0.4 T" {
    set fb {}; foreach r $ref { lappend fb [expr {$r + 0.6 * $T}] }
    near [lindex [phase_errors $ref $fb] 2 1] [expr {-0.4 * $T}] 1e-16
}
check "phase_errors leaves out a cycle with no divided edge" {
    set pg [phase_errors $ref [lreplace $fblag 5 5]]
    expr {[llength $pg] == 14 && [lsearch -index 0 -real $pg [lindex $ref 5]] < 0}
}
fails "phase_errors ambiguous: divided clock at 3 times the reference" {
    set fb {}; for {set k 0} {$k < 45} {incr k} { lappend fb [expr {1e-9 + $k * $T / 3 + 1e-12}] }
    phase_errors $ref $fb
}
fails "phase_errors ambiguous: one divided edge half way between two reference edges" {
    phase_errors {0 4e-9 8e-9 12e-9} {2e-9 8.1e-9 12.1e-9}
}
fails "phase_errors ambiguous: two divided edges near one reference edge" {
    phase_errors {0 4e-9 8e-9 12e-9} {-0.5e-9 0.5e-9 8.1e-9 12.1e-9}
}
fails "phase_errors fewer than 2 pairs" { phase_errors $ref {1e-6 1.004e-6} }
fails "phase_errors one reference edge" { phase_errors [lrange $ref 0 0] $fblag }
fails "phase_errors garbled edge" { phase_errors $ref [lreplace $fblag 2 2 abc] }
fails "phase_errors edges out of order" { phase_errors [lreverse $ref] $fblag }

# ---- phase_errors_nearest: the same pairs in lock, a sawtooth out of lock ----
check "phase_errors_nearest equals phase_errors in lock (+37 ps lag)" {
    set worst 0.0
    foreach p [phase_errors_nearest $ref $fblag] q $pe { set worst [expr {max($worst, abs([lindex $p 1] - [lindex $q 1]))}] }
    expr {[llength [phase_errors_nearest $ref $fblag]] == [llength $pe] && $worst < 1e-16}
}
check "phase_errors_nearest keeps the sign: a lead of 53 ps is -53 ps" {
    near [lindex [phase_errors_nearest $ref $fblead] 4 1] -53e-12 1e-16
}
check "phase_errors_nearest out of lock: fb at 0.9 T slips, its errors span most of a period" {
    set fb {}; for {set k 0} {$k < 80} {incr k} { lappend fb [expr {0.5e-9 + $k * 0.9 * $T}] }
    set r {}; for {set k 0} {$k < 60} {incr k} { lappend r [expr {1e-9 + $k * $T}] }
    set e [phase_errors_nearest $r $fb]
    set w [wander $e 32]
    expr {[llength $e] == 60 && $w > 0.8 * $T && $w <= $T}
}
check "phase_errors_nearest pairs each edge with the nearer of two (fb 0.4 T late reads +0.4 T)" {
    set fb {}; foreach x $ref { lappend fb [expr {$x + 0.4 * $T}] }
    near [lindex [phase_errors_nearest $ref $fb] 3 1] [expr {0.4 * $T}] 1e-16
}
fails "phase_errors_nearest one reference edge" { phase_errors_nearest [lrange $ref 0 0] $fblag }
fails "phase_errors_nearest no divided edge" { phase_errors_nearest $ref {} }
fails "phase_errors_nearest garbled edge" { phase_errors_nearest $ref [lreplace $fblag 2 2 abc] }

# ---- wander and static_phase ----

set ramp {}; for {set i 0} {$i < 50} {incr i} { lappend ramp [expr {$i * 1e-12}] }
set ramp [lreplace $ramp 0 0 1e-9]   ;# an outlier before the last 32, which must not count
check "wander of a 1 ps/cycle ramp over the last 32 is 31 ps" { near [wander $ramp 32] 31e-12 1e-18 }
check "wander of the falling ramp is 31 ps" {
    set down {}; foreach e $ramp { lappend down [expr {-$e}] }
    near [wander $down 32] 31e-12 1e-18
}
check "wander: spike first then last in the window" {
    set a [lrepeat 32 0.0]
    expr {[near [wander [lreplace $a 0 0 5e-12] 32] 5e-12 1e-18] && [near [wander [lreplace $a end end -7e-12] 32] 7e-12 1e-18]}
}
check "wander of phase_errors pairs" {
    set pp {}; set i 0
    foreach p $pe { lappend pp [list [lindex $p 0] [expr {[lindex $p 1] + ($i % 2) * 3e-12}]]; incr i }
    near [wander $pp 8] 3e-12 1e-16
}
fails "wander over a skipped reference cycle" { wander [phase_errors $ref [lreplace $fblag 10 10]] 8 }
fails "wander fewer than N" { wander [lrange $ramp 0 30] 32 }
fails "wander empty" { wander {} 32 }
fails "wander garbled error" { wander [lreplace $ramp end end x] 32 }
fails "wander bad N" { wander $ramp 3.5 }
set sp {}; for {set i 0} {$i < 40} {incr i} { lappend sp [expr {-20e-12 + ($i % 2 ? 3e-12 : -3e-12)}] }
set sp [lreplace $sp 0 3 1e-9 1e-9 1e-9 1e-9]
check "static_phase of -20 ps +- 3 ps is 20 ps" { near [static_phase $sp 32] 20e-12 1e-18 }
check "static_phase of phase_errors pairs, fb lagging 37 ps" { near [static_phase $pe 8] 37e-12 1e-16 }
check "static_phase of phase_errors pairs, fb leading 53 ps" { near [static_phase [phase_errors $ref $fblead] 8] 53e-12 1e-16 }
fails "static_phase fewer than N" { static_phase [lrange $sp 0 9] 32 }
fails "static_phase garbled" { static_phase [lreplace $sp 20 20 {}] 32 }

# ---- settled_index ----

set dec {50e-12 -40e-12 30e-12 20e-12 10e-12 0.5e-12 0.2e-12 0.4e-12 0.1e-12 0.3e-12 0.2e-12}
check "settled_index finds the first settled run" { expr {[settled_index $dec 0.5e-12 4] == 5} }
check "settled_index with a wider band settles sooner" { expr {[settled_index $dec 10.5e-12 4] == 4} }
check "settled_index takes phase_errors pairs" { expr {[settled_index $pe 1e-15 4] == 0} }
fails "settled_index never settled" { settled_index $ramp 0.5e-12 8 }
fails "settled_index fewer than N" { settled_index [lrange $dec 0 2] 1e-12 4 }
fails "settled_index garbled" { settled_index [lreplace $dec 3 3 q] 1e-12 4 }
fails "settled_index element of three numbers" { settled_index [lreplace $dec 3 3 {1 2 3}] 1e-12 4 }

# ---- sample_at ----
set st {0 1e-9 2e-9 4e-9}
set sv {0 0.7 0.7 0.1}
check "sample_at interpolates within a step" { expr {abs([sample_at $st $sv 0.5e-9] - 0.35) < 1e-12} }
check "sample_at on a falling step" { expr {abs([sample_at $st $sv 3e-9] - 0.4) < 1e-12} }
check "sample_at at a sample" { expr {abs([sample_at $st $sv 2e-9] - 0.7) < 1e-12} }
check "sample_at at the first and last sample" { expr {[sample_at $st $sv 0] == 0 && abs([sample_at $st $sv 4e-9] - 0.1) < 1e-12} }
fails "sample_at before the samples" { sample_at $st $sv -1e-9 }
fails "sample_at after the samples" { sample_at $st $sv 5e-9 }
fails "sample_at unequal lengths" { sample_at $st [lrange $sv 0 2] 1e-9 }
fails "sample_at garbled value" { sample_at $st {0 x 0.7 0.1} 0.5e-9 }
fails "sample_at garbled time" { sample_at $st $sv soon }

# ---- run_end ----
# A locked run: 4 ns cycles, errors decaying from 300 ps by half a cycle; a slipping run; the same
# slip 4 cycles later, and the other sign.
set cyc 4e-9
proc mkpairs {errs} { global cyc; set out {}; set k 0; foreach e $errs { lappend out [list [expr {1e-9 + $k * $cyc}] $e]; incr k }; return $out }
set decay {}; set e 300e-12
for {set k 0} {$k < 40} {incr k} { lappend decay $e; set e [expr {$e / 2}] }
set dp [mkpairs $decay]
set tl [expr {1e-9 + 40 * $cyc}]
# Errors 300, 150, 75, ... ps: S cycles from i lie within e_i (1 - 2^-(S-1)) peak to peak. With TOL
# 1.2 ps: S = 4 from cycle 8 (1.17 ps x 7/8 = 1.03), not 7 (2.34 x 7/8 = 2.05); S = 2 from cycle 7
# (2.34 / 2 = 1.17), not 6 (4.69 / 2); S = 8 from cycle 8 (1.17 x 127/128 = 1.16).
check "run_end: a decaying run settles at cycle 8 (S = 4, TOL 1.2 ps), as settled_index says" { set r [run_end $dp $tl 6 1.2e-12 4]; expr {[dict get $r state] eq "settled" && [dict get $r index] == 8 && [settled_index $dp 1.2e-12 4] == 8} }
check "run_end: settled needs the S cycles and N more (8 + 4 + 6 - 1 = 17)" { expr {[dict get [run_end $dp $tl 6 1.2e-12 4] need] == 17} }
check "run_end: N 8, S 2: settled at 7, need 7 + 2 + 8 - 1 = 16" { set r [run_end $dp $tl 8 1.2e-12 2]; expr {[dict get $r index] == 7 && [dict get $r need] == 16} }
check "run_end: N 2, S 8 (the other order): settled at 8, need 8 + 8 + 2 - 1 = 17" { set r [run_end $dp $tl 2 1.2e-12 8]; expr {[dict get $r index] == 8 && [dict get $r need] == 17} }
check "run_end: a band twice as wide (2.4 ps, S = 4) settles a cycle sooner, at 7" { expr {[dict get [run_end $dp $tl 6 2.4e-12 4] index] == 7} }
check "run_end: a tighter band settles later" { expr {[dict get [run_end $dp $tl 6 0.1e-12 4] index] > [dict get [run_end $dp $tl 6 1.2e-12 4] index]} }
check "run_end: settling is judged on S cycles, not N (14 cycles kept, N = 32, S = 4)" { expr {[dict get [run_end [lrange $dp 0 13] $tl 32 1.2e-12 4] state] eq "settled"} }
check "run_end: fewer than S settled cycles is still settling" { expr {[dict get [run_end [lrange $dp 0 9] $tl 6 1.2e-12 4] state] eq "settling"} }
check "run_end: too few cycles is still settling" { expr {[dict get [run_end [lrange $dp 0 5] $tl 8 1e-12 8] state] eq "settling"} }
set slip {100e-12 300e-12 800e-12 1500e-12 1900e-12 -1800e-12 -1200e-12 -500e-12 200e-12 900e-12}
check "run_end: a slip is found at its cycle" { set r [run_end [mkpairs $slip] $tl 4 1e-12 4]; expr {[dict get $r state] eq "lost" && [dict get $r index] == 5} }
check "run_end: lost ends at the slip, N = 32 or not" { expr {[dict get [run_end [mkpairs $slip] $tl 32 1e-12 8] need] == 5 && [dict get [run_end [mkpairs $slip] $tl 3 1e-12 2] need] == 5} }
set neg {}; foreach e $slip { lappend neg [expr {-$e}] }
check "run_end: a slip of the other sign" { set r [run_end [mkpairs $neg] $tl 4 1e-12 4]; expr {[dict get $r state] eq "lost" && [dict get $r index] == 5 && [dict get $r need] == 5} }
check "run_end: a slip later is found later" { set r [run_end [mkpairs [concat {0 0 0 0} $slip]] $tl 4 1e-12 8]; expr {[dict get $r index] == 9 && [dict get $r need] == 9} }
check "run_end: a slip wins over a settled stretch after it" { expr {[dict get [run_end [mkpairs [concat $slip [lrepeat 20 0.0]]] $tl 4 1e-12 4] state] eq "lost"} }
check "run_end: a slip wins over a settled stretch before it" { set r [run_end [mkpairs [concat [lrepeat 10 0.0] $slip]] $tl 32 1e-12 8]; expr {[dict get $r state] eq "lost" && [dict get $r index] == 15} }
check "run_end: a jump under half a period is no slip" { expr {[dict get [run_end [mkpairs {0 1.9e-9 0 0 0 0}] $tl 4 1e-12 4] state] ne "lost"} }
# the last pair, within half a period of the data's end, is left out: a false jump there is no slip
set tail [mkpairs [concat [lrepeat 10 0.0] {-3.9e-9}]]
check "run_end: a pair near the data's end is left out" { expr {[dict get [run_end $tail [expr {[lindex $tail end 0] + 1e-9}] 4 1e-12 4] state] eq "settled"} }
check "run_end: the same pair well before the end is a slip" { expr {[dict get [run_end $tail [expr {[lindex $tail end 0] + 3e-9}] 4 1e-12 4] state] eq "lost"} }
fails "run_end: fewer than 2 pairs" { run_end [lrange $dp 0 0] $tl 4 1e-12 4 }
fails "run_end: a garbled pair" { run_end [lreplace $dp 3 3 {x 1}] $tl 4 1e-12 4 }
fails "run_end: a pair of three" { run_end [lreplace $dp 3 3 {1 2 3}] $tl 4 1e-12 4 }
fails "run_end: TLAST not a number" { run_end $dp soon 4 1e-12 4 }
fails "run_end: N below 2" { run_end $dp $tl 1 1e-12 4 }
fails "run_end: S below 2" { run_end $dp $tl 4 1e-12 1 }
fails "run_end: S garbled" { run_end $dp $tl 4 1e-12 eight }
fails "run_end: S missing" { run_end $dp $tl 4 1e-12 } "wrong # args*"
fails "wander element of three numbers" { wander [lreplace $ramp end end {1 2 3}] 32 }

# ---- fout_ppm: rising edges of a clock 50 ppm fast, after 100 periods 1000 ppm slow ----

set oe {}; set t 0.0
for {set k 0} {$k < 100} {incr k} { lappend oe $t; set t [expr {$t + 1 / (4e9 * (1 - 1e-3))}] }
set tsplit $t
for {set k 0} {$k < 600} {incr k} { lappend oe $t; set t [expr {$t + 1 / (4e9 * (1 + 50e-6))}] }
check "fout_ppm 50 ppm fast" { near [fout_ppm $oe $tsplit $t 4e9] 50 0.01 }
check "fout_ppm window includes the slow part" { near [fout_ppm $oe 0 [expr {$tsplit - 1e-15}] 4e9] 1000 0.1 }
check "fout_ppm below target reads positive" { near [fout_ppm $oe $tsplit $t 4.0004e9] 50 0.02 }
fails "fout_ppm one edge in window" { fout_ppm $oe 1e-15 1.5e-10 4e9 }
fails "fout_ppm T1 <= T0" { fout_ppm $oe 1e-7 1e-8 4e9 }
fails "fout_ppm zero target" { fout_ppm $oe 0 1e-7 0 }
fails "fout_ppm garbled edges" { fout_ppm [lreplace $oe 4 4 z] 0 1e-7 4e9 }

# ---- spur_dbc: a 4 GHz clock with a sinusoidal time modulation of amplitude A at 250 MHz ----
# t_k = k / f + A sin(2 pi 250 MHz k / f + 0.7): expected 20 log10(pi * 4 GHz * A).

proc pmclock {fout a {fmod 250e6} {n 1200} {a2 0.0}} {
    set out {}
    for {set k 0} {$k < $n} {incr k} {
        set t0 [expr {$k / $fout}]
        lappend out [expr {1e-9 + $t0 + $a * sin(2 * acos(-1) * $fmod * $t0 + 0.7)
                                   + $a2 * sin(2 * acos(-1) * 2 * $fmod * $t0 + 0.2)}]
    }
    return $out
}
set fo [expr {4e9 * (1 + 2e-4)}]
check "spur_dbc of 0.5 ps modulation is 20 log10(pi f A)" {
    near [spur_dbc [pmclock $fo 0.5e-12] 0 1 250e6 4e9] [expr {20 * log10($pi * 4e9 * 0.5e-12)}] 0.05
}
check "spur_dbc of 2 ps modulation (12 dB up)" {
    near [spur_dbc [pmclock $fo 2e-12] 0 1 250e6 4e9] [expr {20 * log10($pi * 4e9 * 2e-12)}] 0.05
}
check "spur_dbc ignores a larger tone at twice the reference" {
    near [spur_dbc [pmclock $fo 0.5e-12 250e6 1200 3e-12] 0 1 250e6 4e9] [expr {20 * log10($pi * 4e9 * 0.5e-12)}] 0.05
}
check "spur_dbc in a window of the edges" {
    near [spur_dbc [pmclock $fo 1e-12] 50e-9 250e-9 250e6 4e9] [expr {20 * log10($pi * 4e9 * 1e-12)}] 0.05
}
check "spur_dbc of an ideal clock is the -200 dBc floor" { expr {[spur_dbc [pmclock 4e9 0.0] 0 1 250e6 4e9] == -200.0} }
fails "spur_dbc shorter than 2 reference periods" { spur_dbc [pmclock $fo 1e-12] 0 6e-9 250e6 4e9 }
fails "spur_dbc too few edges a reference period" { spur_dbc [pmclock 0.8e9 1e-12 250e6 100] 0 1 250e6 4e9 }
fails "spur_dbc garbled edges" { spur_dbc [lreplace [pmclock $fo 1e-12] 9 9 {}] 0 1 250e6 4e9 }
fails "spur_dbc bad FREF" { spur_dbc [pmclock $fo 1e-12] 0 1 -250e6 4e9 }

# ---- mean_power: supply current of known mean, sampled unevenly over 10 ns ----
# i = -(1 mA + 0.5 mA sin(2 pi 1 GHz t)) (the source delivering), 0.7 V: 0.7 mW over whole periods.

set pt {}; set pi_ {}; set pv {}
for {set t 0.0} {$t < 10e-9} {set t [expr {$t + 1e-12 + 2e-12 * rand()}]} {
    lappend pt $t
    set s [expr {sin(2 * $pi * 1e9 * $t)}]
    lappend pi_ [expr {-(1e-3 + 0.5e-3 * $s)}]
    lappend pv [expr {0.7 + 0.07 * $s}]
}
check "mean_power of a delivering source (negative current), 0.7 V" { near [mean_power $pt $pi_ 0.7 1e-9 9e-9] 0.7 1e-5 }
check "mean_power of the same current reported positive" {
    set pos {}; foreach i $pi_ { lappend pos [expr {-$i}] }
    near [mean_power $pt $pos 0.7 1e-9 9e-9] 0.7 1e-5
}
check "mean_power with a voltage list: 0.7 mW + 0.07 * 0.5 mA / 2" { near [mean_power $pt $pi_ $pv 1e-9 9e-9] 0.7175 1e-5 }
check "mean_power window ends interpolated" { near [mean_power {0 1e-9 2e-9} {0 -2e-3 -2e-3} 0.7 0.5e-9 1.5e-9] 1.225 1e-12 }
fails "mean_power window outside the samples" { mean_power $pt $pi_ 0.7 1e-9 20e-9 }
fails "mean_power lengths differ" { mean_power $pt [lrange $pi_ 1 end] 0.7 1e-9 9e-9 }
fails "mean_power voltage list too short" { mean_power $pt $pi_ {0.7 0.7} 1e-9 9e-9 }
fails "mean_power garbled current" { mean_power $pt [lreplace $pi_ 100 100 nan] 0.7 1e-9 9e-9 }
fails "mean_power garbled voltage" { mean_power $pt $pi_ volts 1e-9 9e-9 }
fails "mean_power empty" { mean_power {} {} 0.7 0 1 }

# ---- duty: a 4 GHz clock high for 30 % of each period ----

set T4 250e-12
set dr {}; set df {}
for {set k 0} {$k < 40} {incr k} { lappend dr [expr {1e-9 + $k * $T4}]; lappend df [expr {1e-9 + ($k + 0.3) * $T4}] }
check "duty_pct of a 30 % clock" { near [duty_pct $dr $df 0 1] 30 1e-9 }
check "duty_pct with rise and fall swapped reads 70 %" { near [duty_pct $df $dr 0 1] 70 1e-9 }
check "duty_error_pct of a 30 % clock is 20" { near [duty_error_pct $dr $df 0 1] 20 1e-9 }
check "duty_error_pct of a 45 % clock is 5" {
    set f45 {}; foreach r $dr { lappend f45 [expr {$r + 0.45 * $T4}] }
    near [duty_error_pct $dr $f45 0 1] 5 1e-9
}
check "duty_pct in a window" { near [duty_pct $dr $df 2e-9 5e-9] 30 1e-9 }
fails "duty two falling edges in a period" { duty_pct $dr [lsort -real [concat $df 2.01e-9]] 0 1 }
fails "duty no falling edge in a period" { duty_pct $dr [lreplace $df 5 5] 0 1 }
fails "duty no whole period" { duty_pct $dr $df 2e-9 2.1e-9 }
fails "duty garbled" { duty_pct $dr [lreplace $df 1 1 w] 0 1 }

# ---- vco_figures ----
# Band c tunes 0.1 to 0.6 V over [lo_c, lo_c + 0.4 GHz], frequency falling with the code:
# lo_c = 4.6 - 0.15 c GHz, so adjacent bands overlap 0.25 of 0.4 GHz = 62.5 %, kvco 0.8 GHz/V.

proc bands {{edit {}}} {
    set out {}
    for {set c 0} {$c < 16} {incr c} {
        set lo [expr {(4.6 - 0.15 * $c) * 1e9}]
        set fm [expr {$lo + 0.2e9}]
        set b [dict create band $c v_lo 0.1 v_hi 0.6 f_lo $lo f_hi [expr {$lo + 0.4e9}] \
                   f_mid $fm f_mid_vlo [expr {$fm * (1 - 0.001)}] f_mid_vhi [expr {$fm * (1 + 0.001)}]]
        if {[dict exists $edit $c]} { set b [dict merge $b [dict get $edit $c]] }
        lappend out $b
    }
    return $out
}
set v0 [vco_figures [bands]]
check "vco fmin is band 15's low end" { near [dict get $v0 fmin_ghz] [expr {4.6 - 0.15 * 15}] 1e-12 }
check "vco fmax is band 0's high end" { near [dict get $v0 fmax_ghz] 5.0 1e-12 }
check "vco overlap 62.5 %" { near [dict get $v0 overlap_pct] 62.5 1e-9 }
check "vco pushing 0.1 %/%" { near [dict get $v0 pushing] 0.1 1e-9 }
check "vco kvco 0.8 GHz/V, 16 of them" {
    expr {[llength [dict get $v0 kvco]] == 16 && [near [tcl::mathfunc::min {*}[dict get $v0 kvco]] 0.8 1e-9] && [near [tcl::mathfunc::max {*}[dict get $v0 kvco]] 0.8 1e-9]}
}
check "vco kvco negative when frequency falls with control" {
    near [lindex [dict get [vco_figures [bands {4 {f_lo 4.4e9 f_hi 4.0e9}}]] kvco] 4] -0.8 1e-9
}
check "vco band order given shuffled" { expr {[vco_figures [lreverse [bands]]] eq $v0} }
check "vco extra keys in a band dict are ignored" { expr {[vco_figures [bands {5 {c 99 lo 1 note x}}]] eq $v0} }
# Worsts picked in both orders, with unequal values.
check "vco fmin from a low code and fmax from a high code" {
    set v [vco_figures [bands {0 {f_lo 2.2e9 f_hi 5.0e9} 15 {f_lo 2.35e9 f_hi 5.3e9}}]]
    expr {[near [dict get $v fmin_ghz] 2.2 1e-12] && [near [dict get $v fmax_ghz] 5.3 1e-12]}
}
check "vco fmin from a high code and fmax from a low code" {
    set v [vco_figures [bands {0 {f_lo 2.35e9 f_hi 5.3e9} 15 {f_lo 2.2e9 f_hi 5.0e9}}]]
    expr {[near [dict get $v fmin_ghz] 2.2 1e-12] && [near [dict get $v fmax_ghz] 5.3 1e-12]}
}
# Band 2 narrowed to [4.3, 4.5] GHz: overlap with band 3 [4.15, 4.55] is 0.2 of 0.2 = 100 %, with
# band 1 [4.45, 4.85] 0.05 of 0.2 = 25 %. Band 12 moved to [2.5, 2.9]: band 11 [2.95, 3.35] leaves a
# gap of 0.05 GHz over the narrower 0.4 = -12.5 %, band 13 [2.65, 3.05] overlaps 0.25 = 62.5 %.
check "vco overlap worst at a low pair (25 %) before a high one (-12.5 % gap)" {
    near [dict get [vco_figures [bands {2 {f_lo 4.3e9 f_hi 4.5e9} 12 {f_lo 2.5e9 f_hi 2.9e9}}]] overlap_pct] -12.5 1e-9
}
# Band 12 moved to [2.7, 3.1]: 0.15 of 0.4 = 37.5 % with band 11, 0.35 = 87.5 % with band 13.
check "vco overlap 25 % at a low pair, 37.5 % at a high one" {
    near [dict get [vco_figures [bands {2 {f_lo 4.3e9 f_hi 4.5e9} 12 {f_lo 2.7e9 f_hi 3.1e9}}]] overlap_pct] 25 1e-9
}
# Band 2 moved to [4.75, 5.15]: 0.1 of 0.4 = 25 % with band 1, a gap of 0.2 = -50 % with band 3.
# Band 12 narrowed to [2.85, 3.05]: 0.1 of 0.2 = 50 % with band 11, 100 % with band 13.
check "vco overlap gap at a low pair (-50 %), 50 % at a high one" {
    near [dict get [vco_figures [bands {2 {f_lo 4.75e9 f_hi 5.15e9} 12 {f_lo 2.85e9 f_hi 3.05e9}}]] overlap_pct] -50 1e-9
}
check "vco pushing worst at band 3 (0.3) over band 12 (0.2)" {
    near [dict get [vco_figures [bands {3 {f_mid 4.35e9 f_mid_vlo 4.33695e9 f_mid_vhi 4.36305e9} 12 {f_mid 3.0e9 f_mid_vlo 2.994e9 f_mid_vhi 3.006e9}}]] pushing] 0.3 1e-6
}
check "vco pushing worst at band 12 (0.3) over band 3 (0.2), falling with vdd" {
    near [dict get [vco_figures [bands {3 {f_mid 4.35e9 f_mid_vlo 4.3587e9 f_mid_vhi 4.3413e9} 12 {f_mid 3.0e9 f_mid_vlo 3.009e9 f_mid_vhi 2.991e9}}]] pushing] 0.3 1e-6
}
fails "vco 15 bands" { vco_figures [lrange [bands] 0 14] }
fails "vco 17 bands" { vco_figures [concat [bands] [lrange [bands] 0 0]] }
fails "vco repeated code" { vco_figures [lreplace [bands] 15 15 [lindex [bands] 0]] }
fails "vco missing key" { vco_figures [lreplace [bands] 7 7 [dict remove [lindex [bands] 7] f_mid_vhi]] }
fails "vco zero frequency" { vco_figures [bands {9 {f_lo 0}}] }
fails "vco negative frequency" { vco_figures [bands {9 {f_mid_vlo -1e9}}] }
fails "vco v_hi <= v_lo" { vco_figures [bands {9 {v_hi 0.1}}] }
fails "vco no tuning range" { vco_figures [bands {9 {f_lo 3.25e9 f_hi 3.25e9}}] }
fails "vco garbled value" { vco_figures [bands {9 {f_hi 3.x}}] }
fails "vco empty" { vco_figures {} }

} err]} {
    puts "FAIL tests stopped by an error outside a check: $err"
    incr failed
}

foreach p $tempfiles { file delete $p }
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
