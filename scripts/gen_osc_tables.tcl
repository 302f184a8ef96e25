#!/usr/bin/env tclsh
# Writes the oscillator table of one corner for the logic's bench (tb/osc_<corner>.svh) from the
# oscillator bench's output: vco_bands.csv (one row a held point) or vco_ramp.csv (the ramp's dense
# curve), both with the header band,vctrl,vdd,f_hz.
#
# Usage:
#   tclsh scripts/gen_osc_tables.tcl --csv FILE --corner NAME --out FILE \
#       --run "COMMAND" --commit HASH --date "YYYY-MM-DD HH:MM"
#
# The rows used are those at the corner's nominal supply: the vdd that most rows of the file share
# (the bench's pushing rows at vdd -1 % and +1 % are left out). Any number of control points a band
# serves: the present bench's three (0.15 V, mid control, vdd - 0.15 V) or a dense ramp. Every band
# 0..15 must have at least two points at nominal vdd, with distinct control voltages and a frequency
# that rises with vctrl; a missing, garbled or non-rising input is an error (exit 1), never a table.
# Points at the same vctrl (a repeated run) are averaged.
#
# The output is a task osc_table_<corner> that fills the model's arrays osc_np, osc_v, osc_f and
# osc_vdd (tb/loop_model.sv includes it); OSC_MAXP (points a band) is the model's bound.

set OSC_MAXP 512

proc fail {msg} { puts stderr "gen_osc_tables: $msg"; exit 1 }

set opts [dict create]
foreach {k v} $argv {
    if {![string match --* $k]} { fail "unexpected argument $k" }
    dict set opts [string range $k 2 end] $v
}
foreach k {csv corner out run commit date} {
    if {![dict exists $opts $k] || [dict get $opts $k] eq ""} { fail "--$k is required" }
}
set corner [dict get $opts corner]
if {![regexp {^[a-z][a-z0-9_]*$} $corner]} { fail "corner name '$corner' is not an identifier" }
set csv [dict get $opts csv]
if {![file readable $csv]} { fail "$csv is missing or unreadable" }

set fh [open $csv r]
set lines [split [string trim [read $fh]] \n]
close $fh
if {[string trim [lindex $lines 0]] ne "band,vctrl,vdd,f_hz"} { fail "$csv: header is not band,vctrl,vdd,f_hz" }
set rows {}
set n 1
foreach line [lrange $lines 1 end] {
    incr n
    set line [string trim $line]
    if {$line eq ""} { continue }
    set f [split $line ,]
    if {[llength $f] != 4} { fail "$csv line $n: not four fields: $line" }
    lassign $f band vc vdd fhz
    if {![string is integer -strict $band] || $band < 0 || $band > 15} { fail "$csv line $n: band '$band'" }
    foreach x [list $vc $vdd $fhz] {
        if {![string is double -strict $x]} { fail "$csv line $n: '$x' is not a number" }
    }
    if {!($fhz > 0)} { fail "$csv line $n: frequency $fhz is not positive" }
    if {!($vdd > 0)} { fail "$csv line $n: vdd $vdd is not positive" }
    lappend rows [list $band $vc $vdd $fhz]
}
if {[llength $rows] == 0} { fail "$csv has no data rows" }

# Nominal supply: the vdd value (to 0.1 mV) that most rows share.
set count [dict create]
foreach r $rows {
    set key [format %.4f [lindex $r 2]]
    dict incr count $key
}
set vnom ""
set best 0
foreach key [lsort -real [dict keys $count]] {
    if {[dict get $count $key] > $best} { set best [dict get $count $key]; set vnom $key }
}

# Points at nominal vdd, by band; repeated vctrl averaged.
set pts [dict create]
foreach r $rows {
    lassign $r band vc vdd fhz
    if {[format %.4f $vdd] ne $vnom} { continue }
    set vk [format %.4f $vc]
    dict lappend pts $band $vk $fhz
}
set table [dict create]
for {set b 0} {$b < 16} {incr b} {
    if {![dict exists $pts $b]} { fail "$csv: band $b has no point at the nominal vdd $vnom V" }
    set acc [dict create]
    foreach {vk fhz} [dict get $pts $b] { dict lappend acc $vk $fhz }
    set list {}
    foreach vk [lsort -real [dict keys $acc]] {
        set fs [dict get $acc $vk]
        set sum 0.0
        foreach x $fs { set sum [expr {$sum + $x}] }
        lappend list [list $vk [expr {$sum / [llength $fs]}]]
    }
    if {[llength $list] < 2} { fail "$csv: band $b has [llength $list] control point(s) at vdd $vnom V; two at least are needed" }
    if {[llength $list] > $OSC_MAXP} { fail "$csv: band $b has [llength $list] points, more than the model's $OSC_MAXP" }
    set prev ""
    foreach p $list {
        if {$prev ne "" && !([lindex $p 1] > [lindex $prev 1])} {
            fail "$csv: band $b: the frequency does not rise with vctrl ([lindex $prev 1] Hz at [lindex $prev 0] V, [lindex $p 1] Hz at [lindex $p 0] V)"
        }
        set prev $p
    }
    dict set table $b $list
}

set out [dict get $opts out]
set o [open $out.tmp w]
puts $o "// Oscillator table of corner $corner for the logic's bench: GENERATED, do not edit by hand."
set csv_name [file tail [dict get $opts csv]]
puts $o "// Generator: scripts/gen_osc_tables.tcl --corner $corner --csv <the run's $csv_name>"
puts $o "// Source: the oscillator bench's $csv_name (transistors, schematic with wire loads) of the run"
puts $o "//   `[dict get $opts run]`"
puts $o "//   on the tree of commit [dict get $opts commit], started [dict get $opts date]."
puts $o "// Rows used: those at the nominal vdd $vnom V ([llength [dict get $table 0]] control points in band 0);"
puts $o "// the bench's vdd -1 % and +1 % rows are left out. The model interpolates linearly in vctrl."
puts $o "task osc_table_$corner;"
puts $o "  begin"
puts $o "    osc_vdd = $vnom;"
for {set b 0} {$b < 16} {incr b} {
    set list [dict get $table $b]
    puts $o "    osc_np\[$b\] = [llength $list];"
    set i 0
    foreach p $list {
        puts $o [format "    osc_v\[%d\] = %s; osc_f\[%d\] = %.6e;" [expr {$b * $OSC_MAXP + $i}] [lindex $p 0] [expr {$b * $OSC_MAXP + $i}] [lindex $p 1]]
        incr i
    }
}
puts $o "  end"
puts $o "endtask"
close $o
file rename -force $out.tmp $out
puts "gen_osc_tables: $out: 16 bands at vdd $vnom V from $csv"
