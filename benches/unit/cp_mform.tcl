# The pump's and the bias's arrays in both forms: one instance of multiplicity m = n (the product's
# netlists, which every nominal bench simulates) against its n unit instances as benches/lib/mismatch.tcl
# writes them for the mismatch runs, here with offsets so small that they are nil (sigma 1e-12 V).
# The two must give the same currents: within 0.1 % each.
#
# Circuit: one bias_cgm (en high) feeding two copies of the pump, XU with up held (its source current
# into out) and XD with dn held (its sink current), each output held by a source; the bias's users are
# a unit nmos_lvt (l=40n, 1 fin) on vbn with its drain at 0.18 V and a unit pmos_lvt on vbp with its
# drain at vdd - 0.25 V (the drain levels of bias_mc.sp's users). DC operating points with the outputs
# at 0.15 V, mid rail and vdd - 0.15 V (one DC sweep of three points).
#
# Usage (from the repository root, after `make all`):  tclsh benches/unit/cp_mform.tcl ?-corner tt?
# Writes build/unit/cp_mform-CORNER/ (mform.sp, units.sp with units_net.spice and units_table.txt, logs)
# and prints each figure in both forms and their difference; exit 1 when a run fails, a figure is
# missing, the unit form still holds an m > 1 or the two forms differ by more than 0.1 %.

namespace eval ::cp_mform {
    # the figures the deck prints, each "mform NAME = VALUE"
    variable names {iup_lo_ua iup_mid_ua iup_hi_ua idn_lo_ua idn_mid_ua idn_hi_ua ivbn_unit_ua ivbp_unit_ua vbn_v vbp_v vmid_v}
    variable tol 1e-3
}

proc ::cp_mform::deck {root} {
    return [join [list "* cp_mform: the pump's DC currents and the bias's unit currents" \
        ".include corner.spice" \
        ".include $root/build/netlists/bias_cgm.spice" \
        ".include $root/build/netlists/charge_pump.spice" \
        ".options method=trap reltol=1e-6" \
        "Vdd vdd 0 {vdd}" \
        "XB vdd vbn vbp vmid vcm vdd 0 bias_cgm" \
        "Vhi hi 0 {vdd}" \
        "Vlo lo 0 0" \
        "XU hi lo lo hi vbn vbp ou vdd 0 charge_pump" \
        "XD lo hi hi lo vbn vbp od vdd 0 charge_pump" \
        "Vo o 0 0.35" \
        "Vau o ou 0" \
        "Vad od o 0" \
        "Vdn dn 0 0.18" \
        "Nun dn vbn 0 0 nmos_lvt l=40n nfin=1 asej='1 *9.18e-16' adej='1 *9.18e-16' psej='1 *5.4e-08+6.8e-08' pdej='1 *5.4e-08+6.8e-08'" \
        "Vdp dp 0 {vdd - 0.25}" \
        "Nup dp vbp vdd vdd pmos_lvt l=40n nfin=1 asej='1 *9.18e-16' adej='1 *9.18e-16' psej='1 *5.4e-08+6.8e-08' pdej='1 *5.4e-08+6.8e-08'" \
        ".control" \
        "op" \
        "let a = -i(vdn)*1e6" \
        "let b = i(vdp)*1e6" \
        "echo \"mform ivbn_unit_ua = \$&a\"" \
        "echo \"mform ivbp_unit_ua = \$&b\"" \
        "echo \"mform vbn_v = \$&v(vbn)\"" \
        "echo \"mform vbp_v = \$&v(vbp)\"" \
        "echo \"mform vmid_v = \$&v(vmid)\"" \
        "let vhi = v(vdd) - 0.15" \
        "let vst = (vhi - 0.15)/2" \
        "dc vo 0.15 \$&vhi \$&vst" \
        "let iup = -i(vau)*1e6" \
        "let idn = -i(vad)*1e6" \
        "let u0 = iup\[0\]" "let u1 = iup\[1\]" "let u2 = iup\[2\]" \
        "let d0 = idn\[0\]" "let d1 = idn\[1\]" "let d2 = idn\[2\]" \
        "echo \"mform iup_lo_ua = \$&u0\"" "echo \"mform iup_mid_ua = \$&u1\"" "echo \"mform iup_hi_ua = \$&u2\"" \
        "echo \"mform idn_lo_ua = \$&d0\"" "echo \"mform idn_mid_ua = \$&d1\"" "echo \"mform idn_hi_ua = \$&d2\"" \
        ".endc" ".end"] \n]\n
}

# The figures of log TEXT: a dict name -> value; each of the names once, a number.
proc ::cp_mform::parse {text} {
    variable names
    set got [dict create]
    foreach line [split $text \n] {
        if {![string match "mform *" $line]} continue
        if {![regexp {^mform (\w+) = (\S+)\s*$} $line -> k v] || ![string is double -strict $v]} { error "cp_mform: garbled line: $line" }
        if {[dict exists $got $k]} { error "cp_mform: $k printed twice" }
        dict set got $k $v
    }
    foreach k $names { if {![dict exists $got $k]} { error "cp_mform: no figure $k" } }
    return $got
}

# The relative difference of each figure of B against A: a dict name -> (b - a)/|a|; a zero in A is an error.
proc ::cp_mform::compare {a b} {
    variable names
    set out [dict create]
    foreach k $names {
        set x [dict get $a $k]
        if {$x == 0} { error "cp_mform: $k is 0 in the m-form" }
        dict set out $k [expr {([dict get $b $k] - $x) / abs($x)}]
    }
    return $out
}

# The largest |difference| of DIFFS (from compare) and its figure: {NAME VALUE}; an error when it is
# over TOL (a fraction) or not a number.
proc ::cp_mform::judge {diffs tol} {
    set worst -1.0
    set at ""
    dict for {k x} $diffs {
        if {![string is double -strict $x]} { error "cp_mform: $k: not a number: '$x'" }
        if {abs($x) > $worst} { set worst [expr {abs($x)}]; set at $k }
    }
    if {$at eq ""} { error "cp_mform: no figures to judge" }
    if {$worst > $tol} { error "cp_mform: the two forms differ by [format %.3g [expr {100 * $worst}]] % at $at (limit [expr {100 * $tol}] %)" }
    return [list $at $worst]
}

proc ::cp_mform::run {dir name} {
    set t [catch {exec sh -c "cd '$dir' && ngspice -b $name.sp > $name.log 2>&1"} msg]
    set fh [open [file join $dir $name.log]]; set log [read $fh]; close $fh
    if {$t || [regexp -line {^(Error|ERROR)|Timestep too small|simulation\(s\) aborted} $log]} {
        error "cp_mform: ngspice failed on $name.sp (see [file join $dir $name.log])"
    }
    return [parse $log]
}

proc ::cp_mform::main {argv} {
    variable names
    variable tol
    set opt [dict create -corner tt]
    foreach {k v} $argv {
        if {![dict exists $opt $k]} { error "cp_mform: unknown option $k (known: [dict keys $opt])" }
        dict set opt $k $v
    }
    set root [file normalize [file join [file dirname [info script]] .. ..]]
    source [file join $root benches lib mismatch.tcl]
    set corner [dict get $opt -corner]
    set dir [file join $root build unit cp_mform-$corner]
    source [file join $root benches lib unit_folder.tcl]
    ::avrin::unit::folder $root $dir $corner 1
    set text [deck $root]
    set fh [open [file join $dir mform.sp] w]; puts -nonewline $fh $text; close $fh
    # the unit form: the writer's expansion, seed 1, offsets of 1e-12 V sigma (nil)
    set here [pwd]
    cd $dir
    set r [::avrin::mismatch::apply $text 1 1e-12 [file join $dir units_net.spice] [file join $dir units_table.txt]]
    cd $here
    set fh [open [file join $dir units.sp] w]; puts -nonewline $fh [dict get $r deck]; close $fh
    set fh [open [file join $dir units_net.spice]]; set net [read $fh]; close $fh
    foreach line [split $net \n] {
        if {[regexp -nocase {^n\S*\s.*\sm=(\d+)} $line -> m] && $m != 1} { error "cp_mform: the unit form still holds m=$m: $line" }
    }
    set a [run $dir mform]
    set b [run $dir units]
    set d [compare $a $b]
    puts "corner = $corner"
    puts "units_in_unit_form = [dict get $r count]"
    foreach k $names {
        set x [dict get $d $k]
        puts [format "%-14s m-form %12.6g  units %12.6g  diff %+.2e %%" $k [dict get $a $k] [dict get $b $k] [expr {100 * $x}]]
    }
    lassign [judge $d $tol] at worst
    puts "worst_diff_pct = [format %.2e [expr {100 * $worst}]] ($at)"
    puts "cp_mform: the two forms agree within [expr {100 * $tol}] %"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::cp_mform::main $argv} msg]} {
        puts stderr $msg
        exit 1
    }
}
