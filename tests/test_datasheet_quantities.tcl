# Tests of the datasheet's quantities (scripts/datasheet_quantities.py) on the two runs of known content
# in tests/cases/quantities/ (written by tests/cases/quantities_make_cases.py, whose head gives the
# answers): band edges, the least overlap and where (a different pair in each run), Kvco at the lock
# point as the parabola's slope (not the band's chord), pushing, the worst cases of bandwidth and
# peaking, the PFD's reset pulse with a fall at 2x marked against the load, a bench a run did not finish
# (not measured), a loop that lost lock, the mismatch spread with the worst by |figure| in both signs;
# and inputs that must fail, each a copy of the 1x run with one thing wrong: a band missing, a garbled
# value, a file against the figure the bench printed (overlap, a band's Kvco doubled, the worst pushing,
# the mismatch's worst), a ratio missing, a case line missing, a key missing, a figure printed twice,
# a nan, a seed missing, a finished bench's folder gone, a held-step Kvco doubled, shares not adding
# to 100, no values.csv, no report, a garbled report, a row with no status in the report (a binding row's
# item, a stretch row's note); a plot's line missing; a file to write without markers. A 2x run in
# parts, folders cut here from the cases' runs: the tables as from the whole run, each bench at each
# corner from the first folder given that holds it there (a bench in two folders with unequal figures,
# both orders; one bench's corners split over two folders, both orders), a bench in no folder; an unnamed folder, a missing one, a file gone from a bench's folder, which must fail.
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
source [file join $here check.tcl]
set gen [file join $root scripts datasheet_quantities.py]
set d [file join $here cases quantities]
set lim [list --limits [file join $root signoff avrin.limits.toml]]

proc run {args} {
    global gen lim
    set st [catch {exec python3 $gen {*}$lim {*}$args 2>@1} out]
    return [list $st $out]
}

# the cells of the first table line after the text AFTER whose first cells are FIRST
proc row {out after args} {
    set i [string first $after $out]
    if {$i < 0} { return {} }
    foreach l [split [string range $out $i end] \n] {
        set c [lmap x [split [string trim $l |] |] {string trim $x}]
        if {[string index $l 0] eq "|" && [lrange $c 0 [expr {[llength $args] - 1}]] eq $args} { return $c }
    }
    return {}
}

lassign [run --run [file join $d run_1x] --label "test 1x" --run2 [file join $d run_2x]] st out
check "two runs: exit 0" [expr {$st == 0}]
if {$st} { puts $out }
set c [row $out "**Bands**" 0 tt]
check "band 0 at tt: f_lo 1 GHz at 1x, 0.99 at 2x, -0.01 (-1 %)" [expr {[lrange $c 2 4] eq {1 0.99 {-0.01 (-1.00 %)}}}]
set c [row $out "**Bands**" 9 tt]
check "band 9 at tt: f_lo 3.35, f_hi 4.25 GHz at 1x" [expr {[lindex $c 2] eq "3.35" && [lindex $c 5] eq "4.25"}]
set c [row $out "**Bands**" 5 tt]
check "band 5's f_hi rising at 2x is marked against the load" [string match "*+1.00 %*against the load*" [lindex $c 7]]
set c [row $out "**Bands**" 4 tt]
check "band 4's falling edges are not marked" [expr {![string match "*against*" [join $c]]}]
set c [row $out "**Bands**" 0 ss_hot]
check "ss_hot's band 0: 0.8 GHz" [expr {[lindex $c 2] eq "0.8"}]
set c [row $out "**Least overlap" tt]
check "least overlap at tt: bands 8 and 9 at 1x, 2 and 3 at 2x (72.22 %)" \
    [expr {[lindex $c 1] eq "72.22 % (bands 8 and 9)" && [lindex $c 2] eq "72.22 % (bands 2 and 3)"}]
set c [row $out "**Lock points**" 16 tt]
check "N 16 at tt: band 11 at 0.250 V" [expr {[lindex $c 2] eq "11, 0.250 V"}]
check "N 16 at tt: pushing 0.08 at 1x, 0.09 at 2x" [expr {[lindex $c 4] eq "0.08" && [lindex $c 5] eq "0.09"}]
check "N 16 at tt: Kvco the parabola's slope at the control, 2.75 GHz/V (the chord is 2.5)" [expr {[lindex $c 7] eq "2.75"}]
check "N 16 at tt: held-step Kvco in the lock point's band (of three): 2.5 at 1x, 2.4 at 2x, with its control" [expr {[lindex $c 10] eq "2.5 (at 0.300 V)" && [lindex $c 11] eq "2.4 (at 0.300 V)"}]
set c [row $out "**Lock points**" 10 ss_hot]
check "N 10 at ss_hot: Kvco 0.8 x 1.1 / 0.365 = 2.411 GHz/V" [expr {[lindex $c 7] eq "2.411"}]
set c [row $out "**Bandwidth" bw_min_mhz tt]
check "least bandwidth at tt: 5.1 MHz at N 10, band 3; at 2x 4.9 at N 12, band 5" \
    [expr {[lindex $c 3] eq "5.1" && [lindex $c 4] eq "N 10, band 3, vctrl 0.210 V" && [lindex $c 5] eq "4.9" && [lindex $c 6] eq "N 12, band 5, vctrl 0.220 V"}]
set c [row $out "**Bandwidth" peaking_db ss_hot]
check "peaking at ss_hot: 1.2 dB at N 16, band 14; +0.1 at 2x" [expr {[lindex $c 3] eq "1.2" && [lindex $c 4] eq "N 16, band 14, vctrl 0.170 V" && [string match "+0.1 *" [lindex $c 7]]}]
set c [row $out "**PFD" "PFD reset pulse, up" tt]
check "reset pulse at tt: 44 ps at 1x, 48 at 2x, not marked" [expr {[lrange $c 3 4] eq {44 48} && ![string match "*against*" [lindex $c 5]]}]
set c [row $out "**PFD" "PFD reset pulse, up" ss_hot]
check "reset pulse at ss_hot: 50 ps falling to 47 at 2x is marked against the load" [expr {[lrange $c 3 4] eq {50 47} && [string match "*against the load*" [lindex $c 5]]}]
check "the list of moves against the load names it" [string match "*Moved against the extra capacitance at 2x:*PFD reset pulse, up at ss_hot: 50 at 1x, 47 at 2x (fell*" $out]
check "the divider's top frequency is said plainly not to be measured" [string match "*The divider's top frequency at ff_cold: not measured.*" $out]
set c [row $out "**The loop bench**" spur_dbc tt]
check "spur at tt: -80 dBc at 1x, -77 at 2x" [expr {[lrange $c 3 4] eq {-80 -77}}]
set c [row $out "**The loop bench**" static_phase_balance_ps tt]
check "static phase from the charge balance at tt: 5 and 6 ps" [expr {[lrange $c 3 4] eq {5 6}}]
set c [row $out "**The loop bench**" power_mw tt]
check "power at tt: 1.875 mW" [expr {[lindex $c 3] eq "1.875"}]
set c [row $out "**The loop bench**" spur_dbc ss_hot]
check "a bench the 2x run did not finish at ss_hot: not measured, no change" [expr {[lindex $c 4] eq "not measured" && [lindex $c 5] eq "-"}]
check "the unmeasured bench is listed, with the report's word on its rows" [string match "*Not measured*- 2x: the loop bench at ss_hot (the run's report on its rows: fail: loop at ss_hot: timed out after 90 minutes (test case)*" $out]
set c [row $out "**The loop bench**" settle_ns ff_cold]
set e [row $out "**The loop bench**" run_end ff_cold]
check "a loop that lost lock at 2x: run_end 2, no settling time" [expr {[lindex $e 4] eq "2" && [lindex $c 4] eq "not measured"}]
set c [row $out "**Jitter**" rj_ps tt]
check "random jitter 3.45 ps at 1x, an estimate" [expr {[lindex $c 3] eq "3.45" && [string match "*estimate*" [lindex $c 6]]}]
set c [row $out "**Jitter**" share_ring tt]
check "the ring's share 70 %" [expr {[lindex $c 3] eq "70"}]
set c [row $out "**Mismatch" "static phase (ps)" worst]
check "worst static phase by |figure|: 36 (seed 20) at 1x, 42 from seed 20's -42 at 2x" \
    [expr {[lindex $c 2] eq "36 (seed 20: 36)" && [lindex $c 3] eq "42 (seed 20: -42)"}]
set c [row $out "**Mismatch" "static phase (ps)" sigma]
check "static phase sigma over seeds 1..20: 3 x 5.916 = 17.75 ps" [expr {[lindex $c 2] eq "17.75"}]
set c [row $out "**Mismatch" "static phase (ps)" beyond]
check "seeds beyond 40 ps: none at 1x, one at 2x" [expr {[lindex $c 2] eq "0 of 20 (limit 40)" && [lindex $c 3] eq "1 of 20 (limit 40)"}]
set c [row $out "**Mismatch" "pump current deviation (%)" worst]
check "worst pump deviation: 22 % (seed 13) at 1x, 27 at 2x" [expr {[lindex $c 2] eq "22 (seed 13: 22)" && [lindex $c 3] eq "27 (seed 13: 27)"}]
set c [row $out "**Mismatch" "ring stops (seeds)" worst]
check "ring stops: none at 1x, seed 4 at 2x" [expr {[lindex $c 2] eq "0 in all (seeds none)" && [lindex $c 3] eq "1 in all (seeds 4)"}]
check "a row missed in both runs, each with its figure and its own worst case" \
    [string match "*- 1x: **bandwidth_least at ss_hot: 3.5 MHz**; the sign-off: missed: test case; where it falls: the case N 10, band 3*- 2x: **bandwidth_least at ss_hot: 3.3 MHz**; the sign-off: missed: test case; where it falls: the case N 12, band 5*" $out]
check "a row missed at 2x alone, with its worst seed and the count beyond the limit" \
    [string match "*- 2x: **mismatch_pump_current at tt: 27 %**; the sign-off: missed: test case; where it falls: seeds 13; 2 of 20 beyond the limit*" $out]
check "a row the sign-off did not pass, listed at each corner with its figure (the status is the row's)" \
    [string match "*- 2x: **lock_corners at tt: 3.9 ps**; the sign-off: missed: loop at ss_hot: timed out*- 2x: **lock_corners at ss_hot: no figure**; the sign-off: missed*" $out]
check "a row with no figure in a run: one line, the sign-off's not measured" [string match "*- 1x: **band_high: no figure**; the sign-off: not measured: no figure (test case)\n*" $out]
check "a row met is not listed as missed" [expr {[string first "supply_pushing_lock at" $out] < 0 && [string first "- 1x: **mismatch_pump_current" $out] < 0}]
check "both runs are named with their verdicts" [expr {[string match "*1x wire loads**: test 1x, SIGNOFF OPEN*" $out] && [string match "*make wire2x on commit 0000000 (test case), SIGNOFF FAIL*" $out]}]

# one run: the 2x columns say so
lassign [run --run [file join $d run_1x] --label "test 1x"] st out
check "one run: exit 0" [expr {$st == 0}]
set c [row $out "**The loop bench**" spur_dbc tt]
check "one run: the 2x column is not yet run" [expr {[lindex $c 4] eq "not yet run"}]

# the plots' lines
set tmp [file join $root build test_datasheet_quantities.[pid]]
file delete -force $tmp
file mkdir [file join $tmp plots]
foreach name {tuning_corners lock_tt phase_noise_tt logic_layout} {
    set f [open [file join $tmp plots $name.txt] w]; puts $f "drawn from the $name test run"; close $f
}
lassign [run --run [file join $d run_1x] --label x --plots [file join $tmp plots]] st out
check "plots: each PNG with its run's line" [expr {$st == 0 && [string match "*docs/plots/lock_tt.png: drawn from the lock_tt test run*" $out]}]
file delete [file join $tmp plots phase_noise_tt.txt]
lassign [run --run [file join $d run_1x] --label x --plots [file join $tmp plots]] st out
check "fails: a plot without its run's line" [expr {$st != 0 && [string match "*phase_noise_tt*" $out]}]

# a 2x run in parts: folders made here from the cases' runs, each keeping the values.csv rows of some
# benches (the limits name each row's bench): X the vco and loop benches of run_2x with no report.json (a
# `signoff sim` folder), Y its model and mismatch benches with its report.json, Z the vco bench of run_1x
# (other figures), with no report.json; CORNERS, where given, keeps only those corners' rows
proc part {name from benches label report {corners {tt ss_hot ff_cold}}} {
    global d tmp
    set dir [file join $tmp $name]
    file delete -force $dir
    file copy [file join $d $from] $dir
    set f [open [file join $dir spec values.csv]]; set lines [split [string trim [read $f]] \n]; close $f
    set bench {band_low vco supply_pushing_lock vco bandwidth_least model lock_corners loop static_phase_error loop mismatch_pump_current mismatch}
    set keep [lindex $lines 0]
    foreach l [lrange $lines 1 end] {
        lassign [split $l ,] row where
        if {[dict get $bench $row] in $benches && $where in $corners} { lappend keep $l }
    }
    set f [open [file join $dir spec values.csv] w]; puts $f [join $keep \n]; close $f
    set f [open [file join $dir datasheet_run.txt] w]; puts $f $label; close $f
    if {!$report} { file delete [file join $dir report.json] } else {
        # its report as the sign-off would leave it for that part: a row whose figures were cut fails with
        # no figure (the sign-off passes no row it has no figure of)
        exec python3 -c {
import csv, json, sys
d = sys.argv[1]
kept = {r["row"] for r in csv.DictReader(open(d + "/spec/values.csv"))}
rep = json.load(open(d + "/report.json"))
spec = rep["checks"]["spec"]
for item in spec["items"]:
    if item["name"] not in kept:
        item.update(status="error", text="not in this part (test case)")
spec["notes"] = [n if n.split(",")[0].split()[-1] in kept else n.split(",")[0] + ", not measured: not in this part (test case)"
                 for n in spec["notes"]]
json.dump(rep, open(d + "/report.json", "w"))
} $dir
    }
    return $dir
}
set X [part X run_2x {vco loop} "signoff sim vco loop, part X (test case)" 0]
set Y [part Y run_2x {model mismatch} "signoff run, part Y (test case)" 1]
set Z [part Z run_1x {vco} "signoff sim vco, part Z (test case)" 0]
# the table lines of a block, each folder's letter taken out of the heads
proc tables {out} {
    return [lmap l [lsearch -all -inline [split $out \n] |*] { regsub -all { \(run [A-Z-]\)} $l "" }]
}
lassign [run --run [file join $d run_1x] --label "test 1x" --run2 [file join $d run_2x]] st whole
lassign [run --run [file join $d run_1x] --label "test 1x" --run2 $X --run2 $Y] st out
check "parts X, Y: exit 0" [expr {$st == 0}]
if {$st} { puts $out }
check "parts X, Y: every table as from run_2x whole" [expr {[tables $out] eq [tables $whole] && [llength [tables $out]] > 100}]
check "parts X, Y: the heads name each bench's folder" [expr {[string match "*| f_lo 1x | f_lo 2x (run A) |*" $out] && [string match "*| held Kvco 1x | held Kvco 2x (run B) |*" $out] && [string match "*| 1x | case, 1x | 2x (run B) | case, 2x (run B) |*" $out]}]
check "parts X, Y: each folder named, with its verdict or none" [string match "*- A: signoff sim vco loop, part X (test case), no report.json*the rows of the loop, vco benches\n  - B: signoff run, part Y (test case), SIGNOFF FAIL; the rows of the mismatch, model benches\n*" $out]
check "parts X, Y: a miss names its folder" [string match "*- 2x (run B): **mismatch_pump_current at tt: 27 %***" $out]
check "parts X, Y: the loop bench at ss_hot, in no folder, not measured, with Y's report on it" [string match "*- 2x (no 2x folder holds a figure of it there): the loop bench at ss_hot (the run's report on its rows: *B: error: not in this part (test case)*" $out]
# a bench in two folders with unequal figures, both orders
lassign [run --run [file join $d run_1x] --label "test 1x" --run2 $Z --run2 $X --run2 $Y] st out
set c [row $out "**Bands**" 0 tt]
check "parts Z, X, Y: the vco bench from Z: band 0's f_lo 1 at 2x, change 0" [expr {$st == 0 && [lrange $c 2 4] eq {1 1 {+0 (+0.00 %)}}}]
check "parts Z, X, Y: X's vco figures set aside at every corner and said so" [string match "*set aside: the vco bench's figures in B at tt, ss_hot, ff_cold (its rows there are taken from A*" $out]
set c [row $out "**The loop bench**" spur_dbc tt]
check "parts Z, X, Y: the loop bench still from X: spur -77 at 2x" [expr {[lindex $c 4] eq "-77"}]
lassign [run --run [file join $d run_1x] --label "test 1x" --run2 $X --run2 $Z --run2 $Y] st out
set c [row $out "**Bands**" 0 tt]
check "parts X, Z, Y: the vco bench from X: 0.99 at 2x" [expr {$st == 0 && [lrange $c 2 4] eq {1 0.99 {-0.01 (-1.00 %)}}}]
check "parts X, Z, Y: Z's vco figures set aside" [string match "*set aside: the vco bench's figures in B at tt, ss_hot, ff_cold (its rows there are taken from A*" $out]
# one bench's corners in two folders, unequal figures, both orders: P the loop bench of run_1x at tt and
# ss_hot (spur -80), Q the loop bench of run_2x at ff_cold (spur -77); each folder holds the other
# corners' files too (copies of the whole runs), so a file read from the wrong folder shows
set P [part P run_1x {loop} "signoff sim loop, part P (test case)" 0 {tt ss_hot}]
set Q [part Q run_2x {loop} "signoff sim loop --corner ff_cold, part Q (test case)" 0 {ff_cold}]
lassign [run --run [file join $d run_1x] --label "test 1x" --run2 $P --run2 $Q] st out
check "parts P, Q: exit 0" [expr {$st == 0}]
if {$st} { puts $out }
check "parts P, Q: spur at tt from P's files, -80" [expr {[lindex [row $out "**The loop bench**" spur_dbc tt] 4] eq "-80"}]
check "parts P, Q: spur at ss_hot from P's files, -80" [expr {[lindex [row $out "**The loop bench**" spur_dbc ss_hot] 4] eq "-80"}]
check "parts P, Q: spur at ff_cold from Q's files, -77, change +3" [expr {[lrange [row $out "**The loop bench**" spur_dbc ff_cold] 4 5] eq {-77 {+3 (+3.75 %)}}}]
check "parts P, Q: the loop table's head gives each corner's letter" [string match "*| quantity | corner | unit | 1x | 2x (run A: tt, ss_hot; B: ff_cold) | change | from |\n|---|---|---|---|---|---|---|\n| band | tt |*" $out]
check "parts P, Q: each folder's corners named, nothing set aside" [expr {[string match "*- A: signoff sim loop, part P*; the loop bench's rows at tt, ss_hot\n  - B: signoff sim loop --corner ff_cold, part Q*; the loop bench's rows at ff_cold\n*" $out] && ![string match "*set aside*" $out]}]
lassign [run --run [file join $d run_1x] --label "test 1x" --run2 $Q --run2 $P] st out
check "parts Q, P: exit 0" [expr {$st == 0}]
check "parts Q, P: spur at ff_cold from Q's files, -77" [expr {[lindex [row $out "**The loop bench**" spur_dbc ff_cold] 4] eq "-77"}]
check "parts Q, P: spur at tt from P's files, -80" [expr {[lindex [row $out "**The loop bench**" spur_dbc tt] 4] eq "-80"}]
check "parts Q, P: the head's letters swapped" [string match "*| 1x | 2x (run A: ff_cold; B: tt, ss_hot) | change | from |\n|---|---|---|---|---|---|---|\n| band | tt |*" $out]
file delete -force [file join $Q spec loop ff_cold command.log]
lassign [run --run [file join $d run_1x] --label x --run2 $P --run2 $Q] st out
check "fails: a file gone from the folder chosen at that corner" [expr {$st != 0 && [string match "*Q/spec/loop/ff_cold/command.log: no such file*" $out]}]
# benches no folder holds
lassign [run --run [file join $d run_1x] --label "test 1x" --run2 $X --run2 $Z] st out
set c [row $out "**Bandwidth" bw_min_mhz tt]
check "parts X, Z: the model bench in neither: not measured" [expr {$st == 0 && [lindex $c 5] eq "not measured" && [string match "*no folder holds a figure of the *mismatch, model benches: not measured*" $out]}]
check "parts X, Z: listed as not measured, no folder holding it" [string match "*- 2x (no 2x folder holds a figure of it): the model bench at tt*" $out]
# what must fail
file delete [file join $Z datasheet_run.txt]
lassign [run --run [file join $d run_1x] --label x --run2 $X --run2 $Z] st out
check "fails: a folder with no name" [expr {$st != 0 && [string match "*Z: name the run*" $out]}]
lassign [run --run [file join $d run_1x] --label x --run2 $X --run2 $Z --label2 "part Z, named here"] st out
check "a folder named by the --label2 after it" [expr {$st == 0 && [string match "*- B: part Z, named here, no report.json*" $out]}]
lassign [run --run [file join $d run_1x] --label x --run2 $X --run2 [file join $tmp missing]] st out
check "fails: a missing folder" [expr {$st != 0 && [string match "*missing/spec/values.csv*" $out]}]
file delete -force [file join $X spec vco tt vco_bands.csv]
lassign [run --run [file join $d run_1x] --label x --run2 $X --run2 $Y] st out
check "fails: a file gone from the folder a bench is taken from" [expr {$st != 0 && [string match "*X/spec/vco/tt/vco_bands.csv: no such file*" $out]}]

# inputs that must fail: a copy of the 1x run with one change (FILE under the run, a regsub of the text)
proc bad {name file pattern replacement message} {
    global d tmp
    set copy [file join $tmp bad]
    file delete -force $copy
    file copy [file join $d run_1x] $copy
    set path [file join $copy $file]
    if {$pattern eq "DELETE"} {
        file delete -force $path
    } else {
        set f [open $path]; set text [read $f]; close $f
        if {![regsub -all -line -- $pattern $text $replacement text]} { check "case $name: the pattern applies" 0; return }
        set f [open $path w]; puts -nonewline $f $text; close $f
    }
    lassign [run --run $copy --label x] st out
    check "fails: $name" [expr {$st != 0 && [string match "datasheet_quantities.py:*$message*" $out]}]
    if {!($st != 0 && [string match "datasheet_quantities.py:*$message*" $out])} { puts "  got: $out" }
}
bad "a band missing" spec/vco/tt/vco_bands.csv {^7,.*\n} "" "not 0..15"
bad "a garbled frequency" spec/vco/tt/vco_bands.csv {^(0,0\.1500,0\.7000,)[^\n]*} {\1abc} "is not a number"
bad "the least overlap against the printed overlap_pct" spec/vco/tt/command.log {^overlap_pct = .*} "overlap_pct = 80.0000" "overlap_pct"
bad "a band's printed Kvco doubled" spec/vco/ss_hot/command.log {^kvco_b3 = .*} "kvco_b3 = 4.3836" "kvco_b3"
bad "the worst lock pushing against the printed pushing_lock" spec/vco/ff_cold/command.log {^pushing_lock = .*} "pushing_lock = 0.0800" "pushing_lock"
bad "a ratio missing" spec/vco/ss_hot/vco_lock_push.csv {^14,.*\n} "" "ratios"
bad "a worst case's line missing" spec/model/tt/command.log {^model peaking_db at .*\n} "" "no case line for peaking_db"
bad "the reset pulse missing" spec/model/ff_cold/params/blocks.txt {^t_pfd_rst = .*\n} "" "no t_pfd_rst"
bad "a figure printed twice with two values" spec/loop/tt/command.log {^(static_phase_ps = .*)$} "\\1\nstatic_phase_ps = 9.9" "printed 2 times"
bad "a nan" spec/loop/ss_hot/command.log {^spur_dbc = .*} "spur_dbc = nan" "not finite"
bad "a seed missing" spec/mismatch/tt/command.log {^seed_7_icp_dev_pct = .*\n} "" "seed_7_icp_dev_pct: not printed"
bad "the seeds' worst against the bench's" spec/mismatch/tt/command.log {^icp_dev_pct = .*} "icp_dev_pct = 30" "the bench printed"
bad "a finished bench's folder gone" spec/model/ss_hot DELETE {} "no such file"
bad "a held-step Kvco doubled" spec/model/tt/params/kvco_steps.csv {^(16,11,[^\n]*,)2\.500000e\+09$} {\15.000000e+09} "kvco"
bad "a held pair twice" spec/model/tt/params/kvco_steps.csv {^(16,11,[^\n]*)$} "\\1\n\\1" "not a ratio and band once"
bad "a ratio with no held pair" spec/model/ss_hot/params/kvco_steps.csv {^14,.*\n} "" "ratios"
bad "the sources' shares not adding to 100" spec/model/tt/command.log {^share_ring_pct = .*} "share_ring_pct = 60.00" "not 100"
bad "no values.csv" spec/values.csv DELETE {} "values.csv"
bad "no report" report.json DELETE {} "report.json"
bad "a garbled report" report.json {^\{"verdict"} {\{"verdict" "OPEN",} "report.json"
bad "a binding row with no status in the report" report.json {\{"name": "power", [^\}]*\}, } "" "no item for row power"
bad "a stretch row with no note in the report" report.json {"stretch row duty_cycle, [^"]*"} {"a note"} "0 notes for the stretch row duty_cycle"
bad "a loop figure not printed" spec/loop/ff_cold/command.log {^tail_ps = .*\n} "" "tail_ps: not printed"

# writing: only the marked block changes; a file without markers fails and is left as it was
set sheet [file join $tmp sheet.md]
set f [open $sheet w]; puts -nonewline $f "# test\nbefore\n<!-- datasheet_quantities.py: begin -->\nold block\n<!-- datasheet_quantities.py: end -->\nafter\n"; close $f
lassign [run --run [file join $d run_1x] --label x --write $sheet] st out
set f [open $sheet]; set text [read $f]; close $f
check "write: exit 0, the block replaced, the rest kept" [expr {$st == 0 && ![string match "*old block*" $text] && [string match "# test\nbefore\n<!-- datasheet_quantities.py: begin -->*" $text] && [string match "*<!-- datasheet_quantities.py: end -->\nafter\n" $text] && [string match "*| spur_dbc | tt |*" $text]}]
set f [open $sheet w]; puts -nonewline $f "# no markers\n"; close $f
lassign [run --run [file join $d run_1x] --label x --write $sheet] st out
set f [open $sheet]; set text [read $f]; close $f
check "write: a file without markers fails and is left as it was" [expr {$st != 0 && [string match "*needs one*" $out] && $text eq "# no markers\n"}]
file delete -force $tmp

puts "$passed passed, $failed failed"
