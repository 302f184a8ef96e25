# Tests of the model bench's block measurements (benches/lib/model_blocks.tcl): each procedure on an input
# with a known answer, tight enough to catch a factor of 2, a swapped edge or a swapped sign; both orders
# where a worst or a bound is picked; missing and garbled inputs, which must fail. Then the small-signal
# model's own selftest (model/small_signal.py --selftest) and a folder written here read back by it.
# Inputs: tests/cases/model_* (typed for the tests) and signals made here.
# Run: tclsh tests/test_model_blocks.tcl   (last line: "N passed, N failed"; exit 1 if any failed)

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach lib {ngspice measure fixture vco_ramp model_blocks} { source [file join $root benches lib $lib.tcl] }
source [file join $here check.tcl]
set cases [file join $here cases]

proc rel {a b tol} { return [near [expr {$a / $b}] 1.0 $tol] }

if {[catch {

# ---- integral: linear pieces exact, the window's ends interpolated ----
set t {0 1 2 3}; set v {0 2 2 0}
check "integral of a trapezoid over its whole span is 4" [ok { near [::avrin::mblocks::integral $t $v 0 3] 4.0 1e-12 }]
check "integral over 0.5 .. 2.5 (ends interpolated) is 3.5" [ok { near [::avrin::mblocks::integral $t $v 0.5 2.5] 3.5 1e-12 }]
check "integral of a negative current is negative" [ok { near [::avrin::mblocks::integral $t {0 -2 -2 0} 0 3] -4.0 1e-12 }]
check "integral: T1 <= T0 refused" [refused { ::avrin::mblocks::integral $t $v 2 1 }]
check "integral: a window outside the samples refused" [refused { ::avrin::mblocks::integral $t $v 1 4 } "*no sample*"]
check "integral: a garbled value refused" [refused { ::avrin::mblocks::integral $t {0 2 x 0} 0 3 }]
check "integral: times that do not rise refused" [refused { ::avrin::mblocks::integral {0 1 1 3} $v 0 3 }]

# ---- the capacitance on vctrl: q / dv a period, the ring's own current averaged out ----
# vctrl ramps up at S from 0.15 V and down again; the control current is C(v) dv/dt, C falling
# linearly from 200 fF at 0.15 V by 250 fF/V, plus the ring's current at the ring frequency (1 uA
# peak, whole periods between the edges). Over one period q / dv is C's mean over the period's span
# of vctrl, which for a linear C is C at the middle.
set f 3e9; set s 0.02e9
proc cap_of {v} { return [expr {200e-15 - 250e-15 * ($v - 0.15)}] }
set times {}; set vc {}; set ic {}
set tr [expr {0.4 / $s}]
for {set k 0} {$k <= 40000} {incr k} {
    set tt [expr {$k * 2 * $tr / 40000}]
    if {$tt <= $tr} { set v [expr {0.15 + $s * $tt}]; set dv $s } else { set v [expr {0.55 - $s * ($tt - $tr)}]; set dv [expr {-$s}] }
    lappend times $tt; lappend vc $v
    lappend ic [expr {[cap_of $v] * $dv + 1e-6 * sin(2 * acos(-1) * $f * $tt)}]
}
set edges {}
for {set k 0} {$k / $f <= 2 * $tr} {incr k} { lappend edges [expr {$k / $f}] }
set pts [::avrin::meas::period_points $edges $times $vc]
set qs [::avrin::mblocks::period_charge $edges $times $vc $ic]
set worst 0.0; set nup 0; set ndn 0
foreach p $pts q $qs {
    lassign $p tm fq c
    lassign $q qq dv
    # (the period across the turn, partly up and partly down, is no period of either pass)
    if {abs($tm - $tr) < 1.0 / $f} continue
    if {$dv > 0} { incr nup } else { incr ndn }
    set e [expr {abs($qq / $dv / [cap_of $c] - 1)}]
    if {$e > $worst} { set worst $e; set at $tm }
}
check "period_charge: q / dv is C at the period's middle within 1e-3, up and down ($nup, $ndn periods)" [expr {$worst < 1e-3 && $nup > 50 && $ndn > 50}]
if {$worst >= 1e-3} { puts "  worst $worst at $at" }
set cp [::avrin::mblocks::cap_points [lrange $pts 10 12] [lrange $qs 10 12]]
check "cap_points: positive on the way up" [ok { expr {[lindex $cp 0 1] > 150e-15 && [lindex $cp 0 1] < 250e-15} }]
set k [expr {[llength $pts] - 20}]
set cpd [::avrin::mblocks::cap_points [lrange $pts $k $k] [lrange $qs $k $k]]
check "cap_points: positive on the way down (the current's sign and dv's cancel)" [ok { expr {[lindex $cpd 0 1] > 150e-15} }]
check "cap_points: a hold (no change of vctrl) refused" [refused { ::avrin::mblocks::cap_points {{1 3e9 0.15}} {{1e-15 0.0}} } "*not the ramp*"]
check "cap_points: unequal lists refused" [refused { ::avrin::mblocks::cap_points {{1 3e9 0.15} {2 3e9 0.2}} {{1e-15 0.01}} }]
check "period_charge: a garbled current refused" [refused { ::avrin::mblocks::period_charge {0 1e-10} {0 1e-10 2e-10} {0.1 0.2 0.3} {1 nan 2} }]

# ---- osc_measure on a whole run: holds and passes from a plan, the capacitance both ways ----
set cfg [dict create V_END 0.15 vdd 0.7]
set p [dict create lo0 0.2e-9 lo1 1e-9 up1 5e-9 hi0 5.2e-9 hi1 6e-9 dn1 10e-9 end 10e-9]
set times {}; set vc {}; set ic {}
set s [expr {0.4 / 4e-9}]
for {set k 0} {$k <= 20000} {incr k} {
    set tt [expr {$k * 10e-9 / 20000}]
    if {$tt < 1e-9} { set v 0.15; set dv 0 } elseif {$tt < 5e-9} { set v [expr {0.15 + $s * ($tt - 1e-9)}]; set dv $s } \
        elseif {$tt < 6e-9} { set v 0.55; set dv 0 } else { set v [expr {0.55 - $s * ($tt - 6e-9)}]; set dv [expr {-$s}] }
    lappend times $tt; lappend vc $v; lappend ic [expr {[cap_of $v] * $dv}]
}
set edges {}
for {set k 0} {$k / $f <= 10e-9} {incr k} { lappend edges [expr {$k / $f}] }
set w [dict create time $times v(vctrl) $vc i(vctl) $ic]
lassign [::avrin::mblocks::osc_measure $p $w $edges] fcurve ccurve
set worst 0.0
foreach q $ccurve {
    set e [expr {abs([lindex $q 1] / [cap_of [lindex $q 0]] - 1)}]
    if {$e > $worst} { set worst $e; set at [lindex $q 0] }
}
check "osc_measure: the averaged capacitance is C(v) within 2e-3 at [llength $ccurve] points" [expr {$worst < 2e-3 && [llength $ccurve] > 15}]
if {$worst >= 2e-3} { puts "  worst $worst at $at V" }
check "osc_measure: the frequency curve holds the ring's constant 3 GHz" [ok { near [lindex $fcurve 5 1] 3e9 1.0 }]
set rows [::avrin::mblocks::osc_rows [dict create v_lo 0.15 v_hi 0.55 f_lo 2.9e9 f_hi 3.1e9] $fcurve $ccurve]
check "osc_rows: from v_lo with f_lo to v_hi with f_hi, ascending" [ok {
    expr {[lindex $rows 0 0] == 0.15 && [lindex $rows 0 1] == 2.9e9 && [lindex $rows end 0] == 0.55 && [lindex $rows end 1] == 3.1e9
          && [lindex $rows 0 2] == [lindex $rows 1 2] && [lindex $rows end 2] == [lindex $rows end-1 2]}
}]
set neg {}
foreach q $ccurve { lappend neg [list [lindex $q 0] [expr {-[lindex $q 1]}] 0] }
check "osc_rows: a negative capacitance (the current's sign) refused" [refused { ::avrin::mblocks::osc_rows [dict create v_lo 0.15 v_hi 0.55 f_lo 2.9e9 f_hi 3.1e9] $fcurve $neg } "*not positive*"]
check "osc_rows: curves of other controls refused" [refused { ::avrin::mblocks::osc_rows [dict create v_lo 0.15 v_hi 0.55 f_lo 2.9e9 f_hi 3.1e9] $fcurve [lrange $ccurve 1 end] }]
set close [list {0.30 3.0e9 4e-13} {0.4595200 3.20e9 3e-13} {0.4595208 3.30e9 5e-13} {0.50 3.4e9 2e-13}]
set merged [::avrin::mblocks::merge_close $close]
check "merge_close: two controls 0.8 uV apart become one row, their mean" [ok {
    expr {[llength $merged] == 3 && abs([lindex $merged 1 0] - 0.4595204) < 1e-9 && abs([lindex $merged 1 1] - 3.25e9) < 1
          && abs([lindex $merged 1 2] - 4e-13) < 1e-20 && [lindex $merged 0 1] == 3.0e9 && [lindex $merged 2 1] == 3.4e9}
}]
check "merge_close: controls 1 mV apart stay apart" [ok {
    expr {[llength [::avrin::mblocks::merge_close {{0.300 3.0e9 4e-13} {0.301 3.1e9 4e-13} {0.302 3.2e9 4e-13}}]] == 3}
}]
set frows [::avrin::mblocks::osc_rows [dict create v_lo 0.15 v_hi 0.55 f_lo 2.9e9 f_hi 3.1e9] \
    {{0.30 3.0e9 0} {0.4595200 3.2e9 0} {0.4595208 3.3e9 0}} {{0.30 4e-13 0} {0.4595200 3e-13 0} {0.4595208 5e-13 0}}]
set printed {}
foreach r $frows { lappend printed [format %.5f [lindex $r 0]] }
check "osc_rows: no control printed twice (%.5f) after the merge" [expr {[llength [lsort -unique $printed]] == [llength $printed] && [llength $frows] == 4}]
check "osc_rows: a band without f_hi refused" [refused { ::avrin::mblocks::osc_rows [dict create v_lo 0.15 v_hi 0.55 f_lo 2.9e9] $fcurve $ccurve }]

# ---- which bands: the targets and the streams' ends ----
check "holds_any: 2.3 .. 2.6 GHz holds 2.5 GHz" [ok { ::avrin::mblocks::holds_any 2.3e9 2.6e9 }]
check "holds_any: 3.05 .. 3.45 GHz holds none (3.0 and 3.5 GHz outside)" [ok { expr {![::avrin::mblocks::holds_any 3.05e9 3.45e9]} }]
check "holds_any: with a 3 % margin 2.56 .. 2.9 GHz may hold 2.5 GHz" [ok { ::avrin::mblocks::holds_any 2.56e9 2.9e9 0.03 }]
check "next_band down: a band reaching 2.6 GHz goes on to the band below" [ok { expr {[::avrin::mblocks::next_band down 5 2.2e9 2.6e9] == 4} }]
check "next_band down: a band topping at 2.4 GHz ends the stream" [ok { expr {[::avrin::mblocks::next_band down 4 2.0e9 2.4e9] eq ""} }]
check "next_band down: band 0 ends it" [ok { expr {[::avrin::mblocks::next_band down 0 3.0e9 3.6e9] eq ""} }]
check "next_band up: a band from 4.4 GHz goes on" [ok { expr {[::avrin::mblocks::next_band up 13 4.4e9 5.4e9] == 14} }]
check "next_band up: a band from 4.6 GHz ends the stream" [ok { expr {[::avrin::mblocks::next_band up 14 4.6e9 5.9e9] eq ""} }]
check "next_band up: band 15 ends it" [ok { expr {[::avrin::mblocks::next_band up 15 3.0e9 3.6e9] eq ""} }]
check "predict_miss up: bottoms 4.118, 4.450 GHz predict 4.81 GHz, above 4.5 GHz by over 3 %" [ok { ::avrin::mblocks::predict_miss up {f_lo 4.450e9 f_hi 7.0e9} {f_lo 4.118e9 f_hi 6.3e9} }]
check "predict_miss up: bottoms 3.697, 4.070 GHz predict 4.48 GHz, no miss" [ok { expr {![::avrin::mblocks::predict_miss up {f_lo 4.070e9 f_hi 5.4e9} {f_lo 3.697e9 f_hi 4.8e9}]} }]
check "predict_miss down: tops 2.718, 2.532 GHz predict 2.36 GHz, below 2.5 GHz by over 3 %" [ok { ::avrin::mblocks::predict_miss down {f_lo 2.19e9 f_hi 2.532e9} {f_lo 2.33e9 f_hi 2.718e9} }]
check "predict_miss down: the same tops the other way round predict no miss" [ok { expr {![::avrin::mblocks::predict_miss down {f_lo 2.33e9 f_hi 2.718e9} {f_lo 2.19e9 f_hi 2.532e9}]} }]
check "predict_miss: no band before, no prediction" [ok { expr {![::avrin::mblocks::predict_miss up {f_lo 4.45e9 f_hi 7e9} {}]} }]
check "next_band: another direction refused" [refused { ::avrin::mblocks::next_band sideways 5 2e9 3e9 }]

# ---- the logic's search on measured curves, against band_choice on every band ----
set params [::avrin::fixture::read_params [file join $root rtl avrin_params.svh]]
set vmid 0.35
set all [dict create]
for {set b 0} {$b < 16} {incr b} {
    # a straight curve a band, 8 % apart at vmid, 1.5 GHz/V
    set f0 [expr {2.0e9 * pow(1.08, $b)}]
    dict set all $b [list [list 0.15 [expr {$f0 - 0.3e9}] 1e-13] [list 0.35 $f0 1e-13] [list 0.55 [expr {$f0 + 0.3e9}] 1e-13]]
}
set direct [::avrin::fixture::band_choice [list apply {{all vmid code} {
    ::avrin::fixture::search_count [::avrin::mblocks::curve_f [dict get $all $code] $vmid] 4e9 64 }} $all $vmid] $params]
set got [::avrin::mblocks::search_band $all $vmid 4e9 $params]
check "search_band on every band: band_choice's pick ([dict get $direct band])" [expr {[dict get $got band] == [dict get $direct band]}]
set some [dict create]
foreach b {5 6 7 8 9 10 11 12} { dict set some $b [dict get $all $b] }
set got2 [::avrin::mblocks::search_band $some $vmid 4e9 $params]
check "search_band on bands 5..12 only: the same pick, the codes outside stand in" [expr {[dict get $got2 band] == [dict get $direct band]}]
set high [dict create]
foreach b {10 11 12} { dict set high $b [dict get $all $b] }
check "search_band: a lowest measured band already fast cannot stand in for the codes below" [refused { ::avrin::mblocks::search_band $high $vmid 4e9 $params } "*does not bound*"]
set low [dict create]
foreach b {2 3 4 5} { dict set low $b [dict get $all $b] }
check "search_band: a pick among unmeasured codes refused" [refused { ::avrin::mblocks::search_band $low $vmid 4e9 $params } "*"]
set gap [dict remove $some 8]
check "search_band: a code between measured bands, unmeasured, refused" [refused { ::avrin::mblocks::search_band $gap $vmid 4e9 $params } "*between measured bands*"]

# ---- the pump's DC rows ----
set pw [::avrin::meas::read_wrdata [file join $cases model_pump_dc.txt]]
set pr [::avrin::mblocks::pump_rows $pw 0.15 0.55]
check "pump_rows: the ammeters' currents turned positive (up 103.2 uA at 0.15 V)" [ok { rel [lindex $pr 1 1] 103.23e-6 1e-3 }]
check "pump_rows: dn 86.33 uA at 0.55 V" [ok { rel [lindex $pr 3 2] 86.335e-6 1e-3 }]
check "pump_rows: a sweep short of the range refused" [refused { ::avrin::mblocks::pump_rows $pw 0.05 0.55 } "*does not cover*"]
dict set pw i(vad) [lreplace [dict get $pw i(vad)] 2 2 1e-6]
check "pump_rows: a current of the wrong sign refused" [refused { ::avrin::mblocks::pump_rows $pw 0.15 0.55 } "*not positive*"]

# ---- held_correction: the ramp's curve times held / ramp at the held points, linear between, flat beyond ----
# ramp f = 1 GHz (1 + v); held +1 % at 0.2 V and 0 % at 0.4 V
set hr {{0.1 1.1e9 1e-13} {0.2 1.2e9 1e-13} {0.3 1.3e9 2e-13} {0.5 1.5e9 3e-13}}
set hc [::avrin::mblocks::held_correction $hr {{0.4 1.4e9} {0.2 1.212e9}}]
check "held_correction: +1 % at the held point 0.2 V" [ok { rel [lindex $hc 1 1] 1.212e9 1e-12 }]
check "held_correction: half way (+0.5 %) at 0.3 V" [ok { rel [lindex $hc 2 1] [expr {1.3e9 * 1.005}] 1e-12 }]
check "held_correction: flat beyond the held points (+1 % at 0.1 V, 0 % at 0.5 V)" [ok { expr {[rel [lindex $hc 0 1] [expr {1.1e9 * 1.01}] 1e-12] && [rel [lindex $hc 3 1] 1.5e9 1e-12]} }]
check "held_correction: cvar kept" [ok { near [lindex $hc 2 2] 2e-13 0 }]
check "held_correction: one held point scales the whole curve" [ok { rel [lindex [::avrin::mblocks::held_correction $hr {{0.3 1.287e9}}] 3 1] [expr {1.5e9 * 0.99}] 1e-12 }]
check "held_correction: a held point outside the curve refused" [refused { ::avrin::mblocks::held_correction $hr {{0.6 1.6e9}} } "*outside*"]
check "held_correction: a garbled held frequency refused" [refused { ::avrin::mblocks::held_correction $hr {{0.3 x}} }]
check "held_correction: no held point refused" [refused { ::avrin::mblocks::held_correction $hr {} }]

# ---- held_insert: the curve through every held point, the rows near one giving way, close ones merged ----
set hi [::avrin::mblocks::held_insert $hr {{0.25 1.26e9}}]
check "held_insert: a row put in at the held point 0.25 V" [ok { expr {[llength $hi] == 5 && [near [lindex $hi 2 0] 0.25 1e-12]} }]
check "held_insert: its frequency the held one (1.26 GHz)" [ok { rel [lindex $hi 2 1] 1.26e9 1e-12 }]
check "held_insert: its capacitance the rows' there (150 fF)" [ok { near [lindex $hi 2 2] 1.5e-13 1e-20 }]
check "held_insert: the other rows kept" [ok { expr {[rel [lindex $hi 1 1] 1.2e9 1e-12] && [rel [lindex $hi 3 1] 1.3e9 1e-12]} }]
set hi [::avrin::mblocks::held_insert $hr {{0.3004 1.31e9}}]
check "held_insert: a row within 1 mV of a held point gives way to it" [ok { expr {[llength $hi] == 4 && [near [lindex $hi 2 0] 0.3004 1e-12] && [rel [lindex $hi 2 1] 1.31e9 1e-12]} }]
set hi [::avrin::mblocks::held_insert $hr {{0.25 1.26e9} {0.2503 1.262e9}}]
check "held_insert: held points within 0.5 mV are one, their means" [ok { expr {[llength $hi] == 5 && [near [lindex $hi 2 0] 0.25015 1e-12] && [rel [lindex $hi 2 1] 1.261e9 1e-12]} }]
check "held_insert: the held points in either order" [ok { expr {[::avrin::mblocks::held_insert $hr {{0.45 1.46e9} {0.25 1.26e9}}] eq [::avrin::mblocks::held_insert $hr {{0.25 1.26e9} {0.45 1.46e9}}]} }]
check "held_insert: a held point outside the curve refused" [refused { ::avrin::mblocks::held_insert $hr {{0.6 1.6e9}} } "*outside*"]
check "held_insert: a held frequency not positive refused" [refused { ::avrin::mblocks::held_insert $hr {{0.3 -1e9}} } "*not positive*"]
check "held_insert: a garbled held point refused" [refused { ::avrin::mblocks::held_insert $hr {{0.3 x}} }]
check "held_insert: no held point refused" [refused { ::avrin::mblocks::held_insert $hr {} }]
# two held points within HELD_SWING (10 mV) of each other: the ramp's rows between them and within
# 10 mV beyond give way to their secant (1.2 GHz/V here; the ramp's own slope is 1 GHz/V, its row at
# 0.303 V 0.5 MHz off), with a point on it 10 mV beyond each end
set sr {{0.1 1.1e9 1e-13} {0.2 1.2e9 1e-13} {0.28 1.28e9 1e-13} {0.303 1.3035e9 2e-13} {0.312 1.312e9 2e-13} {0.33 1.33e9 2e-13} {0.5 1.5e9 3e-13}}
set si [::avrin::mblocks::held_insert $sr {{0.300 1.30e9} {0.306 1.3072e9}}]
proc vctrls {rows} { return [lmap r $rows { format %.4f [lindex $r 0] }] }
proc row_at {rows v} { foreach r $rows { if {abs([lindex $r 0] - $v) < 1e-9} { return $r } }; return "" }
check "held_insert: the rows between two held points 6 mV apart and within 10 mV beyond give way (9 rows)" \
    [ok { expr {[vctrls $si] eq {0.1000 0.2000 0.2800 0.2900 0.3000 0.3060 0.3160 0.3300 0.5000}} }]
check "held_insert: the secant's point 10 mV below the pair, 1.288 GHz (1.2 GHz/V from 1.30 GHz at 0.300 V)" \
    [ok { rel [lindex [row_at $si 0.29] 1] 1.288e9 1e-12 }]
check "held_insert: the secant's point 10 mV above the pair, 1.3192 GHz" [ok { rel [lindex [row_at $si 0.316] 1] 1.3192e9 1e-12 }]
check "held_insert: the secant's point's capacitance the rows' there (143.5 fF between 0.28 and 0.303 V)" \
    [ok { near [lindex [row_at $si 0.29] 2] [expr {1e-13 + 1e-13 * 0.01 / 0.023}] 1e-20 }]
check "held_insert: the rows outside the swing kept as they were (0.28 and 0.33 V)" \
    [ok { expr {[rel [lindex [row_at $si 0.28] 1] 1.28e9 1e-12] && [rel [lindex [row_at $si 0.33] 1] 1.33e9 1e-12]} }]
check "held_insert: the close held points in either order" [ok { expr {[::avrin::mblocks::held_insert $sr {{0.306 1.3072e9} {0.300 1.30e9}}] eq $si} }]
set si [::avrin::mblocks::held_insert $sr {{0.300 1.30e9} {0.315 1.315e9}}]
check "held_insert: held points 15 mV apart: the rows between kept, no secant point" \
    [ok { expr {[vctrls $si] eq {0.1000 0.2000 0.2800 0.3000 0.3030 0.3120 0.3150 0.3300 0.5000}} }]
set si [::avrin::mblocks::held_insert $sr {{0.300 1.30e9} {0.306 1.3072e9} {0.322 1.3222e9}}]
check "held_insert: a held point 6 mV past the secant's point: no point, the rows up to that held point give way" \
    [ok { expr {[vctrls $si] eq {0.1000 0.2000 0.2800 0.2900 0.3000 0.3060 0.3220 0.3300 0.5000}} }]
check "held_insert: ... in either order" [ok { expr {[::avrin::mblocks::held_insert $sr {{0.322 1.3222e9} {0.300 1.30e9} {0.306 1.3072e9}}] eq $si} }]
set si [::avrin::mblocks::held_insert $sr {{0.102 1.102e9} {0.106 1.1066e9}}]
check "held_insert: a close pair near the curve's end: its end row kept, no point past it" \
    [ok { expr {[rel [lindex $si 0 1] 1.1e9 1e-12] && [vctrls $si] eq {0.1000 0.1020 0.1060 0.1160 0.2000 0.2800 0.3030 0.3120 0.3300 0.5000}} }]
check "held_insert: a garbled row refused" [refused { ::avrin::mblocks::held_insert [lreplace $sr 3 3 {0.303 abc 2e-13}] {{0.300 1.30e9} {0.306 1.3072e9}} }]
check "held_insert: a row of two numbers refused" [refused { ::avrin::mblocks::held_insert [lreplace $sr 3 3 {0.303 1.3035e9}] {{0.300 1.30e9}} } "*not {vctrl f cvar}*"]
check "held_insert: rows not ascending refused" [refused { ::avrin::mblocks::held_insert [lreverse $sr] {{0.300 1.30e9}} }]

# ---- pfd_cycles: each cycle's phase error, the two paths' delays, the pulses and the net charge ----
# Reference edges every 4 ns; fb +5, -3 and +10 ps from them in the judged cycles (the first clears the
# start). Up rises 44 ps after ref, dn 42 ps after fb, both fall 45 ps after the later rise; the pump
# gives +50 uA while up is on and -40 uA while dn is on.
proc pfd_synth {es} {
    set ref {}; set fb {}; set ur {}; set uf {}; set dr {}; set df {}; set pts {}
    set k 0
    foreach e $es {
        set r [expr {1e-9 + $k * 4e-9}]; set f [expr {$r + $e}]
        set u0 [expr {$r + 44e-12}]; set d0 [expr {$f + 42e-12}]; set z [expr {max($u0, $d0) + 45e-12}]
        lappend ref $r; lappend fb $f; lappend ur $u0; lappend uf $z; lappend dr $d0; lappend df $z
        lappend pts [list $u0 50e-6] [list $d0 -40e-6] [list $z [expr {-50e-6 + 40e-6}]]
        incr k
    }
    # the current: steps 1 fs wide at each edge, 0 between the pulses
    set t {0.0}; set i {0.0}; set level 0.0
    foreach pt [lsort -real -index 0 $pts] {
        lassign $pt tp di
        lappend t [expr {$tp - 1e-15}] [expr {$tp + 1e-15}]
        lappend i $level [set level [expr {$level + $di}]]
    }
    lappend t [expr {$k * 4e-9 + 1e-9}]; lappend i $level
    return [list $ref $fb $ur $uf $dr $df $t $i]
}
set syn [pfd_synth {0 5e-12 -3e-12 10e-12}]
set pc [::avrin::mblocks::pfd_cycles {*}$syn 4e-9]
check "pfd_cycles: the judged cycles, the first left out" [ok { expr {[llength $pc] == 3} }]
check "pfd_cycles: e +5, -3, +10 ps (fb lagging positive)" [ok { expr {[near [lindex $pc 0 0] 5e-12 1e-18] && [near [lindex $pc 1 0] -3e-12 1e-18] && [near [lindex $pc 2 0] 10e-12 1e-18]} }]
check "pfd_cycles: ref to up 44 ps, fb to dn 42 ps" [ok { expr {[near [lindex $pc 1 1] 44e-12 1e-18] && [near [lindex $pc 1 2] 42e-12 1e-18]} }]
check "pfd_cycles: +5 ps: up 48 ps, dn 45 ps" [ok { expr {[near [lindex $pc 0 3] 48e-12 1e-17] && [near [lindex $pc 0 4] 45e-12 1e-17]} }]
check "pfd_cycles: +5 ps: q = 50 uA 48 ps - 40 uA 45 ps = +0.6 fC" [ok { near [lindex $pc 0 5] [expr {50e-6 * 48e-12 - 40e-6 * 45e-12}] 1e-20 }]
check "pfd_cycles: -3 ps: q = 50 uA 45 ps - 40 uA 50 ps = +0.25 fC" [ok { near [lindex $pc 1 5] [expr {50e-6 * 45e-12 - 40e-6 * 50e-12}] 1e-20 }]
lassign $syn sref sfb sur suf sdr sdf st si
check "pfd_cycles: a reference edge with no divided edge near it refused" [refused { ::avrin::mblocks::pfd_cycles $sref [lrange $sfb 0 2] $sur $suf $sdr $sdf $st $si 4e-9 } "*no divided edge*"]
check "pfd_cycles: a garbled current refused" [refused { ::avrin::mblocks::pfd_cycles $sref $sfb $sur $suf $sdr $sdf $st [lreplace $si 5 5 x] 4e-9 }]
check "pfd_cycles: one reference edge refused" [refused { ::avrin::mblocks::pfd_cycles [lrange $sref 0 0] $sfb $sur $suf $sdr $sdf $st $si 4e-9 }]

# ---- pfd_balance: the charge against e, a kink where the pulses rise together, q_rst at e = 0 ----
# q = -0.01 fC + 51 uA max(e - 1.6 ps, 0) + 55 uA min(e - 1.6 ps, 0) (d_up - d_dn = 1.6 ps), so q_rst =
# -0.01 fC - 55 uA 1.6 ps = -0.098 fC; the later pulse 45 ps (dn's where up leads, up's where dn does)
proc pfd_cyc {e} {
    set ek 1.6e-12
    set q [expr {-0.01e-15 + 51e-6 * max($e - $ek, 0) + 55e-6 * min($e - $ek, 0)}]
    set wl 45e-12
    set wu [expr {$e >= $ek ? $wl + $e - $ek : $wl}]; set wd [expr {$e >= $ek ? $wl : $wl + $ek - $e}]
    return [list $e 44e-12 42.4e-12 $wu $wd $q]
}
set pcs [lmap e {-8e-12 -4e-12 -2e-12 2e-12 4e-12 8e-12} { pfd_cyc $e }]
set pb [::avrin::mblocks::pfd_balance $pcs]
check "pfd_balance: q_rst -0.098 fC at e = 0" [ok { near [dict get $pb q_rst] -0.098e-15 1e-21 }]
check "pfd_balance: the slopes 51 uA (up longer) and 55 uA (dn longer)" [ok { expr {[rel [dict get $pb i_up_eff] 51e-6 1e-9] && [rel [dict get $pb i_dn_eff] 55e-6 1e-9]} }]
check "pfd_balance: the kink at d_up - d_dn = +1.6 ps" [ok { near [dict get $pb e_kink] 1.6e-12 1e-18 }]
check "pfd_balance: delays 44 and 42.4 ps, the reset pulse 45 ps, no scatter" [ok { expr {[near [dict get $pb t_pfd_dly] 44e-12 1e-18] && [near [dict get $pb t_pfd_dly_dn] 42.4e-12 1e-18] && [near [dict get $pb t_pfd_rst] 45e-12 1e-18] && [dict get $pb fit_rms] < 1e-22} }]
check "pfd_balance: the cycles in another order, the same q_rst" [ok { near [dict get [::avrin::mblocks::pfd_balance [lreverse $pcs]] q_rst] -0.098e-15 1e-21 }]
set pcm [lmap c $pcs { lset c 5 [expr {-[lindex $c 5]}] }]
check "pfd_balance: the charge's sign swapped refused (its slopes negative)" [refused { ::avrin::mblocks::pfd_balance $pcm } "*not positive*"]
check "pfd_balance: one cycle on the dn side refused" [refused { ::avrin::mblocks::pfd_balance [lrange $pcs 2 end] } "*2 of each*"]
check "pfd_balance: a garbled cycle refused" [refused { ::avrin::mblocks::pfd_balance [lreplace $pcs 1 1 {x 1 2 3 4 5}] }]
check "pfd_balance: a short cycle refused" [refused { ::avrin::mblocks::pfd_balance [lreplace $pcs 1 1 {1 2 3}] }]
# pfd_sides: the kink and the cycles on either side of it; the ss_hot N = 12 case of make ratios on 4a2a107
# (d_up - d_dn = 3.7 ps, offsets -8 .. +8 ps: one cycle above the kink), and pfd_offsets_about's shift
check "pfd_sides: the kink +1.6 ps, 3 cycles above it and 3 below" [ok { lassign [::avrin::mblocks::pfd_sides $pcs] ek np nn; expr {[near $ek 1.6e-12 1e-18] && $np == 3 && $nn == 3} }]
proc pfd_cyc37 {e} { return [list $e 63.7e-12 60.0e-12 60e-12 60e-12 [expr {55e-6 * ($e - 3.7e-12)}]] }
set pc37 [lmap e {-8.2e-12 -4.27e-12 -2.31e-12 1.28e-12 3.53e-12 7.70e-12} { pfd_cyc37 $e }]
check "pfd_sides: the kink at +3.7 ps, 1 cycle above it and 5 below (the fit refuses it)" [ok { lassign [::avrin::mblocks::pfd_sides $pc37] ek np nn; expr {[near $ek 3.7e-12 1e-18] && $np == 1 && $nn == 5} }]
check "pfd_sides: the same cycles in another order" [ok { lassign [::avrin::mblocks::pfd_sides [lreverse $pc37]] ek np nn; expr {[near $ek 3.7e-12 1e-18] && $np == 1 && $nn == 5} }]
check "pfd_balance: those cycles refused" [refused { ::avrin::mblocks::pfd_balance $pc37 } "*1 cycles with up*5 with dn*"]
check "pfd_sides: no cycle refused" [refused { ::avrin::mblocks::pfd_sides {} } "*no cycle*"]
check "pfd_sides: a garbled cycle refused" [refused { ::avrin::mblocks::pfd_sides [lreplace $pcs 1 1 {x 1 2 3 4 5}] }]
check "pfd_sides: a short cycle refused" [refused { ::avrin::mblocks::pfd_sides [lreplace $pcs 1 1 {1 2 3}] }]
set shifted [::avrin::mblocks::pfd_offsets_about {0 -8e-12 -4e-12 -2e-12 2e-12 4e-12 8e-12} 3.7e-12]
check "pfd_offsets_about: every offset +3.7 ps, the clearing cycle's too" [ok { expr {[llength $shifted] == 7 && [near [lindex $shifted 0] 3.7e-12 1e-18] && [near [lindex $shifted 1] -4.3e-12 1e-18] && [near [lindex $shifted 6] 11.7e-12 1e-18]} }]
check "pfd_offsets_about: a negative kink shifts down" [ok { near [lindex [::avrin::mblocks::pfd_offsets_about {2e-12} -1.5e-12] 0] 0.5e-12 1e-18 }]
set pcs_about [lmap e [lrange $shifted 1 end] { pfd_cyc37 $e }]
check "pfd_sides: about the kink, 3 cycles a side" [ok { lassign [::avrin::mblocks::pfd_sides $pcs_about] ek np nn; expr {$np == 3 && $nn == 3} }]
check "pfd_offsets_about: a garbled kink refused" [refused { ::avrin::mblocks::pfd_offsets_about {0 1e-12} x }]
check "pfd_offsets_about: a garbled offset refused" [refused { ::avrin::mblocks::pfd_offsets_about {0 y} 1e-12 }]
check "solve3: a known system" [ok { expr {[::avrin::mblocks::solve3 {{2 0 0} {0 0 4} {0 3 0}} {2 8 6}] eq {1.0 2.0 2.0}} }]
check "solve3: a singular system refused" [refused { ::avrin::mblocks::solve3 {{1 2 3} {2 4 6} {0 0 1}} {1 2 3} } "*singular*"]

# ---- vmid_rows: the bias's vmid port, its current into the node falling through zero at vmid ----
# 1 kOhm about 0.35 V: +50 uA at 0.30 V, -50 uA at 0.40 V
set vw [dict create v-sweep {0.30 0.35 0.40} i(vt) {5.0e-5 0.0 -5.0e-5}]
set vr [::avrin::mblocks::vmid_rows $vw 0.35]
check "vmid_rows: the source's current is the bias's into the node (+50 uA at 0.30 V)" [ok { rel [lindex $vr 0 1] 5.0e-5 1e-9 }]
check "vmid_rows: -50 uA at 0.40 V" [ok { rel [lindex $vr 2 1] -5.0e-5 1e-9 }]
check "vmid_rows: a zero 10 mV from vmid refused" [refused { ::avrin::mblocks::vmid_rows $vw 0.36 } "*crosses zero*"]
check "vmid_rows: a current rising with v (the sign swapped) refused" [refused { ::avrin::mblocks::vmid_rows [dict create v-sweep {0.30 0.35 0.40} i(vt) {-5.0e-5 0.0 5.0e-5}] 0.35 } "*does not fall*"]
check "vmid_rows: no current column refused" [refused { ::avrin::mblocks::vmid_rows [dict create v-sweep {0.30 0.40} i(vx) {1e-5 -1e-5}] 0.35 } "*no column*"]
check "vmid_rows: a garbled current refused" [refused { ::avrin::mblocks::vmid_rows [dict create v-sweep {0.30 0.35 0.40} i(vt) {5.0e-5 x -5.0e-5}] 0.35 }]
check "pump_rows: a missing column refused" [refused { ::avrin::mblocks::pump_rows [dict remove $pw i(vau)] 0.15 0.55 } "*no column*"]
check "pump_rows: the columns of another ratio's copies (suffix _5) refused here" [refused { ::avrin::mblocks::pump_rows $pw 0.15 0.55 _5 } "*no column i(vau_5)*"]

# ---- PFD timing and the wide threshold ----
set tim [::avrin::mblocks::pfd_timing {1e-9 5e-9} {1.04e-9 5.043e-9} {1.085e-9 5.088e-9} {1.041e-9 5.044e-9} {1.087e-9 5.090e-9} 4.5e-9 8.5e-9]
check "pfd_timing: delay 43 ps, up 45 ps, dn 46 ps (the second cycle's)" [ok {
    expr {[near [dict get $tim t_pfd_dly] 43e-12 1e-15] && [near [dict get $tim t_pfd_rst] 45e-12 1e-15] && [near [dict get $tim t_pfd_rst_dn] 46e-12 1e-15]}
}]
check "pfd_timing: no up pulse in the window refused" [refused { ::avrin::mblocks::pfd_timing {1e-9 5e-9} {1.04e-9} {1.085e-9} {1.041e-9} {1.087e-9} 4.5e-9 8.5e-9 }]
set wc {{45e-12 0} {85e-12 0} {125e-12 0} {165e-12 1} {205e-12 1}}
check "wide_threshold: between 125 and 165 ps: 145 ps" [ok { near [lindex [::avrin::mblocks::wide_threshold $wc] 0] 145e-12 1e-16 }]
check "wide_threshold: the same in the other order" [ok { near [lindex [::avrin::mblocks::wide_threshold [lreverse $wc]] 0] 145e-12 1e-16 }]
check "wide_threshold: a coarse and a fine run together: 137 ps" [ok { near [lindex [::avrin::mblocks::wide_threshold [concat $wc {{133e-12 0} {141e-12 1}}]] 0] 137e-12 1e-16 }]
check "wide_threshold: a set pulse below an unset one refused" [refused { ::avrin::mblocks::wide_threshold {{45e-12 0} {125e-12 1} {165e-12 0}} } "*no single threshold*"]
check "wide_threshold: none set refused" [refused { ::avrin::mblocks::wide_threshold {{45e-12 0} {85e-12 0}} } "*no pulse set*"]
check "wide_threshold: all set refused" [refused { ::avrin::mblocks::wide_threshold {{45e-12 1} {85e-12 1}} } "*every pulse*"]
check "wide_threshold: a garbled cycle refused" [refused { ::avrin::mblocks::wide_threshold {{45e-12 0} {85e-12 maybe}} }]
# wide_cycles: two cycles, the second's 200 ps pulse sets wide, which is high 20 ps before the third ref edge
set wt {0 1.5e-9 1.6e-9 2.9e-9 3e-9}; set wv {0 0 0.7 0.7 0.7}
set cyc [::avrin::mblocks::wide_cycles {0.5e-9 1.5e-9 3e-9} {0.54e-9 1.54e-9} {0.59e-9 1.74e-9} $wt $wv 0.35 20e-12]
check "wide_cycles: {50 ps, not set} then {200 ps, set}" [ok {
    expr {[near [lindex $cyc 0 0] 50e-12 1e-16] && [lindex $cyc 0 1] == 0 && [near [lindex $cyc 1 0] 200e-12 1e-16] && [lindex $cyc 1 1] == 1}
}]

# ---- the divider's delay ----
set clk {}; set q2 {}; set out {}
for {set k 0} {$k < 80} {incr k} {
    set t [expr {$k * 250e-12}]
    lappend clk $t
    if {$k % 2 == 0} { lappend q2 [expr {$t + 14e-12}] }
    if {$k % 16 == 6} { lappend out [expr {$t + 14e-12 + 42e-12}] }
}
check "div_delay: 14 ps of the divide-by-2 and 42 ps of the counter: 56 ps" [ok { near [lindex [::avrin::mblocks::div_delay $clk $q2 $out 1e-9] 0] 56e-12 1e-16 }]
check "div_delay: fewer than 2 divided edges refused" [refused { ::avrin::mblocks::div_delay $clk $q2 $out 15e-9 } "*fewer than 2*"]

# ---- the loop filter: the netlist's values, its transimpedance ----
check "spice_number: 4.0k, 62p, 100meg, 1.2e-12" [ok {
    expr {[::avrin::mblocks::spice_number 4.0k] == 4000 && [rel [::avrin::mblocks::spice_number 62p] 62e-12 1e-12]
          && [::avrin::mblocks::spice_number 100MEG] == 1e8 && [::avrin::mblocks::spice_number 1.2e-12] == 1.2e-12}
}]
check "spice_number: 4k0 refused" [refused { ::avrin::mblocks::spice_number 4k0 }]
set fv [::avrin::mblocks::filter_values [file join $cases model_lf_good.spice] 1.15 0.85]
check "filter_values: found by their nodes, times rscale 1.15 and cscale 0.85" [ok {
    expr {[rel [dict get $fv r1] 4600 1e-9] && [rel [dict get $fv c1] 52.7e-12 1e-9] && [rel [dict get $fv c2] 1.02e-12 1e-9]
          && [rel [dict get $fv r3] 5520 1e-9] && [rel [dict get $fv c3] 170e-15 1e-9] && [rel [dict get $fv r4] 115e6 1e-9]}
}]
set fk [::avrin::mblocks::filter_values [file join $cases model_lf_kit_after.spice] 1.15 0.85]
check "filter_values: a kit cell after the filter does not reach its body (the same values as the good case)" [ok {
    expr {[rel [dict get $fk r1] 4600 1e-9] && [rel [dict get $fk c1] 52.7e-12 1e-9] && [rel [dict get $fk c2] 1.02e-12 1e-9]
          && [rel [dict get $fk r3] 5520 1e-9] && [rel [dict get $fk c3] 170e-15 1e-9] && [rel [dict get $fk r4] 115e6 1e-9]}
}]
foreach {name pattern} {model_lf_no_r3 "*0 elements for r3*" model_lf_noscale "*not written*" model_lf_twice "*2 elements for c2*" model_lf_nosubckt "*no subcircuit*"} {
    check "filter_values: $name refused" [refused [list ::avrin::mblocks::filter_values [file join $cases $name.spice] 1 1] $pattern]
}
check "filter_values: a missing netlist refused" [refused { ::avrin::mblocks::filter_values [file join $cases none_such.spice] 1 1 } "*can't be read*"]
# C1 alone (R1, C2, R3, C3 at nothing): Z = 1 / (j w C1)
set z [::avrin::mblocks::filter_z [dict create r1 1e-6 c1 62e-12 c2 1e-24 r3 1e-6 c3 1e-24] 1e6]
check "filter_z: C1 alone is 1 / (j w C1), -j 2567 Ohm at 1 MHz" [ok { expr {[near [lindex $z 0] 0 1e-3] && [rel [lindex $z 1] [expr {-1.0 / (2 * acos(-1) * 1e6 * 62e-12)}] 1e-9]} }]
# the present filter against its transistor AC run (cells/loop_filter.md: 4644 / 3690 / 949 Ohm at 1 / 10 / 100 MHz, tt)
set lf [dict create r1 4000 c1 62e-12 c2 1.2e-12 r3 4800 c3 0.2e-12]
foreach {f zm} {1e6 4644 10e6 3690 100e6 949} {
    lassign [::avrin::mblocks::filter_z $lf $f] a b
    check "filter_z: |Z| at [expr {$f / 1e6}] MHz within 1 % of the cell's AC run ($zm Ohm)" [rel [expr {hypot($a, $b)}] $zm 0.01]
}
lassign [::avrin::mblocks::filter_z $lf 10e6] a b
check "ac_error: the values' own transimpedance gives 0" [ok { near [::avrin::mblocks::ac_error $lf [list [list 10e6 $a $b]]] 0 1e-12 }]
check "ac_error: 2 % off gives 0.02" [ok { near [::avrin::mblocks::ac_error $lf [list [list 10e6 [expr {1.02 * $a}] [expr {1.02 * $b}]]]] 0.02 1e-9 }]
check "ac_error: no rows refused" [refused { ::avrin::mblocks::ac_error $lf {} }]
# n1_switch_r: in 1 mV above vmid, R1 5.1k and a 300 Ohm switch from n1 to vmid put n1 1 mV x 300 / 5400
# above vmid: 300 Ohm back (R1 and the switch swapped would give 86.7 kOhm)
check "n1_switch_r: 300 Ohm from n1 at 1 mV x 300 / 5400" [ok { near [::avrin::mblocks::n1_switch_r 5100 1e-3 [expr {1e-3 * 300 / 5400.0}]] 300 1e-6 }]
check "n1_switch_r: 5.1 kOhm with n1 half way" [ok { near [::avrin::mblocks::n1_switch_r 5100 1e-3 0.5e-3] 5100 1e-6 }]
check "n1_switch_r: n1 at in's level (no switch) refused" [refused { ::avrin::mblocks::n1_switch_r 5100 1e-3 1e-3 } "*no hold switch on n1*"]
check "n1_switch_r: n1 below vmid refused" [refused { ::avrin::mblocks::n1_switch_r 5100 1e-3 -1e-6 } "*no hold switch on n1*"]
check "n1_switch_r: a garbled voltage refused" [refused { ::avrin::mblocks::n1_switch_r 5100 1e-3 5.6e-5V }]

# ---- the folder: written, then read by the small-signal model ----
set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] avrin_test_model_blocks_[pid]]
file delete -force $tmp
set blocks [dict create corner tt vdd 0.7 vmid 0.347 v_lo 0.15 v_hi 0.55 t_pfd_dly 43e-12 t_pfd_rst 45e-12 t_wide 145e-12 \
    q_rst -2.8e-16 t_div 57e-12 r1 4000 c1 62e-12 c2 1.2e-12 r3 4800 c3 0.2e-12 r_hold 985 r_hold_n1 330 pushing_pct 0.11 push_band 6 \
    search_band 6 rscale 1.0 cscale 1.0]
set curves [dict create]
foreach {b f0 k} {5 3.5e9 2.0e9 6 4.0e9 2.5e9 7 4.5e9 3.0e9} {
    set rows {}
    for {set i 0} {$i <= 20} {incr i} { set v [expr {0.15 + 0.02 * $i}]; lappend rows [list $v [expr {$f0 + $k * ($v - 0.35)}] 1e-13] }
    dict set curves $b $rows
}
# the pump: at M = 8, 110 .. 90 uA up and 108 .. 92 uA dn over 0.1 .. 0.6 V (100 uA at 0.35 V); 8 / M that
set pump [dict create]
foreach m {5 6 7 8 9} {
    set rows {}
    for {set i 0} {$i <= 10} {incr i} {
        set v [expr {0.1 + 0.05 * $i}]
        lappend rows [list $v [expr {(110e-6 - 40e-6 * ($v - 0.1)) * 8.0 / $m}] [expr {(108e-6 - 32e-6 * ($v - 0.1)) * 8.0 / $m}]]
    }
    dict set pump $m $rows
}
::avrin::mblocks::write_params $tmp $blocks $curves $pump {"written by tests/test_model_blocks.tcl"}
set fh [open [file join $tmp blocks.txt]]; set text [read $fh]; close $fh
check "write_params: blocks.txt holds the keys in order, the extra ones after" [regexp {corner = tt\nvdd = 0.7\n.*push_band = 6\nsearch_band = 6} $text]
set ss [exec python3 [file join $root model small_signal.py] $tmp]
regexp {bw_mhz = (\S+)} $ss -> bw
check "the written folder read by small_signal.py: bw_mhz 15.05 MHz (model_params_good's answer)" [ok { near $bw 15.0543 0.001 }]
check "write_params: a missing key refused" [refused { ::avrin::mblocks::write_params $tmp [dict remove $blocks t_wide] $curves $pump } "*no t_wide*"]
set few [lsearch -all -inline -not -regexp $::avrin::mblocks::KEYS {^(t_wide|pushing_pct|push_band)$}]
check "write_params: the loop's key list takes a folder without t_wide" [ok { ::avrin::mblocks::write_params [file join $tmp few] [dict remove $blocks t_wide pushing_pct push_band] $curves $pump {} $few; file exists [file join $tmp few blocks.txt] }]
check "write_params: the loop's key list still refuses a missing q_rst" [refused { ::avrin::mblocks::write_params [file join $tmp few] [dict remove $blocks t_wide pushing_pct push_band q_rst] $curves $pump {} $few } "*no q_rst*"]
check "write_params: a value that is not a number refused" [refused { ::avrin::mblocks::write_params $tmp [dict replace $blocks r1 4k] $curves $pump } "*not a finite*"]
check "write_params: a band's rows out of order refused" [refused { ::avrin::mblocks::write_params $tmp $blocks [dict replace $curves 6 [lreverse [dict get $curves 6]]] $pump } "*ascending*"]
check "write_params: a pump without M = 8 refused" [refused { ::avrin::mblocks::write_params $tmp $blocks $curves [dict remove $pump 8] } "*M = 8*"]
check "write_params: pump_dc.csv holds M = 8's rows" [ok {
    set fh [open [file join $tmp pump_dc.csv]]; set t [read $fh]; close $fh
    regexp {\n0.3500,1.000000e-04,1.000000e-04\n} $t
}]
check "write_params: a capacitance of 0 refused" [refused { ::avrin::mblocks::write_params $tmp $blocks [dict replace $curves 5 {{0.15 3e9 0} {0.55 4e9 1e-13}}] $pump } "*not positive*"]
file delete -force $tmp

# ---- the lock points: the lowest control where a band's curve rises through N x 250 MHz ----
# band 5: 3.0 GHz at 0.15 V rising 2.5 GHz/V (3.5 GHz at 0.35 V, N = 14); band 6 falls then rises: 4.0 GHz
# at 0.15 V down to 3.8 at 0.25 and up 4 GHz/V after it (N = 16 where it rises through 4.0 GHz, at 0.30 V)
set lc [dict create 5 {{0.15 3.0e9 1e-13} {0.25 3.25e9 1e-13} {0.35 3.5e9 1e-13} {0.45 3.75e9 1e-13}} \
    6 {{0.15 4.0e9 1e-13} {0.25 3.8e9 1e-13} {0.35 4.2e9 1e-13} {0.45 4.6e9 1e-13}}]
set lps [::avrin::mblocks::lock_points $lc {12 14 16 18} 250e6]
check "lock_points: N 12 in band 5 at 0.15 V, N 14 in band 5 at 0.35 V, N 16 in band 6 at 0.30 V (rising), N 18 in band 6 at 0.425 V; in N's order" [ok {
    expr {[llength $lps] == 4 && [lindex $lps 0 0] == 12 && [near [lindex $lps 0 2] 0.15 1e-12]
          && [lindex $lps 1 0] == 14 && [lindex $lps 1 1] == 5 && [near [lindex $lps 1 2] 0.35 1e-12]
          && [lindex $lps 2 1] == 6 && [near [lindex $lps 2 2] 0.30 1e-12] && [near [lindex $lps 3 2] 0.425 1e-12]}
}]
check "lock_points: a band that never reaches the target gives no case" [ok { expr {[llength [::avrin::mblocks::lock_points $lc {20} 250e6]] == 0} }]
# ---- the held pair's levels ----
check "kvs_levels: 0.30 V +- 10 mV" [ok { lassign [::avrin::mblocks::kvs_levels 0.30 0.15 0.55 0.01] a b; expr {[near $a 0.29 1e-12] && [near $b 0.31 1e-12]} }]
check "kvs_levels: 0.155 V moved up to 0.15 .. 0.17" [ok { lassign [::avrin::mblocks::kvs_levels 0.155 0.15 0.55 0.01] a b; expr {[near $a 0.15 1e-12] && [near $b 0.17 1e-12]} }]
check "kvs_levels: 0.548 V moved down to 0.53 .. 0.55" [ok { lassign [::avrin::mblocks::kvs_levels 0.548 0.15 0.55 0.01] a b; expr {[near $a 0.53 1e-12] && [near $b 0.55 1e-12]} }]
check "kvs_levels: a control outside the range refused" [refused { ::avrin::mblocks::kvs_levels 0.60 0.15 0.55 0.01 } "*outside*"]
check "kvs_levels: a garbled step refused" [refused { ::avrin::mblocks::kvs_levels 0.30 0.15 0.55 x }]
# ---- the control path's grid and D(f) ----
check "kac_bands: the measured bands ascending (2 9 10, not as text)" [ok { expr {[::avrin::mblocks::kac_bands [dict create 10 {} 2 {} 9 {}]] eq {2 9 10}} }]
check "kac_bands: none refused" [refused { ::avrin::mblocks::kac_bands {} } "*no measured band*"]
check "kac_bands: a key that is no band refused" [refused { ::avrin::mblocks::kac_bands [dict create 16 {}] } "*not a band*"]
check "kac_grid: 0.15 .. 0.55 in 25 mV is 17 points, both ends" [ok { set g [::avrin::mblocks::kac_grid 0.15 0.55]; expr {[llength $g] == 17 && [near [lindex $g end] 0.55 1e-9] && [near [lindex $g 1] 0.175 1e-9]} }]
check "kac_grid: 0.15 .. 0.515 ends at 0.515" [ok { set g [::avrin::mblocks::kac_grid 0.15 0.515]; expr {[near [lindex $g end] 0.515 1e-9] && [near [lindex $g end-1] 0.5 1e-9]} }]
check "kac_grid: v_hi below v_lo refused" [refused { ::avrin::mblocks::kac_grid 0.5 0.2 }]
# the control path's deck holds vcm at the level run's value by a source, with no bias_cgm in it
set kcorner [dict create corner ff_cold vdd 0.735 header h.spice netlist n.spice]
set kdeck [ok { ::avrin::mblocks::deck_kac $kcorner 0.56147 0.561921 {{0 0.15} {3 0.4}} build/kst none }]
check "deck_kac: vcm held by a source at 0.561921 V" [expr {[string first "vvcm vcm 0 dc 0.561921" $kdeck] >= 0}]
check "deck_kac: no bias_cgm instance in it" [expr {![regexp -line {^\s*x\S*\s.*\sbias_cgm\s*$} $kdeck]}]
check "deck_kac: every varactor copy on vcm (4)" [expr {[regexp -all -line {^xv[abcd] \S+ \S+ \S+ vcm vdd 0 varactor$} $kdeck] == 4}]
check "deck_kac: the outputs' level and vcm not swapped (vopa at 0.56147)" [expr {[string first "vopa opa 0 dc 0.56147\n" "$kdeck\n"] >= 0}]
check "deck_kac: a garbled vcm refused" [refused { ::avrin::mblocks::deck_kac $kcorner 0.56147 x {{0 0.15}} build/kst none }]
check "deck_kac_vo: prints vcm (kac_vcm)" [expr {[string first "kac_vcm" [ok { ::avrin::mblocks::deck_kac_vo $kcorner none }]] >= 0}]
# one point's waveform: fast gates 1 at every frequency, cm gates 1 at DC, 0.8 - 0.1j at the second row
set kw [dict create frequency {1e5 1e8}]
foreach g {gp1 gp2 gp3 gp4} { dict set kw ${g}_re {1.0 1.0}; dict set kw ${g}_im {0.0 0.0} }
foreach g {gp5 gp6} { dict set kw ${g}_re {1.0 0.8}; dict set kw ${g}_im {0.0 -0.1} }
# admittances: vctrl down moves 4e-6 (all), the outputs up 3e-6 (cm): w_cm 0.75
lassign [::avrin::mblocks::kac_compose $kw -4e-4 -4.03e-4 -4.04e-4] kw_cm krows
check "kac_compose: w_cm = 3 / 4 of the change (both signs as the cells give them)" [ok { near $kw_cm 0.75 1e-9 }]
check "kac_compose: D = 1 at DC, 0.25 + 0.75 (0.8 - 0.1j) = 0.85 - 0.075j at 100 MHz" [ok {
    expr {[near [lindex $krows 0 1] 1.0 1e-12] && [near [lindex $krows 1 1] 0.85 1e-12] && [near [lindex $krows 1 2] -0.075 1e-12]}
}]
check "kac_compose: the cm slices' share swapped (1 / 4) gives 0.95 - 0.025j" [ok {
    lassign [::avrin::mblocks::kac_compose $kw -4e-4 -4.01e-4 -4.04e-4] w r
    expr {[near $w 0.25 1e-9] && [near [lindex $r 1 1] 0.95 1e-12] && [near [lindex $r 1 2] -0.025 1e-12]}
}]
check "kac_compose: a share above 1 refused" [refused { ::avrin::mblocks::kac_compose $kw -4e-4 -4.08e-4 -4.04e-4 } "*not within*"]
check "kac_compose: no change of capacitance refused" [refused { ::avrin::mblocks::kac_compose $kw -4e-4 -4.03e-4 -4e-4 } "*no capacitance*"]
check "kac_compose: a missing gate column refused" [refused { ::avrin::mblocks::kac_compose [dict remove $kw gp5_im] -4e-4 -4.03e-4 -4.04e-4 } "*gp5_im*"]
check "kac_compose: a garbled admittance refused" [refused { ::avrin::mblocks::kac_compose $kw -4e-4 x -4.04e-4 }]
# ---- the two files, written and refused ----
set tmp2 [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] avrin_test_kvs_[pid]]
set kr [dict create n 16 band 6 vctrl 0.30 v_a 0.29 v_b 0.31 f_a 3.96e9 f_b 4.04e9 kvco 4e9]
check "write_kvsteps: a pair written as a row" [ok {
    ::avrin::mblocks::write_kvsteps $tmp2 [list $kr]
    set fh [open [file join $tmp2 kvco_steps.csv]]; set t [read $fh]; close $fh
    regexp {^n,band,vctrl,v_a,v_b,f_a,f_b,kvco\n16,6,0.30000,0.29000,0.31000,3.9600000e\+09,4.0400000e\+09,4.000000e\+09} $t
}]
check "write_kvsteps: a falling pair refused" [refused { ::avrin::mblocks::write_kvsteps $tmp2 [list [dict replace $kr f_b 3.9e9]] } "*rising*"]
check "write_kvsteps: a pair not around its control refused" [refused { ::avrin::mblocks::write_kvsteps $tmp2 [list [dict replace $kr vctrl 0.35]] } "*not around*"]
check "write_kvsteps: none refused" [refused { ::avrin::mblocks::write_kvsteps $tmp2 {} }]
check "write_kac: a row of 5 fields refused" [refused { ::avrin::mblocks::write_kac $tmp2 {{6 0.3 0.5 1e5 1.0}} } "*not 6*"]
file delete -force $tmp2

# ---- the pool: jobs in child tclsh processes, their results read back, a failure named ----
set tmp3 [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] avrin-test-mpool-[pid]]
file mkdir $tmp3
set ::avrin::mblocks::root $root
set ::avrin::mblocks::dir $tmp3
set ::avrin::mblocks::results [dict create]
set ::pjobs {{j_a {dict create x [expr {6 * 7}]}} {j_b {dict create y ok}} {j_c {dict create z 3}}}
proc pnext {} { if {![llength $::pjobs]} { return "" }; set j [lindex $::pjobs 0]; set ::pjobs [lrange $::pjobs 1 end]; return $j }
check "pool: three jobs, each result read back" [ok { ::avrin::mblocks::pool pnext
    expr {[dict get [::avrin::mblocks::result j_a] x] == 42 && [dict get [::avrin::mblocks::result j_b] y] eq "ok" && [::avrin::mblocks::have j_c]} }]
check "pool: a job's CPU time is in its result" [ok { dict exists [::avrin::mblocks::result j_a] cpu_s }]
set ::pjobs {{j_bad {error "no ring here"}} {j_after {dict create w 1}}}
set ::avrin::mblocks::SLOTS 1
check "pool: a failing job fails the pool, named with its message" [refused { ::avrin::mblocks::pool pnext } "*j_bad*no ring here*"]
check "pool: no job starts after a failure" [ok { expr {![::avrin::mblocks::have j_after]} }]
set ::avrin::mblocks::SLOTS 2
file delete -force $tmp3

# ---- the small-signal model's own selftest ----
set st [catch {exec python3 [file join $root model small_signal.py] --selftest} out]
check "model/small_signal.py --selftest passes" [expr {$st == 0 && [regexp {selftest_failures = 0} $out]}]
if {$st} { puts $out }

# ---- hold_even: a hold over an even count of whole periods (the divider stage's alternating periods) ----
# Periods alternating 250 ps and 250.1 ps from 1 ns: a window holding 5 whole periods gives the mean of
# 4 (f = 2 / 500.1 ps), where all 5 read 5 / (3 x 250 + 2 x 250.1 ps) or 5 / (2 x 250 + 3 x 250.1 ps)
# by the phase; either order of the two periods gives the same even mean.
proc alt_edges {t0 ta tb n} {
    set out [list $t0]; set t $t0
    for {set i 0} {$i < $n} {incr i} { set t [expr {$t + ($i % 2 ? $tb : $ta)}]; lappend out $t }
    return $out
}
set ea [alt_edges 1e-9 250e-12 250.1e-12 12]
set eb [alt_edges 1e-9 250.1e-12 250e-12 12]
set fe [expr {2 / 500.1e-12}]
check "hold_even: 5 whole periods in the window, 4 used: 2 / (250 + 250.1 ps)" [ok {
    lassign [::avrin::mblocks::hold_even $ea 0.99e-9 [expr {1e-9 + 5.5 * 250e-12}] 4 1e-3] f d np
    expr {$np == 4 && [rel $f $fe 1e-12]}
}]
check "hold_even: the other order of the periods, the same f" [ok {
    lassign [::avrin::mblocks::hold_even $eb 0.99e-9 [expr {1e-9 + 5.5 * 250e-12}] 4 1e-3] f d np
    expr {$np == 4 && [rel $f $fe 1e-12]}
}]
check "hold_even: the odd mean differs from it (5 periods: 5 / 1250.2 ps, by 4e-5)" [ok {
    lassign [::avrin::meas::hold_halves $ea 0.99e-9 [expr {1e-9 + 5.5 * 250e-12}]] f
    expr {[rel $f [expr {5 / 1250.2e-12}] 1e-12] && abs($f / $fe - 1) > 3e-5}
}]
check "hold_even: 6 whole periods, all used" [ok {
    lassign [::avrin::mblocks::hold_even $ea 0.99e-9 [expr {1e-9 + 6.5 * 250e-12}] 4 1e-3] f d np
    expr {$np == 6 && [rel $f [expr {6 / 1500.3e-12}] 1e-12]}
}]
check "hold_even: the halves' drift, signed (periods shortening: positive)" [ok {
    set e [list 0.0]; set t 0.0
    foreach T {252e-12 252e-12 250e-12 250e-12} { set t [expr {$t + $T}]; lappend e $t }
    lassign [::avrin::mblocks::hold_even $e 0 1.1e-9 4 1e-2] f d np
    expr {$np == 4 && [near $d [expr {(2 / 500e-12 - 2 / 504e-12) / (4 / 1004e-12)}] 1e-9] && $d > 0}
}]
check "hold_even: a drift beyond TOL refused" [refused {
    ::avrin::mblocks::hold_even {0.0 252e-12 504e-12 754e-12 1004e-12} 0 1.1e-9 4 1e-3
} "*not settled*"]
check "hold_even: fewer even periods than NMIN refused (5 whole: 4 of 6)" [refused {
    ::avrin::mblocks::hold_even $ea 0.99e-9 [expr {1e-9 + 5.5 * 250e-12}] 6 1e-3
} "*fewer than 6*"]
check "hold_even: an odd NMIN refused" [refused { ::avrin::mblocks::hold_even $ea 0 1e-8 3 1e-3 } "*even integer*"]
check "hold_even: T1 not above T0 refused" [refused { ::avrin::mblocks::hold_even $ea 2e-9 1e-9 4 1e-3 }]
check "hold_even: edges not ascending refused" [refused { ::avrin::mblocks::hold_even {0 2e-10 1e-10 3e-10 4e-10 5e-10} 0 1e-9 2 1e-3 }]
check "hold_even: a garbled edge refused" [refused { ::avrin::mblocks::hold_even {0 2e-10 x 6e-10 8e-10} 0 1e-9 2 1e-3 }]

# ---- held_runs, job_kvsteps, job_steps: one try for every run, f over even counts ----
# run_band stands in for the runs (as test_vco_lock.tcl's run_push tests): SERVES says which tries each
# tag's operating point takes (the tag from the run's name); the ring's edges at f(vctrl, vdd) =
# 4 GHz + 2 GHz/V (vctrl - 0.3 V) - 40 MHz (vdd / 0.7 V - 1) / 1 %, i.e. pushing -1 %/%, with periods
# alternating by +-1e-4 (odd counts would read them).
set ::avrin::mblocks::root $root
set kvcorner [dict create dir /tmp vdd 0.7 corner tt header H netlist N]
rename ::avrin::vcoramp::run_band ::avrin::vcoramp::run_band_real
proc ::avrin::vcoramp::run_band {cfg code p name {title ""} {extra {}} {setting ""}} {
    global serves calls
    set tag [lindex [split $name _] end]
    if {$setting eq "" || $setting ni [dict get $serves $tag]} {
        return -code error -errorcode {AVRIN OP} "$name: the operating point failed with every try of $setting"
    }
    lappend calls [list $tag $setting]
    set ::lastplan $p
    set vdd [dict get $cfg vdd]
    set vc [expr {[dict exists $p vc] ? [dict get $p vc] : 0.35}]
    set k [expr {[dict get $p level] eq "lo" ? (1 - [dict get $cfg PUSH]) : (1 + [dict get $cfg PUSH])}]
    set f [expr {4e9 + 2e9 * ($vc - 0.3) - 40e6 * ($k - 1) / 0.01}]
    set T [expr {1.0 / $f}]
    set e [alt_edges 0.3e-9 [expr {$T * (1 - 1e-4)}] [expr {$T * (1 + 1e-4)}] [expr {int([dict get $p end] * $f) - 2}]]
    return [dict create band {} checks {} setting $setting waves {} edges $e]
}
set serves [dict create a {free 1e9} b {free 1e9}]; set calls {}
set kr [::avrin::mblocks::job_kvsteps $kvcorner 16 11 0.32 3.88e9 4.2e9]
check "job_kvsteps: kvco 2 GHz/V from the held pair (even counts, the alternation cancelled)" [ok {
    expr {[rel [dict get $kr kvco] 2e9 1e-6] && [near [dict get $kr v_a] 0.31 1e-12] && [near [dict get $kr v_b] 0.33 1e-12]
        && [rel [dict get $kr f_a] 4.02e9 1e-8] && [dict get $kr setting] eq "free" && $calls eq {{a free} {b free}}
        && [dict get $kr checks periods_a] % 2 == 0 && [dict get $kr checks periods_b] >= $::avrin::mblocks::KVS_N && $::avrin::mblocks::KVS_N == 8}
}]
set serves [dict create a {free 1e9} b {1e9}]; set calls {}
check "job_kvsteps: b not free: both at 1e9, a made again" [ok {
    set kr [::avrin::mblocks::job_kvsteps $kvcorner 16 11 0.32 3.88e9 4.2e9]
    expr {[dict get $kr setting] eq "1e9" && $calls eq {{a free} {a 1e9} {b 1e9}}}
}]
set serves [dict create a {1e9} b {1e10}]; set calls {}
check "job_kvsteps: no try serves both: an error" [refused { ::avrin::mblocks::job_kvsteps $kvcorner 16 11 0.32 3.88e9 4.2e9 } "*no one try*"]
set serves [dict create vlo {free} vhi {free}]; set calls {}
set st [::avrin::mblocks::job_steps $kvcorner 11 3.88e9 4.2e9 0.3]
check "job_steps: pushing -1 %/% at 0.3 V, f_mid 4 GHz, both runs free" [ok {
    expr {[near [dict get $st pushing_pct] -1.0 1e-6] && [rel [dict get $st f_mid] 4e9 1e-8]
        && [rel [dict get $st f_mid_vlo] 4.04e9 1e-8] && $calls eq {{vlo free} {vhi free}} && [dict get $st setting] eq "free"
        && [dict get $st checks periods_vlo] >= 8 && [dict get $st checks periods_vlo] % 2 == 0}
}]
check "job_steps: its holds from STEPS_SETTLE (3 ns), the held pairs' from OSC_SHORT's T_SETTLE (2 ns)" [ok {
    set a [near [dict get $::lastplan vhi0] 3e-9 1e-15]
    set ::serves [dict create a {free} b {free}]
    ::avrin::mblocks::job_kvsteps $kvcorner 16 11 0.32 3.88e9 4.2e9
    expr {$a && [near [dict get $::lastplan vlo0] 2e-9 1e-15]}
}]
set serves [dict create vlo {free 1e9} bad {free 1e9}]; set calls {}
rename ::avrin::vcoramp::run_band ::avrin::vcoramp::run_band_stub
proc ::avrin::vcoramp::run_band {cfg code p name {title ""} {extra {}} {setting ""}} {
    if {[string match *_bad $name]} { error "$name, f_mid_vhi: avrin::meas: not settled" }
    ::avrin::vcoramp::run_band_stub $cfg $code $p $name $title $extra $setting
}
set lvl [::avrin::vcoramp::plan_level [::avrin::mblocks::osc_cfg $kvcorner] 3.88e9 4.2e9 lo 0.3]
check "held_runs: a failure other than the operating point is raised, not retried" [refused {
    ::avrin::mblocks::held_runs [::avrin::mblocks::osc_cfg $kvcorner] 11 pair [list [list vlo $lvl t] [list bad $lvl t]]
} "*pair_bad*not settled*"]
check "held_runs: ... and the first run was made once" [ok { expr {$calls eq {{vlo free}}} }]
rename ::avrin::vcoramp::run_band {}
rename ::avrin::vcoramp::run_band_stub ::avrin::vcoramp::run_band
rename ::avrin::vcoramp::run_band {}
rename ::avrin::vcoramp::run_band_real ::avrin::vcoramp::run_band


    # ---- set_ratio and find_length: the loop bench's model runs at its ratio ----
    # M = 5: the divider at 2.5 GHz (a divided period of 4 ns, the reference's); M = 9: 4.5 GHz; M = 8 the
    # defaults (4e9 itself, so that the N = 16 decks are unchanged); the pump's rows keyed by that M
    check "set_ratio: M = 5 runs the divider at 2.5 GHz" [expr {[near [::avrin::mblocks::set_ratio 5] 2.5e9 1] && $::avrin::mblocks::M_DIV == 5}]
    check "set_ratio: a divided period is a reference period at M = 5" [near [expr {2.0 * $::avrin::mblocks::M_DIV / $::avrin::mblocks::F_DIV}] 4e-9 1e-18]
    check "set_ratio: M = 9 runs it at 4.5 GHz" [near [::avrin::mblocks::set_ratio 9] 4.5e9 1]
    check "set_ratio: M = 4 refused" [refused {::avrin::mblocks::set_ratio 4} "*not 5..9*"]
    check "set_ratio: a garbled M refused" [refused {::avrin::mblocks::set_ratio 8x} "*not 5..9*"]
    check "set_ratio: the model bench's defaults back at M = 8" [expr {[::avrin::mblocks::set_ratio 8] eq "4e9" && $::avrin::mblocks::M_DIV == 8}]
    # the find run: 17 ns at 4 GHz; 15 q2 periods of 0.8 ns, not 0.5, at 2.5 GHz: 21.5 ns; 16.17 ns at 4.5 GHz
    check "find_length: 17 ns at 4 GHz" [expr {[::avrin::mblocks::find_length 17e-9 4e9] eq "17e-9"}]
    check "find_length: 21.5 ns at 2.5 GHz" [near [::avrin::mblocks::find_length 17e-9 2.5e9] 21.5e-9 1e-15]
    check "find_length: 16.17 ns at 4.5 GHz" [near [::avrin::mblocks::find_length 17e-9 4.5e9] 16.1666667e-9 1e-15]
    check "find_length: a zero frequency refused" [refused {::avrin::mblocks::find_length 17e-9 0} "*positive*"]
} message]} {
    check "the tests ran to their end: $message" 0
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
