# Tests of the oscillator bench's lock-point measurement: ::avrin::meas::parabola_hz and lock_pushing
# (benches/lib/measure.tcl), ::avrin::vcoramp::lock_point (the logic's band choice on the bands'
# parabolas at vmid, and the control for the target) and run_push's one shunt for both runs of a pair
# (benches/lib/vco_ramp.tcl). Known answers, a worst picked in both orders, missing and garbled inputs.
# Run: tclsh tests/test_vco_lock.tcl   (last line: "N passed, N failed"; exit 1 if any failed)

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
foreach lib {ngspice measure fixture vco_ramp} { source [file join $root benches lib $lib.tcl] }
source [file join $here check.tcl]

# The bands of a case file (band,v_lo,v_hi,f_lo,f_mid,f_hi after '#' lines), as vco_figures' band
# dicts; the fields are passed on as written (the product's procedures judge them).
proc read_curves {file} {
    set fh [open $file]; set lines [split [string trim [read $fh]] \n]; close $fh
    set bands {}
    set head ""
    foreach line $lines {
        if {[string match #* $line]} continue
        if {$head eq ""} { set head [split $line ,]; continue }
        set b [dict create]
        foreach k $head x [split $line ,] { dict set b $k $x }
        lappend bands $b
    }
    return $bands
}

# The test's curves (tests/cases/vco_lock_curves.csv): f_k(v) = 2 GHz x 1.06^k x g(v),
# g(v) = 1 + 0.6 x - 0.5 x^2, x = v - 0.35; the root of f_k(v) = F: x = 0.6 - sqrt(0.36 - 2 (F / F_k - 1)).
proc g {v} { set x [expr {$v - 0.35}]; expr {1 + 0.6 * $x - 0.5 * $x * $x} }
proc fk {k v} { expr {2.0e9 * 1.06 ** $k * [g $v]} }
proc root {k f} { expr {0.35 + 0.6 - sqrt(0.36 - 2 * ($f / (2.0e9 * 1.06 ** $k) - 1))} }

if {[catch {

# ---- parabola_hz: the parabola through three points, at a control between them ----
# f = 3.0 GHz + 2.0 GHz/V (v - 0.35) - 3.0 GHz/V^2 (v - 0.35)^2 through 0.15, 0.35, 0.55 V: at 0.25 V
# 2.77 GHz; the chord 0.15 .. 0.35 would give 2.74 (the bend's 30 MHz), a straight line through the
# ends 2.9 GHz.
proc fp {v} { set x [expr {$v - 0.35}]; expr {3.0e9 + 2.0e9 * $x - 3.0e9 * $x * $x} }
set pv {0.15 0.35 0.55}
set pf [list [fp 0.15] [fp 0.35] [fp 0.55]]
check "parabola_hz: 2.77 GHz at 0.25 V" [ok { near [::avrin::meas::parabola_hz $pv $pf 0.25] 2.77e9 1 }]
check "parabola_hz: 3.17 GHz at 0.45 V (the bend's sign)" [ok { near [::avrin::meas::parabola_hz $pv $pf 0.45] 3.17e9 1 }]
check "parabola_hz: the points themselves" [ok {
    expr {[near [::avrin::meas::parabola_hz $pv $pf 0.15] [fp 0.15] 1e-3] && [near [::avrin::meas::parabola_hz $pv $pf 0.55] [fp 0.55] 1e-3]}
}]
check "parabola_hz: two points refused" [refused { ::avrin::meas::parabola_hz {0.15 0.55} {2.4e9 3.4e9} 0.3 } "avrin::meas:*"]
check "parabola_hz: falling controls refused" [refused { ::avrin::meas::parabola_hz [lreverse $pv] [lreverse $pf] 0.3 } "avrin::meas:*rise*"]
check "parabola_hz: a control outside the points refused" [refused { ::avrin::meas::parabola_hz $pv $pf 0.6 } "avrin::meas:*outside*"]
check "parabola_hz: a garbled frequency refused" [refused { ::avrin::meas::parabola_hz $pv {2.4e9 3e9x 3.4e9} 0.3 } "avrin::meas:*"]
check "parabola_hz: a garbled control refused" [refused { ::avrin::meas::parabola_hz $pv $pf nan } "avrin::meas:*"]

# ---- lock_pushing: |f_vhi - f_vlo| / f / 0.02 at each point, the worst of them ----
# N 10: 2.495 / 2.505 GHz, 10 MHz of 2.5 GHz over 2 % of vdd: 0.2 %/%; N 16: 12 MHz of 4 GHz: 0.15;
# N 18, the supply's sign swapped (f falls with vdd): 4.503 / 4.497 GHz, 6 MHz of 4.5: 0.0667.
set pts [list [dict create n 10 f_vlo 2.495e9 f_vhi 2.505e9] [dict create n 16 f_vlo 3.994e9 f_vhi 4.006e9] \
    [dict create n 18 f_vlo 4.503e9 f_vhi 4.497e9]]
set lp [::avrin::meas::lock_pushing $pts]
check "lock_pushing: N 10 reads 0.2 %/%" [ok { near [dict get $lp pushing 10] 0.2 1e-9 }]
check "lock_pushing: N 16 reads 0.15 %/%" [ok { near [dict get $lp pushing 16] 0.15 1e-9 }]
check "lock_pushing: N 18, f falling with vdd, reads +0.0667 %/%" [ok { near [dict get $lp pushing 18] [expr {0.006 / 4.5 / 0.02}] 1e-9 }]
check "lock_pushing: the worst is N 10's 0.2" [ok { expr {[near [dict get $lp pushing_lock] 0.2 1e-9] && [dict get $lp n_worst] == 10} }]
check "lock_pushing: the worst the same in the other order" [ok {
    set r [::avrin::meas::lock_pushing [lreverse $pts]]
    expr {[near [dict get $r pushing_lock] 0.2 1e-9] && [dict get $r n_worst] == 10}
}]
check "lock_pushing: the worst last in the list" [ok {
    set r [::avrin::meas::lock_pushing [list [lindex $pts 1] [lindex $pts 2] [lindex $pts 0]]]
    expr {[dict get $r n_worst] == 10}
}]
check "lock_pushing: no point refused" [refused { ::avrin::meas::lock_pushing {} } "avrin::meas:*"]
check "lock_pushing: a point without f_vhi refused" [refused { ::avrin::meas::lock_pushing [list [dict create n 10 f_vlo 2.5e9]] } "*no key f_vhi*"]
check "lock_pushing: a ratio given twice refused" [refused { ::avrin::meas::lock_pushing [concat $pts [lrange $pts 0 0]] } "*twice*"]
check "lock_pushing: a garbled frequency refused" [refused { ::avrin::meas::lock_pushing [list [dict create n 10 f_vlo 2.5e9x f_vhi 2.5e9]] } "avrin::meas:*"]
check "lock_pushing: a negative frequency refused" [refused { ::avrin::meas::lock_pushing [list [dict create n 10 f_vlo -2.5e9 f_vhi 2.5e9]] } "*not positive*"]
check "lock_pushing: a ratio that is not an integer refused" [refused { ::avrin::meas::lock_pushing [list [dict create n 1x f_vlo 2.5e9 f_vhi 2.5e9]] } "*ratio*"]
check "lock_pushing: a point that is not a dict refused" [refused { ::avrin::meas::lock_pushing [list {n 10 f_vlo}] } "avrin::meas:*"]

# ---- lock_point: the logic's band on the bands' parabolas at vmid, and the control there ----
# The case's numbers (tests/cases/params_good.svh): W 32, DOWN 10, UP 4, reach 10 below and 3 above (k_hi
# iff (e_lo - e_hi - 1) x 100 >= (3 - 10) x 32). At 4 GHz with vmid 0.35 V: counts floor(32 f_k(0.35) /
# 4 GHz): band 11 30 (slow), band 12 32 (fast by 0): k_hi 12 (100 >= -224); its control where f_12 =
# 4 GHz, 0.33998 V. With vmid 0.30 V (g = 0.96875) the counts are lower: band 12 31 (slow), band 13 33
# (fast by 1): k_hi 13 (-100 >= -224), 0.25384 V. With the reach swapped (4 below, 10 above: +192) the
# same counts give k_lo 12.
set params [::avrin::fixture::read_params [file join $here cases params_good.svh]]
set bands [read_curves [file join $here cases vco_lock_curves.csv]]
set r [::avrin::vcoramp::lock_point $bands 0.35 4e9 $params]
check "lock_point: 4 GHz at vmid 0.35 V: band 12, count 32" [ok { expr {[dict get $r band] == 12 && [dict get $r count] == 32 && [dict get $r k_lo] == 11} }]
check "lock_point: its control 0.33998 V (the curve's root)" [ok { near [dict get $r vctrl] [root 12 4e9] 1e-6 }]
check "lock_point: the slope there is the curve's" [ok { near [dict get $r slope] [expr {2.0e9 * 1.06 ** 12 * (0.6 - ([root 12 4e9] - 0.35))}] 1e3 }]
check "lock_point: f_vmid is band 12's curve at vmid" [ok { near [dict get $r f_vmid] [fk 12 0.35] 1 }]
set r [::avrin::vcoramp::lock_point $bands 0.30 4e9 $params]
check "lock_point: vmid 0.30 V moves the choice to band 13 (the count is read at vmid)" [ok { expr {[dict get $r band] == 13 && [dict get $r count] == 33} }]
check "lock_point: band 13's control 0.25384 V" [ok { near [dict get $r vctrl] [root 13 4e9] 1e-6 }]
set swapped [dict create SEARCH_WINDOW 32 BAND_DOWN_PCT 4 BAND_UP_PCT 10 BAND_REACH_DOWN_PCT 4 BAND_REACH_UP_PCT 10]
set r [::avrin::vcoramp::lock_point $bands 0.30 4e9 $swapped]
check "lock_point: the reach swapped: k_lo 12, at 0.33998 V" [ok { expr {[dict get $r band] == 12 && [near [dict get $r vctrl] [root 12 4e9] 1e-6]} }]
check "lock_point: the bands in the other order give the same" [ok {
    expr {[dict get [::avrin::vcoramp::lock_point [lreverse $bands] 0.30 4e9 $params] band] == 13}
}]
# each ratio of the bench at vmid 0.35 V: 2.5, 3, 3.5, 4.5 GHz land on bands 4, 7, 10, 14 (k_hi, count 32)
foreach n {10 12 14 18} want {4 7 10 14} {
    check "lock_point: N $n at vmid 0.35 V: band $want at its root" [ok {
        set r [::avrin::vcoramp::lock_point $bands 0.35 [expr {$n * 250e6}] $params]
        expr {[dict get $r band] == $want && [near [dict get $r vctrl] [root $want [expr {$n * 250e6}]] 1e-6]}
    }]
}
check "lock_point: a reach of 1 % each way: calibration failed (band 13 fast by 1 of 32)" [refused {
    ::avrin::vcoramp::lock_point $bands 0.30 4e9 [dict create SEARCH_WINDOW 32 BAND_DOWN_PCT 1 BAND_UP_PCT 1 BAND_REACH_DOWN_PCT 1 BAND_REACH_UP_PCT 1]
} "calibration failed*"]
# 5.4 GHz: every code slow, band 15 (28 of 32, within a reach of 99 %), but its curve reaches 5.4 GHz
# only at 0.623 V, above v_hi 0.55 V
check "lock_point: a control above the band's range refused" [refused {
    ::avrin::vcoramp::lock_point $bands 0.35 5.4e9 [dict create SEARCH_WINDOW 32 BAND_DOWN_PCT 99 BAND_UP_PCT 99 BAND_REACH_DOWN_PCT 99 BAND_REACH_UP_PCT 99]
} "*outside its control range*"]
check "lock_point: a garbled f_mid (case file; band 7, which the search does not visit) refused" [refused {
    ::avrin::vcoramp::lock_point [read_curves [file join $here cases vco_lock_curves_garbled.csv]] 0.35 4e9 $params
} "*band 7's f_mid*"]
# a choice made on other counts (the held runs'): its band is taken, the parabola gives the control
set r [::avrin::vcoramp::lock_point $bands 0.35 4e9 $params [dict create band 11 count 30 tried {8 25 12 32 10 28 11 30} k_lo 11 k_hi 12]]
check "lock_point: a choice given (band 11): band 11 at its root, count as given" [ok {
    expr {[dict get $r band] == 11 && [dict get $r count] == 30 && [near [dict get $r vctrl] [root 11 4e9] 1e-6]}
}]
check "lock_point: a choice given in the other order of the bands, the same" [ok {
    expr {[near [dict get [::avrin::vcoramp::lock_point [lreverse $bands] 0.35 4e9 $params [dict create band 11 count 30 k_lo 11 k_hi 12]] vctrl] [root 11 4e9] 1e-6]}
}]
check "lock_point: a choice without a band refused" [refused { ::avrin::vcoramp::lock_point $bands 0.35 4e9 $params [dict create count 30] } "*no band*"]
check "lock_point: a choice of band 16 refused" [refused { ::avrin::vcoramp::lock_point $bands 0.35 4e9 $params [dict create band 16] } "*no band*"]
check "lock_point: a choice whose band never reaches the target refused (band 2 at 4 GHz)" [refused { ::avrin::vcoramp::lock_point $bands 0.35 4e9 $params [dict create band 2] }]
check "lock_point: a band missing refused" [refused { ::avrin::vcoramp::lock_point [lrange $bands 0 14] 0.35 4e9 $params } "*no band 15*"]
check "lock_point: a band given twice refused" [refused { ::avrin::vcoramp::lock_point [concat [lrange $bands 0 14] [lrange $bands 3 3]] 0.35 4e9 $params } "*once each*"]
check "lock_point: a band without f_hi refused" [refused { ::avrin::vcoramp::lock_point [lreplace $bands 5 5 [dict remove [lindex $bands 5] f_hi]] 0.35 4e9 $params } "*no key f_hi*"]
check "lock_point: vmid outside the control range refused" [refused { ::avrin::vcoramp::lock_point $bands 0.6 4e9 $params }]

# ---- run_push: one shunt for both runs of a pair ----
# run_band stands in for the runs: SERVES says which tries each level's operating point takes; a run
# fails on its operating point (error code AVRIN OP, as run_shunted with one try) unless it serves at
# its setting. Each run that served is logged as {level setting}. The tries are the fixture's, in its
# order: free (no shunt in the run), then 1e9, 1e10, 1e8, ...
set cfg [::avrin::vcoramp::settings $root /tmp [dict create dir /tmp vdd 0.7 corner tt header H netlist N]]
proc ::avrin::vcoramp::run_band {cfg code p name {title ""} {extra {}} {setting ""}} {
    global serves calls
    set level [dict get $p level]
    if {$setting eq "" || $setting ni [dict get $serves $level]} {
        return -code error -errorcode {AVRIN OP} "$name: the operating point failed with every try of $setting"
    }
    lappend calls [list $level $setting]
    set f [expr {$level eq "lo" ? 3.99e9 : 4.01e9}]
    return [dict create band [dict create f_mid_v$level $f] checks [dict create drift_f_mid_v$level 0.0] setting $setting \
        waves [dict create time {0 1} i(vring) {-1e-3 -1e-3}] edges {}]
}
proc pair {args} { ::avrin::vcoramp::run_push $::cfg 8 3.8e9 4.8e9 pair {*}$args }
check "run_push: the fixture's tries begin free, 1e9, 1e10, 1e8" [ok { expr {[lrange $::avrin::fixture::tries 0 3] eq {free 1e9 1e10 1e8}} }]
set serves [dict create lo {free 1e9} hi {free 1e9}]; set calls {}
set s [pair]
check "run_push: both free, two runs, f_mid their mean" [ok {
    expr {[dict get $s setting] eq "free" && $calls eq {{lo free} {hi free}} && [near [dict get $s f_mid] 4e9 1e-3]}
}]
set serves [dict create lo {free 1e9 1e10} hi {1e9 1e10}]; set calls {}
set s [pair]
check "run_push: +1 % not free: both at 1e9, the -1 % run made again" [ok {
    expr {[dict get $s setting] eq "1e9" && $calls eq {{lo free} {lo 1e9} {hi 1e9}}}
}]
set serves [dict create lo {1e9 1e10} hi {1e10}]; set calls {}
set s [pair]
check "run_push: +1 % fails free and at 1e9: both at 1e10" [ok {
    expr {[dict get $s setting] eq "1e10" && $calls eq {{lo 1e9} {lo 1e10} {hi 1e10}}}
}]
# -1 % only at 1e10 and 1e8, +1 % only at 1e9 and 1e8: neither run's first is the other's; 1e8 serves both
set serves [dict create lo {1e10 1e8} hi {1e9 1e8}]; set calls {}
set s [pair]
check "run_push: the first shunt that serves both (1e8), not either run's own first" [ok {
    expr {[dict get $s setting] eq "1e8" && $calls eq {{lo 1e10} {lo 1e8} {hi 1e8}}}
}]
set serves [dict create lo {1e9} hi {1e10}]; set calls {}
check "run_push: no try serves both: an error" [refused { pair } "*no one try*served both*"]
set serves [dict create lo {1e9 1e10} hi {1e9}]; set calls {}
rename ::avrin::vcoramp::run_band ::avrin::vcoramp::run_band_ok
proc ::avrin::vcoramp::run_band {cfg code p name {title ""} {extra {}} {setting ""}} {
    if {[dict get $p level] eq "hi"} { error "$name, f_mid_vhi: avrin::meas: not settled" }
    ::avrin::vcoramp::run_band_ok $cfg $code $p $name $title $extra $setting
}
check "run_push: a failure other than the operating point is not retried" [refused { pair } "*not settled*"]
check "run_push: ... and the -1 % run was made once" [ok { expr {$calls eq {{lo 1e9}}} }]
check "run_push: a control outside the range refused (plan_level)" [refused { pair "lock" 0.6 } "*not within*"]

# ---- lock_correct: one Newton step on the measured f with the parabola's slope ----
# 1.18 % slow of 2.5 GHz at 0.306 V with a slope of 1.5 GHz/V: 0.306 + 29.5 MHz / 1.5 GHz/V = 0.325667 V.
check "lock_correct: a slow point moves the control up by (target - f) / slope" [ok {
    near [::avrin::vcoramp::lock_correct 0.306 2.4705e9 2.5e9 1.5e9 0.15 0.55] 0.3256667 1e-6 }]
check "lock_correct: a fast point moves it down by as much (the sign)" [ok {
    near [::avrin::vcoramp::lock_correct 0.306 2.5295e9 2.5e9 1.5e9 0.15 0.55] 0.2863333 1e-6 }]
check "lock_correct: twice the slope, half the step" [ok {
    near [::avrin::vcoramp::lock_correct 0.306 2.4705e9 2.5e9 3.0e9 0.15 0.55] 0.3158333 1e-6 }]
check "lock_correct: at the target, no step" [ok { near [::avrin::vcoramp::lock_correct 0.306 2.5e9 2.5e9 1.5e9 0.15 0.55] 0.306 1e-12 }]
check "lock_correct: a corrected control past the band's top refused" [refused { ::avrin::vcoramp::lock_correct 0.54 2.4e9 2.5e9 1.5e9 0.15 0.55 } "*outside the band's range*"]
check "lock_correct: a corrected control under the band's bottom refused" [refused { ::avrin::vcoramp::lock_correct 0.16 2.6e9 2.5e9 1.5e9 0.15 0.55 } "*outside the band's range*"]
check "lock_correct: a slope that is not positive refused" [refused { ::avrin::vcoramp::lock_correct 0.306 2.47e9 2.5e9 -1.5e9 0.15 0.55 } "*not positive*"]
check "lock_correct: a zero slope refused" [refused { ::avrin::vcoramp::lock_correct 0.306 2.47e9 2.5e9 0 0.15 0.55 } "*not positive*"]
check "lock_correct: a garbled frequency refused" [refused { ::avrin::vcoramp::lock_correct 0.306 nan 2.5e9 1.5e9 0.15 0.55 } "*not a finite number*"]
check "lock_correct: a missing frequency refused" [refused { ::avrin::vcoramp::lock_correct 0.306 "" 2.5e9 1.5e9 0.15 0.55 } "*not a finite number*"]

} err]} {
    puts "FAIL tests stopped by an error outside a check: $err"
    incr failed
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
