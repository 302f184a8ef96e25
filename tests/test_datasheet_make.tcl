# Tests of `make datasheet`'s script (scripts/datasheet.tcl) and the phase-noise plot's
# (scripts/plot_phase_noise.py) on a run folder put together from the cases: tests/cases/quantities/run_1x
# (the benches' figures), the loop bench's tt files of tests/cases/main_job/run_good, and at the model
# bench's tt folder the noise budget's cases (tests/cases/noise_params, noise_folder) with the held-step
# gain at their lock point. A whole run: every plot renewed with its line naming the run and its folder
# with no machine's path (relative to the project, or from build/ on for a run folder outside it), the logic's
# picture kept (no flow database in the run) and said so, both blocks written, exit 0. Then the parts
# that must fail and keep what was there, the others still renewed: the budget's jitter against the
# one the run printed (the plot not drawn, the old one kept), no loop folder; and what stops the script
# before it writes anything: an unnamed run, a folder with no run. A 2x run in parts: each folder named,
# in order; an unnamed or missing one, a misplaced label stop it; the Makefile's RUN2_DIR list.
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
source [file join $here check.tcl]
set script [file join $root scripts datasheet.tcl]
set tmp [file join $root build test_datasheet_make.[pid]]
file delete -force $tmp
file mkdir $tmp

proc slurp {path} { set f [open $path]; set t [read $f]; close $f; return $t }
proc spit {path text} { set f [open $path w]; puts -nonewline $f $text; close $f }

# the run folder
set run [file join $tmp run]
file copy [file join $here cases quantities run_1x] $run
foreach f [glob [file join $here cases main_job run_good spec loop tt *.csv]] { file copy $f [file join $run spec loop tt] }
set pdir [file join $run spec model tt params]
foreach f {blocks.txt osc_curves.csv pump_dc.csv} { file copy -force [file join $here cases noise_params $f] $pdir }
# the keys the quantities read beside the budget's, and a held pair for each ratio (N 16's at the lock point)
spit [file join $pdir blocks.txt] "[slurp [file join $pdir blocks.txt]]t_pfd_rst_dn = 4.5e-11\nt_pfd_dly = 2e-11\nt_div = 5.7e-11\n"
set steps "n,band,vctrl,v_a,v_b,f_a,f_b,kvco\n"
foreach n {10 12 14 16 18} {
    append steps [format "%d,11,0.41667,0.40667,0.42667,%.7e,%.7e,1.500000e+09\n" $n [expr {4e9 - 1.5e7}] [expr {4e9 + 1.5e7}]]
}
spit [file join $pdir kvco_steps.csv] $steps
file mkdir [file join $run spec model tt noise]
file copy [file join $here cases noise_folder] [file join $run spec model tt noise noise]
set budget [exec python3 [file join $root model noise_budget.py] $pdir [file join $run spec model tt noise noise]]
regexp -line {^rj_ps = (\S+)} $budget -> rj
set log [file join $run spec model tt command.log]
spit $log [regsub -line {^rj_ps = .*$} [slurp $log] "rj_ps = $rj"]

# the sheet and the plots folder: markers, and old plots that must be replaced or kept
proc fresh {} {
    global tmp root
    file delete -force [file join $tmp plots]
    file mkdir [file join $tmp plots]
    foreach name {tuning_corners lock_tt phase_noise_tt logic_layout} {
        spit [file join $tmp plots $name.png] "OLD"
        spit [file join $tmp plots $name.txt] "old line of $name\n"
    }
    file copy -force [file join $root docs datasheet.md] [file join $tmp sheet.md]
}
proc sheet {args} {
    global script tmp
    set st [catch {exec tclsh $script {*}$args --sheet [file join $tmp sheet.md] --plots [file join $tmp plots] 2>@1} out]
    return [list $st $out]
}

fresh
lassign [sheet --run1 $run --label1 "case run"] st out
check "a whole run: exit 0" [expr {$st == 0}]
if {$st} { puts $out }
foreach name {tuning_corners lock_tt phase_noise_tt} {
    set png [file join $tmp plots $name.png]
    check "$name.png drawn (a PNG, not the old file)" [expr {[file size $png] > 1000 && [string range [slurp $png] 1 3] eq "PNG"}]
    check "$name.txt names the run" [string match "*case run*" [slurp [file join $tmp plots $name.txt]]]
}
check "the lock plot's line says transistors and the model" [string match "*transistors and the model*" [slurp [file join $tmp plots lock_tt.txt]]]
set rel [string range $run [string length "$root/"] end]
check "a run inside the project: each line names its folder relative to the project, no machine's path" \
    [expr {[string match "scripts/plot_lock.py from $rel/spec/loop/tt (*" [slurp [file join $tmp plots lock_tt.txt]]] && [string match "scripts/plot_tuning_corners.py from $rel/spec/vco/*" [slurp [file join $tmp plots tuning_corners.txt]]] && ![string match "*$root*" [slurp [file join $tmp plots phase_noise_tt.txt]]]}]
# a run folder outside the project (another clone's build/signoff/avrin): its lines name it from its build/ on
set f [file tempfile outside]; close $f; file delete $outside
file mkdir [file join $outside clone build signoff]
file copy $run [file join $outside clone build signoff avrin]
fresh
lassign [sheet --run1 [file join $outside clone build signoff avrin] --label1 "case run"] st out
set lines [join [lmap n {tuning_corners lock_tt phase_noise_tt} { slurp [file join $tmp plots $n.txt] }] ""]
check "a run outside the project: exit 0, its lines from build/ on, no machine's path" \
    [expr {$st == 0 && [string match "*scripts/plot_lock.py from build/signoff/avrin/spec/loop/tt (case run;*" $lines] && [string match "*from build/signoff/avrin/spec/model/tt/params and noise/noise*" $lines] && ![string match "*$outside*" $lines]}]
if {$st} { puts $out }
file delete -force $outside
check "the phase noise's line says model, an estimate" [string match "*model, an estimate*" [slurp [file join $tmp plots phase_noise_tt.txt]]]
check "no flow database: the logic's picture and its line kept, and said so" \
    [expr {[slurp [file join $tmp plots logic_layout.png]] eq "OLD" && [slurp [file join $tmp plots logic_layout.txt]] eq "old line of logic_layout\n" && [string match "*logic_layout.png*kept: the run holds no*" $out]}]
set text [slurp [file join $tmp sheet.md]]
check "the table's block written from the run" [string match "*<!-- datasheet_table.py: begin -->*1x wire loads**: case run*<!-- datasheet_table.py: end -->*" $text]
check "the quantities' block written, with the plots' lines" [string match "*<!-- datasheet_quantities.py: begin -->*docs/plots/lock_tt.png: scripts/plot_lock.py*case run*docs/plots/logic_layout.png: old line of logic_layout*<!-- datasheet_quantities.py: end -->*" $text]
check "the text outside the blocks kept" [string match "# Avrin datasheet*## 7. Power by block*" $text]

# the budget's jitter against the run's: that plot fails, the old one stays, the rest renewed
fresh
spit $log [regsub -line {^rj_ps = .*$} [slurp $log] "rj_ps = [expr {$rj * 2}]"]
lassign [sheet --run1 $run --label1 "case run"] st out
check "jitter not the run's: exit 1, the part named" [expr {$st == 1 && [string match "*phase_noise_tt.png*FAILED*not the run's*" $out]}]
check "jitter not the run's: the old plot and line kept" [expr {[slurp [file join $tmp plots phase_noise_tt.png]] eq "OLD" && [slurp [file join $tmp plots phase_noise_tt.txt]] eq "old line of phase_noise_tt\n"}]
check "jitter not the run's: the other plots still renewed" [expr {[slurp [file join $tmp plots lock_tt.png]] ne "OLD" && [slurp [file join $tmp plots tuning_corners.png]] ne "OLD"}]
check "jitter not the run's: the blocks still written" [string match "*1x wire loads**: case run*" [slurp [file join $tmp sheet.md]]]
spit $log [regsub -line {^rj_ps = .*$} [slurp $log] "rj_ps = $rj"]

# no loop folder: the lock plot fails and is kept
fresh
file rename [file join $run spec loop tt] [file join $tmp loop_tt]
lassign [sheet --run1 $run --label1 "case run"] st out
check "no loop folder: exit 1, the lock plot failed and kept" [expr {$st == 1 && [string match "*lock_tt.png*FAILED*no such folder*" $out] && [slurp [file join $tmp plots lock_tt.png]] eq "OLD"}]
file rename [file join $tmp loop_tt] [file join $run spec loop tt]

# stops before writing anything
fresh
set before [slurp [file join $tmp sheet.md]]
lassign [sheet --run1 $run] st out
check "an unnamed run stops it" [expr {$st == 1 && [string match "*name the 1x run*" $out]}]
check "an unnamed run: nothing written" [expr {[slurp [file join $tmp sheet.md]] eq $before && [slurp [file join $tmp plots lock_tt.png]] eq "OLD"}]
lassign [sheet --run1 [file join $tmp nothing] --label1 x] st out
check "a folder with no run stops it" [expr {$st == 1 && [string match "*holds no spec/values.csv*" $out]}]
lassign [sheet --run1 $run --label1 x --run2 [file join $tmp nothing]] st out
check "a 2x folder with no run stops it, nothing written" [expr {$st == 1 && [string match "*2x run*holds no*" $out] && [slurp [file join $tmp plots lock_tt.png]] eq "OLD"}]
file mkdir [file join $tmp nostatus spec]
file copy [file join $run spec values.csv] [file join $tmp nostatus spec values.csv]
lassign [sheet --run1 $run --label1 x --run2 [file join $tmp nostatus] --label2 y] st out
check "a 2x folder with neither report.json nor table.md stops it, nothing written" [expr {$st == 1 && [string match "*holds neither report.json nor spec/table.md*" $out] && [slurp [file join $tmp plots lock_tt.png]] eq "OLD"}]

# a 2x run in parts (--run2 once a folder, each --label2 naming the one before it): the text alone, each
# folder named in the output and in the blocks; a folder with no report.json serves at 2x
foreach p {X Y} {
    file copy [file join $tmp run] [file join $tmp part$p]
    file delete [file join $tmp part$p report.json]
}
spit [file join $tmp partX datasheet_run.txt] "signoff sim, part X (test case)\n"
fresh
lassign [sheet --run1 $run --label1 "case run" --run2 [file join $tmp partX] --run2 [file join $tmp partY] --label2 "part Y, named here" --text-only] st out
check "2x in parts: exit 0" [expr {$st == 0}]
if {$st} { puts $out }
check "2x in parts: each folder named in the output, in the order given" \
    [string match "*datasheet: 2x: signoff sim, part X (test case) (*partX)\ndatasheet: 2x: part Y, named here (*partY)*" $out]
set text [slurp [file join $tmp sheet.md]]
check "2x in parts: both blocks name both folders" \
    [expr {[regexp -all {\- A: signoff sim, part X \(test case\), no report.json} $text] == 2 && [regexp -all {\- B: part Y, named here, no report.json} $text] == 2}]
set before [slurp [file join $tmp sheet.md]]
lassign [sheet --run1 $run --label1 x --run2 [file join $tmp partX] --run2 [file join $tmp partY] --text-only] st out
check "2x in parts: an unnamed folder stops it, nothing written" [expr {$st == 1 && [string match "*name the 2x run*partY*" $out] && [slurp [file join $tmp sheet.md]] eq $before}]
lassign [sheet --run1 $run --label1 x --label2 y --run2 [file join $tmp partX] --text-only] st out
check "2x in parts: a --label2 before its --run2 stops it" [expr {$st == 1 && [string match "*--label2 names the --run2 folder just before it*" $out]}]
lassign [sheet --run1 $run --label1 x --run2 [file join $tmp partX] --run2 [file join $tmp nothing] --text-only] st out
check "2x in parts: a missing folder stops it" [expr {$st == 1 && [string match "*2x run*nothing holds no spec/values.csv*" $out]}]
# the Makefile's RUN2_DIR: one --run2 a folder; RUN2 for a lone folder only
set st [catch {exec make -s -n -C $root datasheet RUN1_DIR=one RUN2_DIR=a/x\ b/y\ c/z 2>@1} out]
check "make datasheet RUN2_DIR=\"A B C\": a --run2 for each, in order" [expr {$st == 0 && [string match "*--run1 one*--run2 a/x --run2 b/y --run2 c/z*" $out]}]
set st [catch {exec make -s -n -C $root datasheet RUN1_DIR=one RUN2_DIR=a/x RUN2=lone 2>@1} out]
check "make datasheet RUN2=...: the label of a lone folder" [expr {$st == 0 && [string match "*--run2 a/x --label2 \"lone\"*" $out]}]
set st [catch {exec make -s -n -C $root datasheet RUN1_DIR=one RUN2_DIR=a/x\ b/y RUN2=lone 2>@1} out]
check "make datasheet RUN2=... with several folders fails" [expr {$st != 0 && [string match "*RUN2 names one 2x folder*" $out]}]

file delete -force $tmp
puts "$passed passed, $failed failed"
