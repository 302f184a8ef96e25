# A unit deck run on the unit form of the netlists: every instance of multiplicity m = n written as its
# n unit instances (NAME_1 .. NAME_n) by benches/lib/mismatch.tcl, the hierarchy flattened into a copy
# of each subcircuit per instance path (instance names and node paths stay: x5.n1_3, v(x5.na)), with
# offsets so small that they are nil (seed 1, sigma 1e-12 V). For decks that set each unit's own
# delvtrand by alter (benches/unit/bias_mc.sp), which the product's m-form does not hold as instances.
# `make unit` runs the same deck on the m-form.
#
# Usage (from the repository root, after `make all`):
#   tclsh benches/unit/unit_form.tcl benches/unit/NAME.sp ?CORNER? ?WIRE?
# Runs in build/unit/NAME-units-CORNER/ (corner.spice, deck.sp, units_net.spice, units_table.txt,
# run.log), one thread, and prints the deck's "name = value" lines as make unit does; exit 1 when
# ngspice fails or reports an error.
proc ::unit_form_main {argv} {
    if {[llength $argv] < 1 || [llength $argv] > 3} { error "usage: unit_form.tcl DECK ?CORNER? ?WIRE?" }
    lassign $argv deckfile corner wire
    if {$corner eq ""} { set corner tt }
    if {$wire eq ""} { set wire 1 }
    set root [file normalize [file join [file dirname [info script]] .. ..]]
    source [file join $root benches lib mismatch.tcl]
    set name [file rootname [file tail $deckfile]]
    set dir [file join $root build unit $name-units-$corner]
    source [file join $root benches lib unit_folder.tcl]
    ::avrin::unit::folder $root $dir $corner $wire
    set fh [open $deckfile]; set text [string map [list {$ROOT} $root] [read $fh]]; close $fh
    set here [pwd]
    cd $dir
    set r [::avrin::mismatch::apply $text 1 1e-12 [file join $dir units_net.spice] [file join $dir units_table.txt]]
    cd $here
    set fh [open [file join $dir deck.sp] w]; puts -nonewline $fh [dict get $r deck]; close $fh
    set failed [catch {exec sh -c "cd '$dir' && ngspice -b deck.sp > run.log 2>&1"}]
    set fh [open [file join $dir run.log]]; set log [read $fh]; close $fh
    foreach line [split $log \n] {
        if {[regexp {^[A-Za-z_][A-Za-z0-9_]* *= } $line] && ![regexp {^ *[a-z]*[0-9]*\.} $line]} { puts $line }
    }
    puts "units_in_unit_form = [dict get $r count]"
    if {$failed || [regexp -line {^(Error|ERROR)|Timestep too small|simulation\(s\) aborted} $log]} {
        error "ngspice failed: see [file join $dir run.log]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::unit_form_main $argv} msg]} {
        puts stderr $msg
        exit 1
    }
}
