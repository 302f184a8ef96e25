# Tests of the pure parts of benches/lib/fixture.tcl: the code bits that drive the band and ratio pins,
# the parabola through three tuning points that the preset control voltage comes from, and the band
# search by the logic's rule (its numbers read from the logic's file; the known answers here use
# tests/cases/params_*.svh, numbers of the tests' own).
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib fixture.tcl]
source [file join $here check.tcl]
check "8 is m3 alone, least significant first" [expr {[::avrin::fixture::code_bits 8 4] eq {0 0 0 1}}]
check "1 is b0 alone (not b3: the order is not swapped)" [expr {[::avrin::fixture::code_bits 1 4] eq {1 0 0 0}}]
check "9 is m3 and m0" [expr {[::avrin::fixture::code_bits 9 4] eq {1 0 0 1}}]
check "16 does not fit in 4 bits" [catch {::avrin::fixture::code_bits 16 4}]
check "a negative code is refused" [catch {::avrin::fixture::code_bits -1 4}]
check "a garbled code is refused" [catch {::avrin::fixture::code_bits 3x 4}]
# parabola_root: f = 3.0e9 + 2.0e9 (v - 0.35) - 3.0e9 (v - 0.35)^2 (a bending tuning curve, GHz/V)
proc curve {v} { expr {3.0e9 + 2.0e9 * ($v - 0.35) - 3.0e9 * ($v - 0.35) ** 2} }
set vs {0.25 0.35 0.45}
set fs [lmap v $vs { curve $v }]
# Root of 3.1e9: 2 x - 3 x^2 = 0.1 (x = v - 0.35) -> x = (2 - sqrt(4 - 1.2)) / 6 = 0.054452
lassign [::avrin::fixture::parabola_root $vs $fs 3.1e9] v slope
check "parabola root of a known curve (0.404452 V)" [expr {abs($v - 0.404452) < 1e-5}]
check "slope at the root (2.0e9 - 6.0e9 x = 1.673e9 Hz/V)" [expr {abs($slope - 1.67329e9) < 1e6}]
# The chord through the outer points gives 0.25 + 0.2 x (3.1 - 2.77) / (3.17 - 2.77) = 0.415 V, not the root
set chord [expr {0.25 + (3.1e9 - [lindex $fs 0]) * 0.2 / ([lindex $fs 2] - [lindex $fs 0])}]
check "the root is not the chord's (bending taken)" [expr {abs($v - $chord) > 5e-3}]
lassign [::avrin::fixture::parabola_root $vs $fs 2.8e9] vlow
check "a target below mid control (x = -0.088304 -> 0.261696 V)" [expr {abs($vlow - 0.261696) < 1e-5}]
check "points given in falling order are refused" [catch {::avrin::fixture::parabola_root {0.45 0.35 0.25} [lreverse $fs] 3.1e9}]
check "a target out of reach is refused" [catch {::avrin::fixture::parabola_root $vs $fs 9e9}]
check "a garbled frequency is refused" [catch {::avrin::fixture::parabola_root $vs {3e9 x 3.2e9} 3.1e9}]
check "two points are refused" [catch {::avrin::fixture::parabola_root {0.25 0.45} {2.8e9 3.2e9} 3.1e9}]
check "a straight line's root (linear case)" [expr {abs([lindex [::avrin::fixture::parabola_root $vs {2.8e9 3.0e9 3.2e9} 3.1e9] 0] - 0.4) < 1e-9}]
# ---- the logic's numbers ----
set cases [file join $here cases]
set p [::avrin::fixture::read_params [file join $cases params_good.svh]]
check "read_params: the three numbers of the case file (32, 10, 4)" [expr {[dict get $p SEARCH_WINDOW] == 32 && [dict get $p BAND_DOWN_PCT] == 10 && [dict get $p BAND_UP_PCT] == 4}]
check "read_params: a commented-out line is not read (BAND_UP_PCT not 99)" [expr {[dict get $p BAND_UP_PCT] != 99}]
check "read_params: other names are kept" [expr {[dict get $p SEARCH_SETTLE] == 8}]
check "read_params: a localparam that does not parse is refused" [catch {::avrin::fixture::read_params [file join $cases params_garbled.svh]}]
check "read_params: a missing name is refused" [catch {::avrin::fixture::read_params [file join $cases params_missing.svh]}]
check "read_params: a missing reach (BAND_REACH_UP_PCT) is refused" [expr {[catch {::avrin::fixture::read_params [file join $cases params_missing_reach.svh]} m] && [string match "*no localparam BAND_REACH_UP_PCT*" $m]}]
check "read_params: the case file's reach numbers (10 below, 3 above)" [expr {[dict get $p BAND_REACH_DOWN_PCT] == 10 && [dict get $p BAND_REACH_UP_PCT] == 3}]
check "read_params: a name given twice is refused" [catch {::avrin::fixture::read_params [file join $cases params_twice.svh]}]
check "read_params: a window of 0 is refused" [catch {::avrin::fixture::read_params [file join $cases params_zero.svh]}]
check "read_params: a missing file is refused" [catch {::avrin::fixture::read_params [file join $cases no_such.svh]}]
set logic [file join $here .. rtl avrin_params.svh]
check "read_params: the logic's own file reads, with the three numbers" [expr {![catch {::avrin::fixture::read_params $logic} lp]
    && [dict exists $lp SEARCH_WINDOW] && [dict exists $lp BAND_DOWN_PCT] && [dict exists $lp BAND_UP_PCT]
    && [dict exists $lp BAND_REACH_DOWN_PCT] && [dict exists $lp BAND_REACH_UP_PCT]}]

# ---- the logic's count ----
check "search_count: on target, the window (64)" [expr {[::avrin::fixture::search_count 4e9 4e9 64] == 64}]
check "search_count: a hair slow is one short (63)" [expr {[::avrin::fixture::search_count 3.999e9 4e9 64] == 63}]
check "search_count: 5 % fast, floor(67.2) = 67" [expr {[::avrin::fixture::search_count 4.2e9 4e9 64] == 67}]
check "search_count: twice the target, twice the window" [expr {[::avrin::fixture::search_count 8e9 4e9 64] == 128}]
check "search_count: target and frequency not swapped (2.5 GHz against 4: 40)" [expr {[::avrin::fixture::search_count 2.5e9 4e9 64] == 40}]
check "search_count: a garbled frequency is refused" [catch {::avrin::fixture::search_count 4x9 4e9 64}]
check "search_count: a negative frequency is refused" [catch {::avrin::fixture::search_count -4e9 4e9 64}]
check "search_count: a window of 0 is refused" [catch {::avrin::fixture::search_count 4e9 4e9 0}]

# ---- the search and choice: counts by code from a table ----
proc table {counts code} { lindex $counts $code }
proc ramp {c0 step} { set out {}; for {set c 0} {$c < 16} {incr c} { lappend out [expr {$c0 + $step * $c}] }; return $out }
proc choose {counts params} { ::avrin::fixture::band_choice [list table $counts] $params }
# W 32, DOWN 10, UP 4, reach 10 below and 3 above (the case file): k_hi iff (e_lo - e_hi - 1) x 100 >=
# (3 - 10) x 32 = -224, i.e. e_lo - e_hi >= -1. Counts 20 + 2 code: slow up to 5 (30), code 6 equal (32).
set r [choose [ramp 20 2] $p]
check "band_choice: equal at vmid is fast: k_s 5, k_hi 6 chosen (no error left)" [expr {[dict get $r band] == 6 && [dict get $r k_lo] == 5 && [dict get $r k_hi] == 6 && [dict get $r count] == 32}]
check "band_choice: most significant bit first, a slow trial kept (8 4 6 5)" [expr {[dict keys [dict get $r tried]] eq {8 4 6 5}}]
# C_lo 31 (1 slow), C_hi 34 (2 fast): reach 10 below, 3 above: the margins left 10 - (2 + 1/2) and
# 3 - (1 - 1/2) counts' worth, (1 - 2 - 1) x 100 = -200 >= -224: k_hi; the reach swapped (4 below, 10
# above: +192): k_lo. The acceptance numbers (DOWN, UP) do not take part in the choice.
set mixed [lreplace [ramp 25 1] 7 15 34 36 38 40 42 44 46 48 50]
check "band_choice: C_lo 31, C_hi 34, reach 10 below, 3 above: k_hi (7)" [expr {[dict get [choose $mixed $p] band] == 7}]
check "band_choice: the same with the reach swapped (4 below, 10 above): k_lo (6)" [expr {[dict get [choose $mixed [dict create SEARCH_WINDOW 32 BAND_DOWN_PCT 10 BAND_UP_PCT 4 BAND_REACH_DOWN_PCT 4 BAND_REACH_UP_PCT 10]] band] == 6}]
check "band_choice: other acceptance numbers (8, 20), the reach kept: still k_hi (7)" [expr {[dict get [choose $mixed [dict create SEARCH_WINDOW 32 BAND_DOWN_PCT 8 BAND_UP_PCT 20 BAND_REACH_DOWN_PCT 10 BAND_REACH_UP_PCT 3]] band] == 7}]
# Equal reach (10 and 10): a count stands for the middle of its step, so C_lo 63 (e_lo 1: 0.5 slow) and
# C_hi 64 (e_hi 0: 0.5 fast) are a tie, which goes to k_hi; C_hi 65 (1.5 fast) against C_lo 63 is k_lo.
set even [dict create SEARCH_WINDOW 64 BAND_DOWN_PCT 10 BAND_UP_PCT 10 BAND_REACH_DOWN_PCT 10 BAND_REACH_UP_PCT 10]
check "band_choice: a tie (63 and 64, equal reach) goes to k_hi" [expr {[dict get [choose [lreplace [ramp 55 1] 9 15 64 66 67 68 69 70 71] $even] band] == 9}]
check "band_choice: one count more fast (63 and 65), k_lo" [expr {[dict get [choose [lreplace [ramp 55 1] 9 15 65 66 67 68 69 70 71] $even] band] == 8}]
# The logic's reach (6 below, 10 above, W 64): k_hi iff e_lo - e_hi >= 4 (3.56 rounded up)
set logic6 [dict create SEARCH_WINDOW 64 BAND_DOWN_PCT 8 BAND_UP_PCT 9 BAND_REACH_DOWN_PCT 6 BAND_REACH_UP_PCT 10]
check "band_choice: reach 6 / 10: C_lo 60, C_hi 64 (e_lo - e_hi = 4): k_hi" [expr {[dict get [choose [lreplace [ramp 52 1] 9 15 64 70 71 72 73 74 75] $logic6] band] == 9}]
check "band_choice: reach 6 / 10: C_lo 60, C_hi 65 (e_lo - e_hi = 3): k_lo" [expr {[dict get [choose [lreplace [ramp 52 1] 9 15 65 70 71 72 73 74 75] $logic6] band] == 8}]
# every code slow: k_lo 15 alone
set r [choose [ramp 16 1] $p]
check "band_choice: every code slow, 15 alone, 31 of 32 holds (1 x 100 < 4 x 32)" [expr {[dict get $r band] == 15 && [dict get $r k_hi] eq "" && [dict keys [dict get $r tried]] eq {8 12 14 15}}]
check "band_choice: every code slow, 29 of 32 is calibration failed (3 x 100 > 4 x 32)" [expr {[catch {choose [ramp 14 1] $p} m] && [string match "calibration failed*" $m]}]
# code 0 fast: k_hi 0 alone
set r [choose [ramp 33 1] $p]
check "band_choice: code 0 fast, 0 alone, 33 of 32 holds (1 x 100 < 10 x 32)" [expr {[dict get $r band] == 0 && [dict get $r k_lo] eq "" && [dict keys [dict get $r tried]] eq {8 4 2 1 0}}]
check "band_choice: code 0 fast by 4 of 32 is calibration failed (400 > 320)" [expr {[catch {choose [ramp 36 1] $p} m] && [string match "calibration failed*" $m]}]
check "band_choice: code 0 slow, code 1 fast: the pair 0, 1" [expr {[dict get [choose [ramp 31 2] $p] k_lo] == 0 && [dict get [choose [ramp 31 2] $p] k_hi] == 1}]
# the chosen candidate beyond the pump's reach: C_lo 26 (6 slow), C_hi 36 (4 fast): 4 x 4 <= 6 x 10, k_hi,
# and 4 x 100 > 10 x 32
check "band_choice: the choice beyond reach is calibration failed" [expr {[catch {choose [lreplace [ramp 20 1] 7 15 36 37 38 39 40 41 42 43 44] $p} m] && [string match "calibration failed*" $m]}]
check "band_choice: a garbled count is refused" [catch {choose [lreplace [ramp 20 2] 8 8 x] $p}]

# ---- band_search_targets: one held run a code serves every target ----
# code c at 3.0 + 0.1 c GHz at vmid (a stub of the held runs that logs each code run); W 32 and the case
# file's rule (k_hi iff e_lo - e_hi >= -1). 4 GHz: code 10 equal (32): k_lo 9 (31), k_hi 10; 3.5 GHz:
# code 5 equal (32), k_lo 4 (31), k_hi 5; 4.5 GHz: code 15 equal (32), k_lo 14, k_hi 15.
set runlog {}
proc heldstub {codes} { lappend ::runlog {*}$codes; lmap c $codes { expr {3.0e9 + 0.1e9 * $c} } }
set bs [::avrin::fixture::band_search_targets {} {4e9 3.5e9 4.5e9} 0.35 $p heldstub]
check "band_search_targets: 4 GHz in band 10, 3.5 in band 5, 4.5 in band 15" [expr {
    [dict get $bs choices 4e9 band] == 10 && [dict get $bs choices 3.5e9 band] == 5 && [dict get $bs choices 4.5e9 band] == 15}]
check "band_search_targets: the choices are band_choice's on the same counts" [expr {
    [dict get $bs choices 4e9 band] == [dict get [::avrin::fixture::band_choice [list apply {{c} { ::avrin::fixture::search_count [expr {3.0e9 + 0.1e9 * $c}] 4e9 32 }}] $p] band]}]
check "band_search_targets: no code run twice, code 8 once for all three" [expr {[llength $runlog] == [llength [lsort -unique $runlog]] && [lsearch -all $runlog 8] eq {0}}]
check "band_search_targets: runs counts the codes run, f holds each" [expr {[dict get $bs runs] == [llength $runlog] && [dict size [dict get $bs f]] == [llength $runlog]}]
check "band_search_targets: f_hz and vmid on each choice" [expr {[near [dict get $bs choices 3.5e9 f_hz] 3.5e9 1] && [dict get $bs choices 3.5e9 vmid] == 0.35}]
check "band_search_targets: only codes that some search needs (every one a trial or k_hi of a target)" [expr {
    [lsort -integer $runlog] eq [lsort -integer [lsort -unique [concat {*}[lmap t {4e9 3.5e9 4.5e9} {dict keys [dict get $bs choices $t tried]}]]]]}]
check "band_search_targets: a failed calibration names the target" [expr {[catch {::avrin::fixture::band_search_targets {} {9e9} 0.35 $p heldstub} m] && [string match "*target 9e+09 Hz*calibration failed*" $m]}]
check "band_search_targets: a garbled frequency back refused" [expr {[catch {::avrin::fixture::band_search_targets {} {4e9} 0.35 $p [list apply {{codes} { lmap c $codes { string cat 4e9x } }}]} m] && [string match "*not a frequency*" $m]}]
check "band_search_targets: fewer frequencies than codes refused" [expr {[catch {::avrin::fixture::band_search_targets {} {4e9} 0.35 $p [list apply {{codes} { list }}]} m] && [string match "*frequencies back*" $m]}]
check "band_search_targets: no target refused" [catch {::avrin::fixture::band_search_targets {} {} 0.35 $p heldstub}]
check "band_search_targets: a garbled target refused" [catch {::avrin::fixture::band_search_targets {} {4e9x} 0.35 $p heldstub}]

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
