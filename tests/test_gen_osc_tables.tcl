#!/usr/bin/env tclsh
# Tests of scripts/gen_osc_tables.tcl on inputs written here (under build/test_gen_osc_tables):
# a known table comes out with its values and without the supply-step rows; a dense file, a repeated
# point (averaged) and rows in any order are taken; a missing file, a wrong header, a garbled number,
# a missing band, a band with one point, a frequency that falls with vctrl, and an empty file each
# fail with no table written. Ends with "N passed, N failed".
set root [file normalize [file join [file dirname [info script]] ..]]
set gen  [file join $root scripts gen_osc_tables.tcl]
set dir  [file join $root build test_gen_osc_tables]
file delete -force $dir
file mkdir $dir

set passed 0; set failed 0
proc check {name ok} {
    global passed failed
    if {$ok} { incr passed } else { incr failed; puts "FAIL $name" }
}

# f of band B at V in the known table: 1 GHz + B x 0.25 GHz + 1 GHz/V x (V - 0.35)
proc fk {b v} { return [expr {1e9 + $b * 0.25e9 + 1e9 * ($v - 0.35)}] }

proc write_csv {name lines} {
    global dir
    set f [file join $dir $name.csv]
    set fh [open $f w]; puts -nonewline $fh [join $lines \n]; close $fh
    return $f
}

# three points a band at 0.7 V, and the two supply-step rows the oscillator bench adds
proc three_point {{skip_band -1} {bad ""}} {
    set lines {band,vctrl,vdd,f_hz}
    for {set b 0} {$b < 16} {incr b} {
        if {$b == $skip_band} { continue }
        foreach v {0.15 0.55 0.35} { lappend lines [format "%d,%.4f,0.7000,%.6e" $b $v [fk $b $v]] }
        lappend lines [format "%d,0.3430,0.6930,%.6e" $b [expr {[fk $b 0.35] * 0.99}]]
        lappend lines [format "%d,0.3570,0.7070,%.6e" $b [expr {[fk $b 0.35] * 1.01}]]
    }
    if {$bad ne ""} { lappend lines $bad }
    return $lines
}

proc gen {csv out} {
    global gen
    file delete $out
    set rc [catch {exec tclsh $gen --csv $csv --corner tt --out $out --run "test run" --commit 0000000 --date "2026-01-01 00:00"} msg]
    return [list $rc $msg]
}

# The table's points of band B: {v f v f ...}, from the generated file
proc points {file b} {
    set fh [open $file r]; set text [read $fh]; close $fh
    set r {}
    foreach {- i v j f} [regexp -all -inline {osc_v\[(\d+)\] = ([0-9.eE+-]+); osc_f\[(\d+)\] = ([0-9.eE+-]+);} $text] {
        if {$i / 512 == $b} { lappend r $v $f }
    }
    return $r
}

# 1. the known table
set out [file join $dir osc_tt.svh]
lassign [gen [write_csv good [three_point]] $out] rc msg
check "good input: generated" [expr {$rc == 0 && [file exists $out]}]
if {[file exists $out]} {
    set fh [open $out r]; set text [read $fh]; close $fh
    check "header says generated and names the generator" [expr {[string match "*GENERATED*" $text] && [string match "*scripts/gen_osc_tables.tcl*" $text]}]
    check "header names the run and the commit" [expr {[string match "*test run*" $text] && [string match "*0000000*" $text]}]
    check "nominal vdd 0.7000" [string match "*osc_vdd = 0.7000;*" $text]
    set p [points $out 5]
    check "band 5 has the three nominal points, in vctrl order" [expr {[llength $p] == 6 && [lindex $p 0] == 0.15 && [lindex $p 2] == 0.35 && [lindex $p 4] == 0.55}]
    set ok 1
    foreach {v f} $p { if {abs($f - [fk 5 $v]) > 1e3} { set ok 0 } }
    check "band 5's frequencies as written (not the supply-step rows)" $ok
    set p [points $out 15]
    check "band 15 at 0.55 V" [expr {[llength $p] == 6 && abs([lindex $p 5] - [fk 15 0.55]) < 1e3}]
}

# 2. a dense file, rows shuffled, one point repeated (averaged)
set lines {band,vctrl,vdd,f_hz}
for {set b 15} {$b >= 0} {incr b -1} {
    for {set k 40} {$k >= 0} {incr k -1} {
        set v [expr {0.15 + 0.01 * $k}]
        lappend lines [format "%d,%.4f,0.7000,%.6e" $b $v [fk $b $v]]
    }
}
lappend lines [format "3,0.3500,0.7000,%.6e" [expr {[fk 3 0.35] + 2e6}]]
set out [file join $dir osc_dense.svh]
lassign [gen [write_csv dense $lines] $out] rc msg
check "dense input: generated" [expr {$rc == 0 && [file exists $out]}]
if {[file exists $out]} {
    set p [points $out 3]
    check "dense: 41 points in band 3" [expr {[llength $p] == 82}]
    set i [lsearch -exact $p 0.3500]
    check "dense: the repeated point is averaged" [expr {$i >= 0 && abs([lindex $p [expr {$i + 1}]] - ([fk 3 0.35] + 1e6)) < 1e3}]
}

# 3. inputs that must fail, with no table left behind
set out [file join $dir osc_bad.svh]
foreach {name lines} [list \
        wrong_header  [lreplace [three_point] 0 0 "band,vctrl,f_hz,vdd"] \
        garbled       [three_point -1 "4,0.2000,0.7000,1.2e9x"] \
        three_fields  [three_point -1 "4,0.2000,0.7000"] \
        missing_band  [three_point 7] \
        falling       [three_point -1 [format "6,0.2000,0.7000,%.6e" [expr {[fk 6 0.55] + 1e8}]]] \
        negative_f    [three_point -1 "6,0.2000,0.7000,-1.0e9"] \
        empty         {band,vctrl,vdd,f_hz}] {
    lassign [gen [write_csv $name $lines] $out] rc msg
    check "$name: fails" [expr {$rc != 0 && ![file exists $out]}]
}
# one point a band (at nominal vdd)
set lines {band,vctrl,vdd,f_hz}
for {set b 0} {$b < 16} {incr b} { lappend lines [format "%d,0.3500,0.7000,%.6e" $b [fk $b 0.35]] }
lassign [gen [write_csv one_point $lines] $out] rc msg
check "one point a band: fails" [expr {$rc != 0 && ![file exists $out]}]
lassign [gen [file join $dir no_such.csv] $out] rc msg
check "missing file: fails" [expr {$rc != 0 && ![file exists $out]}]

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
