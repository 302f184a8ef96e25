# Tests of the oscillator bench's one-run measurements in benches/lib/measure.tcl (rising_rows,
# period_points, hold_hz, hold_drift, pass_average, curve_hz): each on a signal with a known answer, tight enough to
# catch a factor of 2, a swapped edge or a swapped sign; missing and garbled inputs, which must fail.
# None of them picks a worst.
# Run: tclsh tests/test_vco_ramp.tcl   (last line: "N passed, N failed"; exit 1 if any failed)

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib measure.tcl]
namespace import ::avrin::meas::*

source [file join $here check.tcl]

# refused SCRIPT ?PATTERN?: 1 when SCRIPT raises an error whose message matches PATTERN.
proc refused {script {pattern "avrin::meas:*"}} {
    if {![catch {uplevel #0 $script} r]} { puts "  no error, returned '$r'"; return 0 }
    if {![string match $pattern $r]} { puts "  wrong error: $r"; return 0 }
    return 1
}

# The rising edges of a clock whose frequency rises linearly, f(t) = F0 + A t, from phase 0 at t = 0:
# its phase is F0 t + A t^2 / 2 cycles, so edge n lies at (sqrt(F0^2 + 2 A n) - F0) / A. Over one
# period the mean frequency is exactly f at the period's middle (f is linear in t).
proc chirp_edges {f0 a n} {
    set out {}
    for {set k 1} {$k <= $n} {incr k} { lappend out [expr {(sqrt($f0 * $f0 + 2.0 * $a * $k) - $f0) / $a}] }
    return $out
}

# Edges of a clock of constant frequency F from T0: T0, T0 + 1/F, ... (N edges).
proc steady_edges {f t0 n} {
    set out {}
    for {set k 0} {$k < $n} {incr k} { lappend out [expr {$t0 + $k / double($f)}] }
    return $out
}

expr {srand(11)}

if {[catch {

# ---- rising_rows: a repeated time (a breakpoint's row) left out in every column ----
set rr [rising_rows [dict create time {0 1e-12 1e-12 2e-12 3e-12} v(a) {0.1 0.2 0.25 0.3 0.4} i(b) {1 2 3 4 5}]]
check "rising_rows: the second row of a repeated time left out" [ok { expr {[dict get $rr time] eq {0 1e-12 2e-12 3e-12}} }]
check "rising_rows: every column shortened in step, the first row of the pair kept" [ok {
    expr {[dict get $rr v(a)] eq {0.1 0.2 0.3 0.4} && [dict get $rr i(b)] eq {1 2 4 5}}
}]
check "rising_rows: a time that falls back is left out too" [ok {
    expr {[dict get [rising_rows [dict create time {0 2 1 3} x {a b c d}]] x] eq {a b d}}
}]
check "rising_rows: rising times unchanged" [ok {
    set d [dict create time {0 1 2} x {5 6 7}]
    expr {[rising_rows $d] eq $d}
}]
check "rising_rows: no time column" [refused { rising_rows [dict create t {0 1} x {1 2}] }]
check "rising_rows: columns of unequal length" [refused { rising_rows [dict create time {0 1 2} x {1 2}] }]
check "rising_rows: a garbled time" [refused { rising_rows [dict create time {0 1x 2} x {1 2 3}] }]
check "rising_rows: one row left" [refused { rising_rows [dict create time {1 1 1} x {1 2 3}] }]
check "rising_rows: not a dict" [refused { rising_rows {time} }]

# ---- period_points: a chirp 2 GHz + 0.1 GHz/ns, the control a ramp sampled unevenly ----
# The control c(t) = 0.15 + 0.1 V/ns * t, sampled every 1 to 6 ps over 0 .. 3 ns: linear, so
# interpolation gives it exactly at any middle.
set F0 2e9; set A 1e17
set ce [chirp_edges $F0 $A 6]
set ts {}; set cs {}
for {set t 0.0} {$t < 3e-9} {set t [expr {$t + 1e-12 + 5e-12 * rand()}]} { lappend ts $t; lappend cs [expr {0.15 + 1e8 * $t}] }
lappend ts 3e-9; lappend cs [expr {0.15 + 1e8 * 3e-9}]
set pp [period_points $ce $ts $cs]
check "period_points: one point a period" [ok { expr {[llength $pp] == 5} }]
check "period_points: t is each period's middle" [ok {
    set worst 0.0
    foreach p $pp a [lrange $ce 0 end-1] b [lrange $ce 1 end] { set worst [expr {max($worst, abs([lindex $p 0] - ($a + $b) / 2))}] }
    near $worst 0 1e-21
}]
# f at the middle of period k is F0 + A t_mid: a half or doubled frequency, or the period's start or
# end taken for its middle (0.23 ns apart here, 23 MHz of chirp), is far outside 1 kHz.
check "period_points: f = 1/period = the chirp's frequency at the period's middle" [ok {
    set worst 0.0
    foreach p $pp { set worst [expr {max($worst, abs([lindex $p 1] - ($F0 + $A * [lindex $p 0])))}] }
    near $worst 0 1e3
}]
check "period_points: c is the control at the period's middle" [ok {
    set worst 0.0
    foreach p $pp { set worst [expr {max($worst, abs([lindex $p 2] - (0.15 + 1e8 * [lindex $p 0])))}] }
    near $worst 0 1e-12
}]
check "period_points: frequencies positive and rising with the chirp" [ok {
    set prev 0
    set ok 1
    foreach p $pp { if {!([lindex $p 1] > $prev)} { set ok 0 }; set prev [lindex $p 1] }
    expr {$ok && [lindex $pp 0 1] > 2e9}
}]
check "period_points: one edge" [refused { period_points [lrange $ce 0 0] $ts $cs }]
check "period_points: edges not ascending" [refused { period_points [lreverse $ce] $ts $cs }]
check "period_points: TIMES and CTRL of unequal length" [refused { period_points $ce $ts [lrange $cs 1 end] }]
check "period_points: a middle after the last sample" [refused { period_points [concat $ce 4e-9 5e-9] $ts $cs }]
check "period_points: a garbled control value" [refused { period_points $ce $ts [lreplace $cs 100 100 x] }]
check "period_points: a garbled edge" [refused { period_points [lreplace $ce 2 2 1.2e-9x] $ts $cs }]
check "period_points: no samples" [refused { period_points $ce {} {} }]

# ---- hold_hz and hold_drift: steady 3 GHz edges, and a hold that steps in frequency ----
set se [steady_edges 3e9 1e-9 40]
# [1.1 ns, 3.0 ns] holds the edges from 1.0 + 1/3 ns to 3.0 ns: 6 .. 18 of them, 17 periods ... exactly
# the edges k = 1 .. 6 (1.333 .. 3.0 ns), 5 whole periods at 3 GHz.
check "hold_hz: steady 3 GHz" [ok { near [hold_hz $se 1.1e-9 3.0e-9 4 1e-6] 3e9 1e-3 }]
check "hold_drift: steady hold, no drift" [ok { near [hold_drift $se 1.1e-9 3.0e-9] 0 1e-12 }]
# Periods 1/2.9 GHz for 4, then 1/3.1 GHz for 4 (rising): the window's mean is 8 over their sum, the
# halves 2.9 and 3.1 GHz, drift (3.1 - 2.9) / f; falling the other way round, drift negative.
proc step_edges {fa fb} {
    set out [list 0.0]
    foreach f [list $fa $fa $fa $fa $fb $fb $fb $fb] { lappend out [expr {[lindex $out end] + 1.0 / $f}] }
    return $out
}
set rise [step_edges 2.9e9 3.1e9]
set fall [step_edges 3.1e9 2.9e9]
set fmean [expr {8.0 / (4 / 2.9e9 + 4 / 3.1e9)}]
check "hold_hz: mean over whole periods of a stepping hold" [ok { near [hold_hz $rise -1e-12 [expr {[lindex $rise end] + 1e-12}] 8 0.1] $fmean 1e-2 }]
check "hold_drift: rising hold, positive drift (f2 - f1) / f" [ok { near [hold_drift $rise -1e-12 1e-8] [expr {0.2e9 / $fmean}] 1e-12 }]
check "hold_drift: falling hold, negative drift" [ok { near [hold_drift $fall -1e-12 1e-8] [expr {-0.2e9 / $fmean}] 1e-12 }]
# An odd count leaves the middle period out: periods 2.9 x 4, 3.0, 3.1 x 4 GHz have halves 2.9 and 3.1.
check "hold_drift: an odd count leaves the middle period out" [ok {
    set e [list 0.0]
    foreach f {2.9e9 2.9e9 2.9e9 2.9e9 3.0e9 3.1e9 3.1e9 3.1e9 3.1e9} { lappend e [expr {[lindex $e end] + 1.0 / $f}] }
    near [hold_drift $e -1e-12 1e-8] [expr {0.2e9 * [lindex $e end] / 9}] 1e-12
}]
check "hold_hz: a drift of 6.7 % refused at 1e-4" [refused { hold_hz $rise -1e-12 1e-8 8 1e-4 } "avrin::meas: not settled*"]
check "hold_hz: falling the same, refused" [refused { hold_hz $fall -1e-12 1e-8 8 1e-4 } "avrin::meas: not settled*"]
check "hold_hz: fewer whole periods than NMIN" [refused { hold_hz $se 1.1e-9 3.0e-9 6 1e-6 } "*fewer than 6*"]
check "hold_hz: NMIN odd" [refused { hold_hz $se 1.1e-9 3.0e-9 3 1e-6 }]
check "hold_hz: NMIN below 2" [refused { hold_hz $se 1.1e-9 3.0e-9 0 1e-6 }]
check "hold_hz: negative TOL" [refused { hold_hz $se 1.1e-9 3.0e-9 4 -1e-6 }]
check "hold_hz: T1 before T0" [refused { hold_hz $se 3.0e-9 1.1e-9 4 1e-6 }]
check "hold_hz: a window with one edge" [refused { hold_hz $se 1.1e-9 1.4e-9 2 1e-6 }]
check "hold_hz: a window after the edges" [refused { hold_hz $se 1e-6 2e-6 2 1e-6 }]
check "hold_hz: garbled edge" [refused { hold_hz [lreplace $se 3 3 nan] 1.1e-9 3.0e-9 4 1e-6 }]
check "hold_hz: garbled window" [refused { hold_hz $se 1.1e-9 3.0e-9x 4 1e-6 }]
check "hold_drift: no edges" [refused { hold_drift {} 0 1e-9 }]

# ---- pass_average: a straight tuning curve f = 2 GHz + 1 GHz/V * c, lagging 8 mV each way ----
# Up pass read at c where the ring still runs at c - 8 mV, down pass at c + 8 mV: the average is the
# curve, the half difference (up - down) / 2 is -8 MHz (the up pass lies below on a rising curve).
proc fs {c} { expr {2e9 + 1e9 * $c} }
set up {}; set dn {}
for {set k 0} {$k <= 8} {incr k} {
    set cu [expr {0.15 + 0.05 * $k}]
    lappend up [list [expr {1e-9 + 0.5e-9 * $k}] [fs [expr {$cu - 0.008}]] $cu]
}
# the down pass in time order: control falling, its points between the up pass's
for {set k 0} {$k <= 7} {incr k} {
    set cd [expr {0.525 - 0.05 * $k}]
    lappend dn [list [expr {6e-9 + 0.5e-9 * $k}] [fs [expr {$cd + 0.008}]] $cd]
}
set avg [pass_average $up $dn]
check "pass_average: up points within the down pass's range, 0.2 .. 0.5 V" [ok {
    expr {[llength $avg] == 7 && [near [lindex $avg 0 0] 0.2 1e-12] && [near [lindex $avg end 0] 0.5 1e-12]}
}]
check "pass_average: the average is the curve itself" [ok {
    set worst 0.0
    foreach p $avg { set worst [expr {max($worst, abs([lindex $p 1] - [fs [lindex $p 0]]))}] }
    near $worst 0 1
}]
check "pass_average: the half difference is -8 MHz (up lags below on a rising curve)" [ok {
    set worst 0.0
    foreach p $avg { set worst [expr {max($worst, abs([lindex $p 2] + 8e6))}] }
    near $worst 0 1
}]
check "pass_average: passes given the other way round flip the sign, keep the average" [ok {
    set sw [pass_average $dn $up]
    expr {[near [lindex $sw 0 2] 8e6 1] == 1 && [near [lindex $sw 0 1] [fs [lindex $sw 0 0]] 1] == 1}
}]
check "pass_average: points in order of control whatever the order given" [ok { expr {[pass_average [lreverse $up] $dn] eq $avg} }]
# a bent curve: f = 2 GHz + 1 GHz/V c - 2 GHz/V^2 (c - 0.35)^2, no lag: the down pass linear between its
# points 0.05 V apart misses by 2 GHz/V^2 * 0.025^2 = 1.25 MHz midway; the average by half that
check "pass_average: a bent curve, the down pass's linear interpolation (0.625 MHz at most)" [ok {
    set u {}; set d {}
    for {set k 0} {$k <= 8} {incr k} { set c [expr {0.15 + 0.05 * $k}]; lappend u [list 0 [expr {[fs $c] - 2e9 * ($c - 0.35) ** 2}] $c] }
    for {set k 0} {$k <= 7} {incr k} { set c [expr {0.525 - 0.05 * $k}]; lappend d [list 0 [expr {[fs $c] - 2e9 * ($c - 0.35) ** 2}] $c] }
    set worst 0.0
    foreach p [pass_average $u $d] { set c [lindex $p 0]; set worst [expr {max($worst, abs([lindex $p 1] - ([fs $c] - 2e9 * ($c - 0.35) ** 2)))}] }
    near $worst 0.625e6 1
}]
check "pass_average: an up pass of one point" [refused { pass_average [lrange $up 0 0] $dn }]
check "pass_average: an empty down pass" [refused { pass_average $up {} }]
check "pass_average: the down pass's controls repeat" [refused { pass_average $up [concat $dn [lrange $dn 2 2]] }]
check "pass_average: the up pass's controls repeat" [refused { pass_average [concat $up [lrange $up 3 3]] $dn }]
check "pass_average: no overlap" [refused { pass_average [lrange $up 0 1] [lrange $dn 0 1] }]
check "pass_average: a point of two fields" [refused { pass_average [lreplace $up 2 2 {1e-9 2.2e9}] $dn }]
check "pass_average: a garbled frequency" [refused { pass_average $up [lreplace $dn 2 2 {7e-9 2.4x 0.425}] }]

# ---- curve_hz: the straight curve, given out of order ----
set cv {}
foreach c {0.15 0.35 0.25 0.55 0.45} { lappend cv [list $c [fs $c] extra] }
check "curve_hz: between points" [ok { near [curve_hz $cv 0.3] [fs 0.3] 1e-3 }]
check "curve_hz: at the first and last point" [ok { expr {[near [curve_hz $cv 0.15] [fs 0.15] 1e-3] == 1 && [near [curve_hz $cv 0.55] [fs 0.55] 1e-3] == 1} }]
# a falling curve: f = 3 GHz - 1 GHz/V c (the sign follows the points)
check "curve_hz: a falling curve" [ok { near [curve_hz {{0.2 2.8e9} {0.4 2.6e9}} 0.35] 2.65e9 1e-3 }]
check "curve_hz: below the curve" [refused { curve_hz $cv 0.1 }]
check "curve_hz: above the curve" [refused { curve_hz $cv 0.6 }]
check "curve_hz: one point" [refused { curve_hz [lrange $cv 0 0] 0.15 }]
check "curve_hz: repeated controls" [refused { curve_hz [concat $cv [list {0.35 2.4e9}]] 0.3 }]
check "curve_hz: a point of one field" [refused { curve_hz [concat $cv [list 0.4]] 0.3 }]
check "curve_hz: garbled control" [refused { curve_hz [concat $cv [list {0.4x 2.4e9}]] 0.3 }]
check "curve_hz: garbled V" [refused { curve_hz $cv abc }]

} err]} {
    puts "FAIL tests stopped by an error outside a check: $err"
    incr failed
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
