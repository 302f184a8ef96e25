# Tests of scripts/ratios_table.py (make ratios' table of the loop at every ratio): a made-up sweep folder
# (tests/cases/ratios: N = 10 at tt locked, N = 16 at tt lost lock, N = 14 at ss_hot failed at its band
# search) gives a known table and CSV; a run that did not lock and a failed run are rows, printed as
# such, in the order asked; the datasheet's block is written between its markers and nowhere else; a
# missing or garbled input (sweep.txt, a status, a figure, the ratio, the markers) fails and writes nothing.
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
source [file join $here check.tcl]
set gen [file join $root scripts ratios_table.py]
set cases [file join $here cases ratios]
set work [file join $root build test_ratios]
set runs "10:tt 16:tt 14:ss_hot"

# a fresh copy of the cases in build/test_ratios/NAME; returns its path
proc fresh {name} {
    global cases work
    set d [file join $work $name]
    file delete -force $d
    file mkdir $work
    file copy $cases $d
    return $d
}
# runs the generator: {status output}
proc gen {args} {
    global gen
    set status [catch {exec python3 $gen {*}$args 2>@1} out]
    return [list [expr {$status ? 1 : 0}] $out]
}
proc readf {path} { set f [open $path]; set t [read $f]; close $f; return $t }
proc writef {path text} { set f [open $path w]; puts -nonewline $f $text; close $f }
proc has {text line} {
    if {[string first $line $text] >= 0} { return 1 }
    puts "  missing: $line"
    return 0
}

# ---- the known table ----
set d [fresh good]
lassign [gen --dir $d --runs $runs --csv $d/out.csv --md $d/out.md] st out
check "good: exit 0" [expr {$st == 0}]
set md [readf $d/out.md]
check "good: the locked run's row" [has $md "| 10 | tt | 2.50 | 4 | 0.3286 | yes | 72.2 | 0.412 | 0.087 | -80.2 | 2.499989 | -4.5 | 1.812 | 2.50 | 1251 | 1234abc | ok |"]
check "good: the run that lost lock, printed so" [has $md "| 16 | tt | 4.00 | 11 | 0.3251 | **no: lost lock at 212 ns** | – | 3990.500 | 150.250 | -30.5 | 4.001002 | +250.5 | 2.125 | – | 1600 | 1234abc | ok |"]
check "good: the failed run kept, with its error" [has $md "| 14 | ss_hot | 3.50 | – | – | **not reached (no loop run)** | – | – | – | – | – | – | – | – | – | 1234abc | **failed**: exit 1: loop_n14 ss_hot: the command of bench loop_n14 printed: calibration failed: band 12 counts 70 of 64 at vmid"]
check "good: the commit and start named" [has $md "good: commit 1234abc, started 2026-12-22 17:00 UTC)"]
check "good: the counts" [has $md "3 runs: 2 ran to their figures, 1 failed; 1 locked, 1 ran but did not lock (N = 16 at tt)."]
check "good: the cost, from the time files" [has $md "3,111 CPU-s in all"]
check "good: no machine path in the table" [expr {[string first $root $md] < 0}]
set rows [lrange [split [string trim [readf $d/out.csv]] \n] 1 end]
check "good: the CSV has a head and 3 rows" [expr {[llength $rows] == 4}]
check "good: the CSV's rows carry the commit" [expr {[llength [lsearch -all $rows 1234abc,*]] == 3}]
check "good: the CSV's failed row" [expr {[lsearch -glob $rows "1234abc,14,ss_hot,3.5,failed,not reached*calibration failed*"] >= 0}]

# ---- a run that printed every figure and still failed (signoff voided it): its figures and signoff's
# reason, not a figure line that holds the word error ----
set d [fresh voided]
writef $d/n10_tt.status "1\n"
writef $d/n10_tt.log "loop_n10 tt: the command of bench loop_n10 printed: m_div: ngspice failed on m_div.sp: Timestep too small; see x\nNot a sign-off.\n"
set log $d/n10_tt/spec/loop_n10/tt/command.log
writef $log "[readf $log]model_first_error_ps = 100.5\n"
lassign [gen --dir $d --runs 10:tt] st out
check "voided: exit 0, the run a row" [expr {$st == 0}]
check "voided: its figures kept, lock as it ran" [has $out "| 10 | tt | 2.50 | 4 | 0.3286 | yes | 72.2 | 0.412 |"]
check "voided: failed with signoff's reason" [has $out "| 1234abc | **failed**: exit 1: loop_n10 tt: the command of bench loop_n10 printed: m_div: ngspice failed on m_div.sp: Timestep too small; see x |"]
check "voided: not a figure line as the reason" [expr {[string first "model_first_error_ps" $out] < 0}]
file delete $d/n10_tt.log
lassign [gen --dir $d --runs 10:tt] st out
check "voided: no signoff log and no error in the bench's: said so, with the log's end" [expr {$st == 0 && [string first "**failed**: exit 1: no error printed; its log ends: model_first_error_ps = 100.5 |" $out] >= 0}]
check "good: the CSV's wander at N = 10" [expr {[lsearch -glob $rows "1234abc,10,tt,2.5,ok,yes,,4,0.3286125,1,1,32,0.4125,*"] >= 0}]

# ---- the rows in the order asked (both orders) ----
lassign [gen --dir $d --runs "14:ss_hot 10:tt"] st out
set i14 [string first "| 14 | ss_hot" $out]; set i10 [string first "| 10 | tt" $out]
check "order: 14 then 10 as asked" [expr {$st == 0 && $i14 >= 0 && $i10 > $i14}]
lassign [gen --dir $d --runs "10:tt 14:ss_hot"] st out
set i14 [string first "| 14 | ss_hot" $out]; set i10 [string first "| 10 | tt" $out]
check "order: 10 then 14 as asked" [expr {$st == 0 && $i10 >= 0 && $i14 > $i10}]

# ---- a sweep in parts: each run from the first folder that holds it, its row with that sweep's commit ----
set d [fresh parts_a]
set e [fresh parts_b]
writef $e/sweep.txt "commit = 5678def\nstarted = 2026-12-22 18:00 UTC\nruns = 16:tt\n"
file delete $d/n16_tt.status
set log $e/n16_tt/spec/loop_n16/tt/command.log
writef $log [string map {"power_mw = 2.125" "power_mw = 2.250"} [readf $log]]
lassign [gen --dir $d --dir $e --runs $runs --csv $d/out.csv] st out
check "parts: exit 0" [expr {$st == 0}]
check "parts: N = 16 from the second folder, with its commit" [has $out "| 2.250 | – | 1600 | 5678def | ok |"]
check "parts: N = 10 from the first, with its commit" [has $out "| 1251 | 1234abc | ok |"]
check "parts: both sweeps named" [expr {[has $out "parts_a: commit 1234abc, started 2026-12-22 17:00 UTC; "] && [has $out "parts_b: commit 5678def, started 2026-12-22 18:00 UTC)"]}]
check "parts: the CSV's row carries its own commit" [expr {[lsearch -glob [split [readf $d/out.csv] \n] "5678def,16,tt,*"] >= 0}]
# a run in both folders: the first named wins, in either order
writef $d/n16_tt.status "0\n"
lassign [gen --dir $d --dir $e --runs 16:tt] st out
check "parts: a run in both from the first named (a)" [expr {$st == 0 && [string first "| 2.125 | – | 1600 | 1234abc |" $out] >= 0}]
lassign [gen --dir $e --dir $d --runs 16:tt] st out
check "parts: a run in both from the first named (b)" [expr {$st == 0 && [string first "| 2.250 | – | 1600 | 5678def |" $out] >= 0}]
file delete $e/sweep.txt
lassign [gen --dir $d --dir $e --runs 16:tt] st out
check "parts: a folder without its sweep.txt refused" [expr {$st == 1 && [string match "*parts_b/sweep.txt: no such file*" $out]}]

# ---- the lock word: settled without the strict pairing, and not settled ----
set d [fresh lockwords]
set log $d/n10_tt/spec/loop_n10/tt/command.log
writef $log [string map {"in_lock = 1" "in_lock = 0"} [readf $log]]
lassign [gen --dir $d --runs 10:tt] st out
check "lock: settled but not strictly paired is not a lock" [expr {$st == 0 && [string first "**no: settled, but the strict pairing failed over the judged cycles**" $out] >= 0}]
writef $log [string map {"run_end = 1" "run_end = 0" "settle_ns = 72.25\n" ""} [readf $log]]
lassign [gen --dir $d --runs 10:tt] st out
check "lock: not settled by the longest run" [expr {$st == 0 && [string first "**no: not settled by the longest run**" $out] >= 0}]

# ---- the datasheet's block ----
set d [fresh sheet]
writef $d/sheet.md "# Sheet\n\nbefore\n<!-- ratios_table.py: begin -->\nold table\n<!-- ratios_table.py: end -->\nafter\n"
lassign [gen --dir $d --runs $runs --write $d/sheet.md] st out
set sheet [readf $d/sheet.md]
check "sheet: exit 0" [expr {$st == 0}]
check "sheet: the old table gone" [expr {[string first "old table" $sheet] < 0}]
check "sheet: the new rows between the markers" [regexp {<!-- ratios_table.py: begin -->\n<!-- Generated by scripts/ratios_table.py.*\| 10 \| tt \|.*<!-- ratios_table.py: end -->\nafter\n$} $sheet]
check "sheet: the text before kept" [string match "# Sheet\n\nbefore\n<!-- ratios_table.py: begin -->*" $sheet]
writef $d/bare.md "# Sheet\nno block\n"
lassign [gen --dir $d --runs $runs --write $d/bare.md --md $d/never.md] st out
check "sheet: no markers fails" [expr {$st == 1 && [string match "*not exactly one*" $out]}]
check "sheet: no markers leaves the sheet as it was" [expr {[readf $d/bare.md] eq "# Sheet\nno block\n"}]
check "sheet: no markers writes no table" [expr {![file exists $d/never.md]}]
writef $d/twice.md "<!-- ratios_table.py: begin -->\n<!-- ratios_table.py: end -->\n<!-- ratios_table.py: begin -->\n<!-- ratios_table.py: end -->\n"
lassign [gen --dir $d --runs $runs --write $d/twice.md] st out
check "sheet: two blocks fail" [expr {$st == 1}]

# ---- missing or garbled inputs fail, and write nothing ----
proc refusal {name spoil pattern {which ""}} {
    global runs
    if {$which eq ""} { set which $runs }
    set d [fresh $name]
    apply [list {d} $spoil] $d
    lassign [gen --dir $d --runs $which --md $d/out.md --csv $d/out.csv] st out
    set ok [expr {$st == 1 && [string match $pattern $out] && ![file exists $d/out.md] && ![file exists $d/out.csv]}]
    if {!$ok} { puts "  $name: exit $st: $out" }
    return $ok
}
check "refused: no sweep.txt" [refusal nosweep { file delete $d/sweep.txt } "*sweep.txt: no such file*"]
check "refused: sweep.txt without its commit" [refusal nocommit { writef $d/sweep.txt "started = x\n" } "*sweep.txt: no commit*"]
check "refused: a run's status missing" [refusal nostatus { file delete $d/n16_tt.status } "*n16_tt.status: no such file*"]
check "refused: a garbled status" [refusal badstatus { writef $d/n16_tt.status "zero\n" } "*not an exit code*"]
# the N = 10 run's log with one string of it replaced
proc n10_edit {d from to} {
    set log $d/n10_tt/spec/loop_n10/tt/command.log
    writef $log [string map [list $from $to] [readf $log]]
}
check "refused: a garbled figure" [refusal badfigure { n10_edit $d "wander_ps = 0.4125" "wander_ps = 0.41x" } "*wander_ps: '0.41x' is not a number*"]
check "refused: a figure missing from a run that exited 0" [refusal nofigure { n10_edit $d "power_mw = 1.8125\n" "" } "*printed no power_mw*"]
check "refused: a settled run without its settle time" [refusal nosettle { n10_edit $d "settle_ns = 72.25\n" "" } "*printed no settle_ns*"]
check "refused: another ratio's run in the folder" [refusal wrongratio { n10_edit $d "ratio_n = 10" "ratio_n = 12" } "*ratio_n = 12, not 10*"]
check "refused: a run that exited 0 with no bench log" [refusal nolog { file delete $d/n10_tt/spec/loop_n10/tt/command.log } "*no such file, though run 10:tt exited 0*"]
check "refused: a failed run with no log at all" [refusal nologs {
    file delete $d/n14_ss_hot/spec/loop_n14/ss_hot/command.log $d/n14_ss_hot.log
} "*failed (exit 1) and left no log*"]
check "refused: a run not N:CORNER" [refusal badruns {} "*'10-tt' is not N:CORNER*" "10-tt"]
check "refused: a ratio not of the divider" [refusal badratio {} "*N = 11 is not one of*" "11:tt"]
check "refused: an unknown corner" [refusal badcorner {} "*'slow' is not one of*" "10:slow"]

file delete -force $work
puts "$passed passed, $failed failed"
