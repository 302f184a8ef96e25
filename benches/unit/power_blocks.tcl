# The PLL's supply power by block, in lock at N = 16: benches/unit/power_blocks.sp (the circuit, the
# start, what it measures) run with its operating point found as the loop bench finds its own
# (::avrin::fixture::run_shunted, the shunt-free try alone: a finding run of one time step with a node
# shunt, then the deck with no shunt from that run's node voltages). One ngspice process at a time, one
# thread.
#
# Usage (from the repository root, after `make all`):  tclsh benches/unit/power_blocks.tcl ?CORNER? ?WIRE?
# Runs in build/unit/power_blocks-CORNER/ (corner.spice, .spiceinit, power_blocks.op.sp and .op.log, the
# finding run; power_blocks.sp and .log, the run; power_blocks.ic.used, its start) and prints the deck's
# figures, "name = value", in the deck's order, then the try that served; exit 1 when a run fails, a
# figure is missing, or the shunt-free start does not serve (no run with a shunt is made).
# The sum of the blocks, p_sum_mw, is the PLL's own supply: the loop bench's power_mw measures the same
# supply whole (the .ci/run of 96bf676 gave 2.012 mW at tt).
namespace eval ::power_blocks {
    variable blocks {ring buf_out buf_div div2 counter bias pump pfd filter}
}

# The figures that the deck prints, in its order.
proc ::power_blocks::names {} {
    variable blocks
    set names {tfb_first_ns}
    foreach b $blocks { lappend names i_${b}_ua p_${b}_uw }
    return [concat $names {i_sum_ua p_sum_mw fout_ghz phase_start_ps phase_end_ps vctrl_start_v vctrl_end_v c1_drift_mv_us}]
}

# The deck's template TEXT made ready for DIR: the project's ROOT for $ROOT, the corner header of DIR;
# it must hold exactly one line "@OPTIONS@" (where run_shunted's options go).
proc ::power_blocks::template {text root dir} {
    set n [llength [lsearch -all -exact [split $text \n] @OPTIONS@]]
    if {$n != 1} { error "power_blocks: the deck holds $n lines @OPTIONS@, not one" }
    return [string map [list {$ROOT} $root {.include corner.spice} ".include [file join $dir corner.spice]"] $text]
}

# The deck for run_shunted's SETTING: TEMPLATE with its @OPTIONS@ line as op_options writes it.
proc ::power_blocks::deck {template setting} {
    set out {}
    foreach line [split $template \n] {
        lappend out [expr {$line eq "@OPTIONS@" ? [::avrin::fixture::op_options $setting] : $line}]
    }
    return [join $out \n]
}

# FIGURES (a dict of the run's "name = number" lines) as "name = value" lines in the deck's order; a
# figure missing is an error (LOG names the run's log in the message).
proc ::power_blocks::report {figures log} {
    set lines {}
    foreach n [names] {
        if {![dict exists $figures $n]} { error "power_blocks: the run printed no $n (see $log)" }
        lappend lines "$n = [dict get $figures $n]"
    }
    return [join $lines \n]
}

proc ::power_blocks::main {argv} {
    if {[llength $argv] > 2} { error "usage: power_blocks.tcl ?CORNER? ?WIRE?" }
    lassign $argv corner wire
    if {$corner eq ""} { set corner tt }
    if {$wire eq ""} { set wire 1 }
    set root [file normalize [file join [file dirname [info script]] .. ..]]
    foreach lib {ngspice measure fixture} { source [file join $root benches lib $lib.tcl] }
    set dir [file join $root build unit power_blocks-$corner]
    source [file join $root benches lib unit_folder.tcl]
    ::avrin::unit::folder $root $dir $corner $wire
    set fh [open [file join $root benches unit power_blocks.sp]]; set text [read $fh]; close $fh
    set template [template $text $root $dir]
    # ngspice reads .spiceinit from the folder it runs in
    set here [pwd]
    cd $dir
    set status [catch {::avrin::fixture::run_shunted $dir power_blocks [list ::power_blocks::deck $template] {} ::avrin::ng::run {free}} figures]
    cd $here
    if {$status} { error "power_blocks: $figures" }
    puts [report $figures [file join $dir power_blocks.log]]
    puts "operating_point = $::avrin::fixture::served (a finding run with a node shunt; no shunt in the run)"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::power_blocks::main $argv} msg]} {
        puts stderr $msg
        exit 1
    }
}
