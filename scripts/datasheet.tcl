# Renew every generated part of the datasheet from sign-off run folders: `make datasheet` runs it.
#   tclsh scripts/datasheet.tcl --run1 DIR [--label1 TEXT] [--run2 DIR [--label2 TEXT]]...
#       [--sheet docs/datasheet.md] [--plots docs/plots] [--text-only]
# DIR is a folder that `signoff run` left (spec/values.csv, report.json, spec/BENCH/CORNER/); run 1 is
# the 1x wire loads, run 2 the 2x (make wire2x). A run is named by its label or else by the first line
# of DIR/datasheet_run.txt; an unnamed run, a 1x folder without values.csv and report.json, or a 2x
# folder without values.csv or without both report.json and spec/table.md (where the rows' statuses
# are read: the scripts judge no row), stops the script before anything is written.
# A 2x run that came in parts: --run2 once for each folder, each --label2 naming the --run2 just before
# it; a 2x folder may be one that `signoff sim` left (values.csv and spec/table.md, no report.json). Each bench's 2x
# figures at each corner come from the first folder given that holds a figure of that bench at that
# corner, and its files there (spec/BENCH/CORNER/) from the same folder (scripts/datasheet_table.py's
# head gives the rule; both text scripts use its choose()).
# The parts, each from run 1 (the 1x figures), each drawn into build/datasheet.PID/ first and moved into
# place only when its script succeeded:
#   tuning_corners.png  scripts/plot_tuning_corners.py (the oscillator bench's vco_bands.csv, 3 corners)
#   lock_tt.png         scripts/plot_lock.py (the loop bench's tt folder: transistors and, where the bench
#                       ran it, the model on the same step)
#   phase_noise_tt.png  scripts/plot_phase_noise.py (model/noise_budget.py on the model bench's tt folders)
#   logic_layout.png    scripts/plot_layout.tcl on the flow bench's 6_final.odb, stored with a palette
#                       (scripts/png_palette.py); where the run holds no database the old picture is kept
#                       and this says so
# Each PNG gets PLOTS/NAME.txt, one line naming the run it was drawn from and its folder as the project
# names it (relative to the project, or from the run folder's build/ on: no machine's path; proc shown).
# Then the text: the table
# (scripts/datasheet_table.py) and the quantities (scripts/datasheet_quantities.py, which lists the
# plots' lines), each in its marked block of the sheet. --text-only leaves the plots as they are.
# A part that fails keeps its old PNG, line or block; every part is still tried, and the script ends
# with a line for each part and exits 1 if any failed. A PNG over SIZE_KB is named in that list too.
set root [file normalize [file join [file dirname [info script]] ..]]
set SIZE_KB 150
set FLOW_DB {spec flow tt orfs results asap7 avrin_ctrl base 6_final.odb}

proc stop {message} { puts stderr "datasheet: $message"; exit 1 }

set opts [dict create --run1 "" --label1 "" --sheet [file join $root docs datasheet.md] \
    --plots [file join $root docs plots] --text-only 0]
# the 2x folders in the order given, each {DIR LABEL} (LABEL "" until a --label2 names it)
set runs2 {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set k [lindex $argv $i]
    if {$k eq "--text-only"} { dict set opts $k 1; continue }
    if {$k in {--run2 --label2} && $i + 1 < [llength $argv]} {
        set v [lindex $argv [incr i]]
        if {$k eq "--run2"} { lappend runs2 [list $v ""]; continue }
        if {![llength $runs2] || [lindex $runs2 end 1] ne ""} { stop "--label2 names the --run2 folder just before it: one label a --run2" }
        lset runs2 end 1 $v
        continue
    }
    if {![dict exists $opts $k] || $i + 1 >= [llength $argv]} { stop "usage: see the head of scripts/datasheet.tcl ($k)" }
    dict set opts $k [lindex $argv [incr i]]
}
dict with opts {}
if {${--run1} eq ""} { stop "give --run1 DIR (RUN1_DIR=...)" }

# label DIR TEXT -> the run's name: TEXT, or DIR/datasheet_run.txt's first line
proc label {dir text which} {
    # a 2x folder may be a `signoff sim` folder: values.csv and the sign-off's spec/table.md, no report.json
    foreach f [expr {$which eq "1x" ? {spec/values.csv report.json} : {spec/values.csv}}] {
        if {![file isfile [file join $dir $f]]} { stop "$which run $dir holds no $f: no sign-off run there" }
    }
    if {$which eq "2x" && ![file isfile [file join $dir report.json]] && ![file isfile [file join $dir spec table.md]]} {
        stop "2x run $dir holds neither report.json nor spec/table.md: no sign-off's status of its rows"
    }
    if {$text ne ""} { return $text }
    set stamp [file join $dir datasheet_run.txt]
    if {[file readable $stamp]} {
        set f [open $stamp]; set line [string trim [lindex [split [read $f] \n] 0]]; close $f
        if {$line ne ""} { return $line }
    }
    stop "name the $which run: RUN1=\"CI run of COMMIT\" (or RUN2=...), or a datasheet_run.txt in $dir"
}
set label1 [label ${--run1} ${--label1} 1x]
set labels2 [lmap r $runs2 { label [lindex $r 0] [lindex $r 1] 2x }]

set results {}
set failed 0
proc result {part state text} {
    global results failed
    lappend results [format "%-22s %s: %s" $part $state $text]
    if {$state eq "FAILED"} { incr failed }
}
# step PART SCRIPT: run SCRIPT (a list: a command and its arguments) and return 1, or record PART's failure
proc step {part cmd} {
    if {[catch {exec {*}$cmd 2>@1} out]} {
        set out [string trim [regsub {\n?child process exited abnormally$} $out ""]]
        puts "datasheet: $part: [join $cmd { }]\n$out"
        result $part FAILED "[lindex [split [string trim $out] \n] end] (the old one kept)"
        return 0
    }
    puts $out
    return 1
}
# drawn first into a folder of this process's own (two runs of this script, a test's among them, may overlap)
set tmp [file join $root build datasheet.[pid]]
file mkdir $tmp ${--plots}
set when [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]

# shown PATH: PATH as a plot's committed line names it, with no machine's folders in it: relative to the
# project where it lies inside it; else, inside the 1x run folder, from that folder's build/ on (the
# folder relative to the project the run was made in: build/signoff/avrin/spec/loop/tt), or from the
# folder's own name where its path holds no build/; else its own name alone
proc shown {path} {
    global root
    set p [file normalize $path]
    set r [file normalize $root]
    if {[string first "$r/" $p] == 0} { return [string range $p [string length "$r/"] end] }
    set run [file normalize ${::--run1}]
    set i [string last "/build/" $run]
    set name [expr {$i >= 0 ? [string range $run [expr {$i + 1}] end] : [file tail $run]}]
    if {$p eq $run} { return $name }
    if {[string first "$run/" $p] == 0} { return "$name/[string range $p [string length "$run/"] end]" }
    return [file tail $p]
}

# place NAME LINE: the drawn PNG into the plots folder with its line
proc place {name line} {
    global tmp SIZE_KB when
    set png [file join $tmp $name.png]
    if {![file isfile $png] || [file size $png] == 0} { result $name.png FAILED "no PNG drawn (the old one kept)"; return }
    file rename -force $png [file join ${::--plots} $name.png]
    set f [open [file join ${::--plots} $name.txt] w]; puts $f "$line; drawn $when"; close $f
    set kb [expr {[file size [file join ${::--plots} $name.png]] / 1024}]
    result $name.png [expr {$kb > $SIZE_KB ? "renewed, $kb kB: over $SIZE_KB kB" : "renewed"}] $line
}

if {!${--text-only}} {
    set run ${--run1}
    foreach name {tuning_corners lock_tt phase_noise_tt logic_layout} { file delete -force [file join $tmp $name.png] }
    if {[step tuning_corners.png [list python3 [file join $root scripts plot_tuning_corners.py] $run [file join $tmp tuning_corners.png] $label1]]} {
        place tuning_corners "scripts/plot_tuning_corners.py from [shown $run]/spec/vco/{tt,ss_hot,ff_cold}/vco_bands.csv ($label1; transistors, the oscillator bench)"
    }
    set loop [file join $run spec loop tt]
    set model [file exists [file join $loop loop_phase_model.csv]]
    set what [expr {$model ? "transistors and the model on the same step" : "transistors only: the bench left no model response"}]
    if {![file isdirectory $loop]} {
        result lock_tt.png FAILED "$loop: no such folder (the old one kept)"
    } elseif {[step lock_tt.png [list python3 [file join $root scripts plot_lock.py] $loop [file join $tmp lock_tt.png] \
            "Lock transient at tt, $what\n($label1)"]]} {
        place lock_tt "scripts/plot_lock.py from [shown $loop] ($label1; the loop bench, $what)"
    }
    if {[step phase_noise_tt.png [list python3 [file join $root scripts plot_phase_noise.py] $run [file join $tmp phase_noise_tt.png] $label1]]} {
        place phase_noise_tt "scripts/plot_phase_noise.py (model/noise_budget.py) from [shown $run]/spec/model/tt/params and noise/noise ($label1; model, an estimate, on the model bench's noise runs of the transistors)"
    }
    # the flow bench's database where the flow leaves it for this design, or wherever else under the
    # bench's folder the flow put it (one only)
    set odb [file join $run {*}$FLOW_DB]
    if {![file isfile $odb]} {
        set found [glob -nocomplain -types f [file join $run spec flow * orfs results * * * 6_final.odb]]
        if {[llength $found] == 1} { set odb [lindex $found 0] }
    }
    if {![file isfile $odb]} {
        set old [file join ${--plots} logic_layout.txt]
        set was [expr {[file readable $old] ? [string trim [exec cat $old]] : "no line"}]
        result logic_layout.png kept "the run holds no [shown $odb]; the picture stays: $was"
    } elseif {[step logic_layout.png [list env AVRIN_ODB=$odb AVRIN_PNG=[file join $tmp logic_layout.png] \
                openroad -no_init -exit [file join $root scripts plot_layout.tcl]]]
              && [step logic_layout.png [list python3 [file join $root scripts png_palette.py] [file join $tmp logic_layout.png]]]} {
        place logic_layout "scripts/plot_layout.tcl from [shown $odb] ($label1; the routed logic, the stock OpenROAD flow)"
    }
}

set both [list --run ${--run1} --label $label1]
foreach r $runs2 l $labels2 { lappend both --run2 [lindex $r 0] --label2 $l }
if {[step table [list python3 [file join $root scripts datasheet_table.py] {*}$both \
        --limits [file join $root signoff avrin.limits.toml] --pending [file join $root signoff pending] --write ${--sheet}]]} {
    result table renewed "<!-- datasheet_table.py --> block of ${--sheet}"
}
if {[step quantities [list python3 [file join $root scripts datasheet_quantities.py] {*}$both \
        --limits [file join $root signoff avrin.limits.toml] --plots ${--plots} --write ${--sheet}]]} {
    result quantities renewed "<!-- datasheet_quantities.py --> block of ${--sheet}"
}
file delete -force $tmp
puts "datasheet: 1x: $label1 (${--run1})"
if {![llength $runs2]} { puts "datasheet: 2x: none given: the 2x columns say not yet run" }
foreach r $runs2 l $labels2 { puts "datasheet: 2x: $l ([lindex $r 0])" }
foreach line $results { puts "datasheet: $line" }
if {$failed} { puts "datasheet: $failed part(s) FAILED; their old plots or blocks are kept"; exit 1 }
puts "datasheet: every part renewed or kept as listed"
