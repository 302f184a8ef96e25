# Tests of the datasheet's table generator (scripts/datasheet_table.py) on the runs of known content in
# tests/cases/datasheet/: the figures and margins of a max, a min, a range and a negative (dBc) bound in
# both runs in both orders (a margin that falls from 1x to 2x, and one that rises), a corner a run did not
# give (not measured), a pending row, a stretch row, the 2x column left "not yet run" without a second
# run. The status of each row is the sign-off's, read from the run's report.json (a binding row's item, a
# stretch row's note) or a `signoff sim` folder's spec/table.md, never judged from the figure: a report
# whose words differ from what the figures would give, both ways (run_word), shows the report's words.
# Inputs that must fail: no value column, a garbled value, a unit the limits do not hold, a row twice, no
# report, no values file, a garbled report (not JSON, no spec check, a binding row with no item, a
# stretch row with no note, a note that is not text, an unknown status, a row passed with no figure), a
# 2x folder with neither report.json nor table.md, a garbled table.md (its head, a row's cells, a row the
# limits do not hold, a row twice, an unknown status), a bench of no known source, an unnamed run, a file
# to write without its markers. The marked block alone is replaced.
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
source [file join $here check.tcl]
set gen [file join $root scripts datasheet_table.py]
set d [file join $here cases datasheet]
set lim [list --limits [file join $d limits.toml] --pending [file join $d pending]]

# run ARGS: {status output} of the generator
proc run {args} {
    global gen
    set st [catch {exec python3 $gen {*}$args 2>@1} out]
    return [list $st $out]
}

# the table's line for ROW at CORNER, as a list of its cells
proc line_of {out row corner} {
    foreach l [split $out \n] {
        set c [lmap x [split [string trim $l |] |] {string trim $x}]
        if {[lindex $c 0] eq $row && [lindex $c 1] eq $corner} { return $c }
    }
    return {}
}

# both runs: cells are row corner limit f1 m1 s1 f2 m2 s2 from
lassign [run --run [file join $d run_good] --label "good run" --run2 [file join $d run_2x] {*}$lim] st out
check "two runs: exit 0" [expr {$st == 0}]
if {$st} { puts $out }
set c [line_of $out push tt]
check "max row at tt: 0.05 against 0.25 gives 0.2 (+80 %); the report's status of the row, missed (at ss_hot)" [expr {[lindex $c 3] eq "0.05" && [lindex $c 4] eq "0.2 (+80.0 %)" && [lindex $c 5] eq "missed"}]
check "the same row at 2x: 0.3 gives -0.05 (-20 %), the 2x report's missed" [expr {[lindex $c 6] eq "0.3" && [lindex $c 7] eq "-0.05 (-20.0 %)" && [lindex $c 8] eq "missed"}]
check "the margin moved from +0.2 to -0.05: -0.25 %/%" [expr {[lindex $c 9] eq "-0.25"}]
set c [line_of $out push ss_hot]
check "the other order: the margin moved from -0.05 to +0.2, +0.25" [expr {[lindex $c 9] eq "+0.25"}]
check "the other order: margin -0.05 at 1x, +0.2 at 2x; the row's status the same on every corner line" [expr {[lindex $c 4] eq "-0.05 (-20.0 %)" && [lindex $c 7] eq "0.2 (+80.0 %)" && [lindex $c 5] eq "missed" && [lindex $c 8] eq "missed"}]
set c [line_of $out fmax tt]
check "min row: 5 against 4.5 gives +0.5, 4 gives -0.5 (sign of a min)" [expr {[lindex $c 4] eq "0.5 (+11.1 %)" && [lindex $c 7] eq "-0.5 (-11.1 %)" && [lindex $c 5] eq "missed" && [lindex $c 8] eq "missed"}]
set c [line_of $out fmax ff_cold]
check "a corner the 1x run did not give has no figure; the 2x run's 6 has its margin" [expr {[lindex $c 3] eq "-" && [lindex $c 4] eq "-" && [lindex $c 6] eq "6" && [lindex $c 7] eq "1.5 (+33.3 %)"}]
check "no margin moved where one run has no figure" [expr {[lindex $c 9] eq "-"}]
set c [line_of $out bw tt]
check "range row: the nearer bound (8.8 - 8.6 = 0.2 at 1x, 7.3 - 7.2 = 0.1 at 2x)" [expr {[lindex $c 4] eq "0.2 (+2.3 %)" && [lindex $c 7] eq "0.1 (+1.4 %)"}]
check "range row's limit printed as 7.2 to 8.8" [expr {[lindex $c 2] eq "7.2 to 8.8 MHz"}]
check "a row on one corner only has no other corner" [expr {[llength [line_of $out bw ss_hot]] == 0}]
set c [line_of $out spur ss_hot]
check "dBc row: -30 against -35 is 5 dB outside, no share of a negative bound" [expr {[lindex $c 4] eq "-5" && [lindex $c 5] eq "missed"}]
set c [line_of $out spur tt]
check "dBc row: -80 against -35 is 45 dB inside" [expr {[lindex $c 4] eq "45"}]
set c [line_of $out bw tt]
check "a row the report passed: met" [expr {[lindex $c 5] eq "met" && [lindex $c 8] eq "met"}]
set c [line_of $out mc tt]
check "a pending row with no figure: not measured, pending (the report's pending)" [expr {[lindex $c 5] eq "not measured, pending"}]
check "its source is the mismatch bench's transistors" [string match "transistors, 5 mismatch seeds*" [lindex $c 10]]
set c [line_of $out "rj_stretch (stretch)" tt]
check "stretch row: its notes' words, missed at 1x, met at 2x, an estimate" [expr {[lindex $c 5] eq "stretch, missed on the schematic" && [lindex $c 8] eq "stretch, met on the schematic" && [string match "model, an estimate*" [lindex $c 10]]}]
check "binding rows counted once each by the report's status at 1x: 1 met, 3 missed, 1 not measured, pending" [string match "*1x (5 rows): 1 met, 3 missed, 1 not measured, pending.*" $out]
check "the 2x rows not passed are listed with the report's text" [string match "*not pass at 2x wire loads*- push: missed: 0.3 %/% (at most 0.25) at tt; 3 values from 0.05 to 0.3 (test case)
*" $out]
check "the stretch row is not listed as a binding miss" [expr {![string match "*- rj_stretch*" $out]}]
check "the 2x run is named from its datasheet_run.txt, with its verdict" [string match "*make wire2x on commit 0000000 (test case), SIGNOFF FAIL*" $out]
check "the 1x run is named by its label, with its verdict" [string match "*good run, SIGNOFF FAIL*" $out]
check "pending parts are listed" [string match "*part loop_mc: not built*" $out]

# one run: the 2x column is not yet run and names the make target
lassign [run --run [file join $d run_good] --label "good run" {*}$lim] st out
check "one run: exit 0" [expr {$st == 0}]
set c [line_of $out push tt]
check "one run: the 2x column says not yet run" [expr {[lindex $c 6] eq "not yet run"}]
check "one run: make wire2x is named" [string match "*not yet run*make wire2x*" $out]

# inputs that must fail
foreach {name dir extra} [list \
        "no value column" run_nocol {} \
        "a garbled value" run_garbled {} \
        "a unit the limits do not hold (MHz for GHz)" run_unit {} \
        "a row twice at one corner" run_twice {} \
        "no report.json" run_noreport {} \
        "no values.csv" run_missing {}] {
    lassign [run --run [file join $d $dir] --label x {*}$lim] st out
    check "fails: $name" [expr {$st != 0 && [string match "*datasheet_table.py:*" $out]}]
}
lassign [run --run [file join $d run_good] --label x --limits [file join $d limits_unknown_bench.toml] --pending [file join $d pending]] st out
check "fails: a figure of a bench of no known source" [expr {$st != 0 && [string match "*no source known*" $out]}]
lassign [run --run [file join $d run_good] {*}$lim] st out
check "fails: a run with no name" [expr {$st != 0 && [string match "*name the run*" $out]}]
lassign [run --run [file join $d run_good] --label x --run2 [file join $d run_garbled] --label2 y {*}$lim] st out
check "fails: a garbled 2x run" [expr {$st != 0}]

# a 2x run in parts (tests/cases/datasheet/parts/README.md): each bench's rows at each corner from the
# first folder given that holds a figure of it there, each row naming its folder by letter, a folder with no report.json judged
# here row by row, a bench no folder holds not measured
set parts [file join $d parts]
proc parts {args} {
    global d parts lim
    set a [list --run [file join $d run_good] --label "good run"]
    # each FOLDER of parts/ as a --run2; an option (--label2 TEXT) passed on as it is
    for {set i 0} {$i < [llength $args]} {incr i} {
        set p [lindex $args $i]
        if {[string match --* $p]} { lappend a $p [lindex $args [incr i]] } else { lappend a --run2 [file join $parts $p] }
    }
    return [run {*}$a {*}$lim]
}
lassign [parts a b] st out
check "parts a, b: exit 0" [expr {$st == 0}]
if {$st} { puts $out }
set c [line_of $out push tt]
check "parts a, b: a's vco rows have no figure, so push comes from b: 0.3, b's table.md's status, run B" [expr {[lindex $c 6] eq "0.3" && [lindex $c 8] eq "missed on the schematic" && [lindex $c 11] eq "B"}]
set c [line_of $out push ss_hot]
check "parts a, b: push at ss_hot 0.05 from b, the row's status in b (b has no report.json: its table.md)" [expr {[lindex $c 6] eq "0.05" && [lindex $c 8] eq "missed on the schematic" && [lindex $c 9] eq "+0.25"}]
set c [line_of $out bw tt]
check "parts a, b: bw from a, 7.3, met, run A" [expr {[lindex $c 6] eq "7.3" && [lindex $c 8] eq "met" && [lindex $c 11] eq "A"}]
set c [line_of $out spur ss_hot]
check "parts a, b: spur at ss_hot from b, -30 against -35: 5 outside, b's status" [expr {[lindex $c 6] eq "-30" && [lindex $c 7] eq "-5" && [lindex $c 8] eq "missed on the schematic" && [lindex $c 11] eq "B"}]
set c [line_of $out mc tt]
check "parts a, b: a bench no folder holds is not measured, run -" [expr {[lindex $c 6] eq "-" && [lindex $c 8] eq "not measured" && [lindex $c 11] eq "-"}]
check "parts a, b: each folder named with its verdict or none, and the benches taken from it" \
    [string match "*- A: make wire2x on commit 0000000, part a (test case), SIGNOFF FAIL; the rows of the model bench\n*- B: signoff sim vco loop on commit 0000000, part b (test case), no report.json*; the rows of the loop, vco benches\n*no folder holds a figure of the loop_mc bench*" $out]
check "parts a, b: nothing set aside" [expr {![string match "*set aside*" $out]}]
check "parts a, b: the 2x rows not passed name their run and the report's text" [string match "*not pass at 2x wire loads (its status and its text):\n- push: missed on the schematic: 0.3 %/% (at most 0.25) at tt (run B, taken at tt, ss_hot, ff_cold)\n*- mc: not measured (at tt, no 2x folder holds its bench there)*" $out]
check "parts a, b: bw at 2x from a's report.json: met" [expr {[lindex [line_of $out bw tt] 8] eq "met"}]
check "parts a, b: the column 2x run in the head" [string match "*| from | 2x run |*" $out]
lassign [parts b a] st out2
set c [line_of $out2 bw tt]
check "parts b, a: the same figures, the letters swapped" [expr {$st == 0 && [lindex $c 6] eq "7.3" && [lindex $c 11] eq "B" && [lindex [line_of $out2 push tt] 11] eq "A"}]

# a bench in two folders with unequal figures, both orders: the first given decides at each corner both
# hold; a corner only the later one holds comes from it
lassign [parts b c] st out
set c [line_of $out push tt]
check "parts b, c: push at tt from b, 0.3, b's status" [expr {$st == 0 && [lindex $c 6] eq "0.3" && [lindex $c 8] eq "missed on the schematic" && [lindex $c 11] eq "A"}]
check "parts b, c: c's vco figures set aside at its two corners and said so" [string match "*set aside: the vco bench's figures in B at tt, ss_hot (its rows there are taken from A*" $out]
lassign [parts c b] st out
set c [line_of $out push tt]
check "parts c, b: push at tt from c, 0.1, c's status" [expr {$st == 0 && [lindex $c 6] eq "0.1" && [lindex $c 8] eq "missed on the schematic" && [lindex $c 11] eq "A"}]
set c [line_of $out push ss_hot]
check "parts c, b: push at ss_hot from c, 0.4, 0.15 outside" [expr {[lindex $c 6] eq "0.4" && [lindex $c 7] eq "-0.15 (-60.0 %)"}]
set c [line_of $out push ff_cold]
check "parts c, b: push at ff_cold, which c lacks, from b: 0.2, run B" [expr {[lindex $c 6] eq "0.2" && [lindex $c 11] eq "B"}]
check "parts c, b: the row's misses name each folder's text and the corners taken from it" [string match "*- push: missed on the schematic: 0.4 %/% (at most 0.25) at ss_hot (run A, taken at tt, ss_hot)\n- push: missed on the schematic: 0.3 %/% (at most 0.25) at tt (run B, taken at ff_cold)\n*" $out]
check "parts c, b: the loop bench still from b" [expr {[lindex [line_of $out spur tt] 11] eq "B"}]
check "parts c, b: b's vco figures set aside at tt and ss_hot only" [string match "*set aside: the vco bench's figures in B at tt, ss_hot (its rows there are taken from A*" $out]
check "parts c, b: each folder's share of the vco bench named by corner" [string match "*- A: signoff sim vco on*; the vco bench's rows at tt, ss_hot\n*- B: signoff sim vco loop on*; the rows of the loop bench; the vco bench's rows at ff_cold\n*" $out]

# one bench at tt and ss_hot in d (its ff_cold left no figure), at ff_cold alone in e, unequal figures,
# both orders: each corner from the folder that holds it, whichever is given first, nothing set aside
lassign [parts d e] st out
check "parts d, e: exit 0" [expr {$st == 0}]
if {$st} { puts $out }
set c [line_of $out spur tt]
check "parts d, e: spur at tt from d, -70, d's status met, run A" [expr {[lindex $c 6] eq "-70" && [lindex $c 8] eq "met on the schematic" && [lindex $c 11] eq "A"}]
set c [line_of $out spur ss_hot]
check "parts d, e: spur at ss_hot from d, -40, run A" [expr {[lindex $c 6] eq "-40" && [lindex $c 8] eq "met on the schematic" && [lindex $c 11] eq "A"}]
set c [line_of $out spur ff_cold]
check "parts d, e: spur at ff_cold from e, -60, run B" [expr {[lindex $c 6] eq "-60" && [lindex $c 7] eq "25" && [lindex $c 11] eq "B"}]
check "parts d, e: nothing set aside" [expr {![string match "*set aside*" $out]}]
check "parts d, e: each folder's corners of the loop bench named" [string match "*- A: signoff sim loop on*; the loop bench's rows at tt, ss_hot\n*- B: signoff sim loop --corner ff_cold on*; the loop bench's rows at ff_cold\n*" $out]
lassign [parts e d] st out
check "parts e, d: exit 0" [expr {$st == 0}]
set c [line_of $out spur ff_cold]
check "parts e, d: spur at ff_cold from e, -60, run A" [expr {[lindex $c 6] eq "-60" && [lindex $c 11] eq "A"}]
set c [line_of $out spur tt]
check "parts e, d: spur at tt from d, -70, run B" [expr {[lindex $c 6] eq "-70" && [lindex $c 11] eq "B"}]
set c [line_of $out spur ss_hot]
check "parts e, d: spur at ss_hot from d, -40, run B" [expr {[lindex $c 6] eq "-40" && [lindex $c 11] eq "B"}]
check "parts e, d: nothing set aside" [expr {![string match "*set aside*" $out]}]
# a corner no folder holds of a bench held elsewhere: not measured, run -, its miss naming the corner
lassign [parts d] st out
check "d alone: one folder, the ff_cold left without a figure not measured" [expr {$st == 0 && [lindex [line_of $out spur ff_cold] 8] eq "not measured"}]
lassign [parts d a] st out
set c [line_of $out spur ff_cold]
check "parts d, a: spur at ff_cold in neither: not measured, run -" [expr {$st == 0 && [lindex $c 6] eq "-" && [lindex $c 8] eq "not measured" && [lindex $c 11] eq "-"}]
check "parts d, a: its miss says no folder holds its bench at ff_cold" [string match "*- spur: not measured (at ff_cold, no 2x folder holds its bench there)*" $out]

# one 2x folder with no report.json: as before, said plainly, no 2x run column
lassign [parts b] st out
check "one 2x folder with no report.json: exit 0, said so, no letter column" [expr {$st == 0 && [string match "*2x wire loads** (`-D wire_scale=2`): signoff sim vco loop on commit 0000000, part b (test case), no report.json*" $out] && ![string match "*2x run*" $out]}]

# what must fail
lassign [parts b nolabel] st out
check "fails: a folder with no name" [expr {$st != 0 && [string match "*nolabel: name the run*" $out]}]
lassign [parts b nolabel --label2 "named here"] st out
check "a folder with no datasheet_run.txt named by the --label2 after it" [expr {$st == 0 && [string match "*- B: named here, no report.json*" $out]}]
lassign [parts b missing] st out
check "fails: a missing folder" [expr {$st != 0 && [string match "*missing/spec/values.csv*" $out]}]
lassign [run --run [file join $d run_good] --label x --label2 y --run2 [file join $parts b] {*}$lim] st out
check "fails: a --label2 before any --run2" [expr {$st != 0 && [string match "*--label2 names the --run2 folder just before it*" $out]}]
lassign [parts b --label2 one --label2 two] st out
check "fails: two labels for one folder" [expr {$st != 0 && [string match "*--label2 names the --run2*" $out]}]
lassign [run --run [file join $d run_good] --label x --run2 [file join $parts b] --run2 [file join $d run_garbled] --label2 y {*}$lim] st out
check "fails: a garbled folder among the parts" [expr {$st != 0 && [string match "*is not a number*" $out]}]

# the status is the report's, not the figures': run_word has run_good's figures and a report that passes
# push and spur (which miss at ss_hot) and fails bw (inside its range), both orders; its 2x the same
lassign [run --run [file join $d run_word] --label "word run" --run2 [file join $d run_2x] {*}$lim] st out
check "run_word: exit 0" [expr {$st == 0}]
if {$st} { puts $out }
set c [line_of $out push ss_hot]
check "run_word: push at ss_hot, 0.3 against 0.25, shows the report's met, its margin -0.05" [expr {[lindex $c 5] eq "met" && [lindex $c 4] eq "-0.05 (-20.0 %)"}]
set c [line_of $out bw tt]
check "run_word: bw at tt, 8.6 inside 7.2 to 8.8, shows the report's missed" [expr {[lindex $c 5] eq "missed" && [lindex $c 4] eq "0.2 (+2.3 %)"}]
check "run_word: spur the report passed is met at every corner line" [expr {[lindex [line_of $out spur ss_hot] 5] eq "met" && [lindex [line_of $out spur tt] 5] eq "met"}]
check "run_word: the stretch row's note met, though 3.5 against 3" [expr {[lindex [line_of $out "rj_stretch (stretch)" tt] 5] eq "stretch, met on the schematic"}]
check "run_word: the rows not passed are the report's (bw and fmax, not push or spur)" [expr {[string match "*at 1x wire loads (its status and its text):\n- fmax: missed: test case\n- bw: missed: test case: failed by the report\n- mc: *" $out] && ![string match "*- push: missed: test*" $out]}]
check "run_word: counted by the report: 2 met, 2 missed" [string match "*1x (5 rows): 2 met, 2 missed, 1 not measured, pending.*" $out]

# report.json's that must fail: each a copy of run_good with its report.json written here
set tmp [file join $root build test_datasheet.[pid]]
file mkdir $tmp
proc bad_report {name text} {
    global d tmp lim
    set dir [file join $tmp $name]
    file delete -force $dir
    file copy [file join $d run_good] $dir
    set f [open [file join $dir report.json] w]; puts -nonewline $f $text; close $f
    return [run --run $dir --label x {*}$lim]
}
set items {{"name": "push", "status": "fail", "text": "t"}, {"name": "fmax", "status": "fail", "text": "t"}, {"name": "bw", "status": "pass", "text": "t"}, {"name": "spur", "status": "fail", "text": "t"}, {"name": "mc", "status": "fail", "text": "t", "pending": "p"}}
set note {"stretch row rj_stretch, missed on the schematic: t"}
lassign [bad_report whole "{\"verdict\": \"FAIL\", \"checks\": {\"spec\": {\"items\": \[$items\], \"notes\": \[$note\]}}}"] st out
check "a report written here whole: exit 0 (the copies below differ from it in one thing)" [expr {$st == 0}]
foreach {name text want} [list \
        "a report that is not JSON" "{\"verdict\": \"FAIL\", \"checks\": \{" "report.json" \
        "a report with no verdict" "{\"checks\": {\"spec\": {\"items\": \[$items\], \"notes\": \[$note\]}}}" "no verdict" \
        "a report with no spec check" "{\"verdict\": \"PARTIAL\", \"checks\": {\"lock\": {\"items\": \[\]}}}" "no spec check" \
        "a binding row with no item" "{\"verdict\": \"FAIL\", \"checks\": {\"spec\": {\"items\": \[[join [lrange [split $items "\}"] 0 3] "\}"]\}\], \"notes\": \[$note\]}}}" "no item for row mc" \
        "a stretch row with no note" "{\"verdict\": \"FAIL\", \"checks\": {\"spec\": {\"items\": \[$items\], \"notes\": \[\]}}}" "0 notes for the stretch row rj_stretch" \
        "a note that is not text" "{\"verdict\": \"FAIL\", \"checks\": {\"spec\": {\"items\": \[$items\], \"notes\": \[$note, 7\]}}}" "a note of the spec check that is not text" \
        "an unknown status" "{\"verdict\": \"FAIL\", \"checks\": {\"spec\": {\"items\": \[[string map {{"pass"} {"fine"}} $items]\], \"notes\": \[$note\]}}}" "status 'fine'" \
        "a row passed with no figure" "{\"verdict\": \"FAIL\", \"checks\": {\"spec\": {\"items\": \[[string map {{"fail", "text": "t", "pending"} {"pass", "text": "t", "pending"}} $items]\], \"notes\": \[$note\]}}}" "passed, but values.csv holds no figure"] {
    lassign [bad_report [string map {" " _} $name] $text] st out
    check "fails: $name" [expr {$st != 0 && [string match "*datasheet_table.py:*$want*" $out] && ![string match "*Traceback*" $out]}]
    if {$st == 0 || ![string match "*$want*" $out]} { puts "  got: $out" }
}

# 2x folders with no report.json: each needs its spec/table.md, read strictly
proc bad_table {name text} {
    global d tmp lim parts
    set dir [file join $tmp $name]
    file delete -force $dir
    file copy [file join $parts b] $dir
    if {$text eq "DELETE"} { file delete [file join $dir spec table.md] } else {
        set f [open [file join $dir spec table.md] w]; puts -nonewline $f $text; close $f
    }
    return [run --run [file join $d run_good] --label x --run2 $dir {*}$lim]
}
set head "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
set good "| push | at most 0.25 | 0.3 | %/% | tt | 0.05 | 0.3 | missed on the schematic |\n| fmax | at least 4.5 | 4 | GHz | tt | 4 | 6 | missed on the schematic |\n| spur | at most -35 | -30 | dBc | ss_hot | -80 | -30 | missed on the schematic |\n"
lassign [bad_table whole_table "$head$good"] st out
check "a table.md written here whole: exit 0" [expr {$st == 0}]
foreach {name text want} [list \
        "no table.md and no report.json" DELETE "table.md" \
        "a table.md with another head" "| Row | Status |\n|---|---|\n$good" "not the sign-off's table" \
        "a table.md row of too few cells" "$head| push | at most 0.25 | 0.3 | missed |\n" "not a row of 8 cells" \
        "a table.md row the limits do not hold" "$head$good| jitter | at most 4 | 1 | ps | tt | 1 | 1 | met |\n" "is not in the limits" \
        "a table.md row twice" "$head$good| push | at most 0.25 | 0.3 | %/% | tt | 0.05 | 0.3 | met |\n" "row push twice" \
        "a table.md status unknown" "$head[string map {{missed on the schematic |} {fine |}} $good]" "status 'fine'" \
        "a table.md without a row whose figures it gives" "$head[lindex [split $good \n] 0]\n" "no status of row fmax"] {
    lassign [bad_table [string map {" " _ . _} $name] $text] st out
    check "fails: $name" [expr {$st != 0 && [string match "*datasheet_table.py:*$want*" $out] && ![string match "*Traceback*" $out]}]
    if {$st == 0 || ![string match "*$want*" $out]} { puts "  got: $out" }
}
file delete -force $tmp

# writing: only the marked block changes; a file without markers fails and is left as it was
set tmp [file join $root build test_datasheet]
file mkdir $tmp
file copy -force [file join $d sheet.md] [file join $tmp sheet.md]
lassign [run --run [file join $d run_good] --label "good run" {*}$lim --write [file join $tmp sheet.md]] st out
set f [open [file join $tmp sheet.md]]; set text [read $f]; close $f
check "write: exit 0" [expr {$st == 0}]
check "write: the text before and after the block is kept" [expr {[string match "# Datasheet (test)\n\nbefore\n<!-- datasheet_table.py: begin -->*" $text] && [string match "*<!-- datasheet_table.py: end -->\nafter\n" $text]}]
check "write: the old block is gone, the table is in" [expr {![string match "*old table*" $text] && [string match "*| push | tt |*" $text]}]
file copy -force [file join $d sheet_nomarks.md] [file join $tmp sheet_nomarks.md]
lassign [run --run [file join $d run_good] --label x {*}$lim --write [file join $tmp sheet_nomarks.md]] st out
set f [open [file join $tmp sheet_nomarks.md]]; set text [read $f]; close $f
check "write: a file without markers fails" [expr {$st != 0 && [string match "*needs one*" $out]}]
check "write: that file is left as it was" [expr {$text eq "# Datasheet (test) without markers\n"}]
file delete -force $tmp

puts "$passed passed, $failed failed"
