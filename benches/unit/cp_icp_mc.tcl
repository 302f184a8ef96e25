# The pump's DC currents under mismatch, in the mismatch bench's own form: for each of a list of fixed
# seeds the bench's pump deck (::avrin::mmb::icp_deck: bias_cgm first, the charge pump second, its pin
# held at VLOCK from vdd through vmeas; up held on, then dn held on, DC operating points) with every
# transistor unit's offset drawn as the bench draws it (::avrin::mismatch::apply_aside, SIGMA 15 mV, the
# seed's own Gaussian in the deck's instance order), so that seeds 1 to 20 give the currents that the
# mismatch bench's icp deck gives on the same circuits (its shunt aside: these runs carry none).
# Seed 0 is the nominal (no offsets), against which each seed's up and down currents are judged.
#
# -only PATTERNS keeps the offsets of the units whose instance path matches one of the glob patterns
# (xbias.*, xcp.n1_*, ...; case-insensitive) and sets every other unit's to 0: a seed's draws split
# by parts of the circuit, with the same draws on the parts kept.
#
# Usage (from the repository root, after `make netlists`):
#   tclsh benches/unit/cp_icp_mc.tcl ?-corner tt? ?-seeds 1-20? ?-jobs 3? ?-vlock V? ?-only PATTERNS? ?-tag NAME?
# Writes build/unit/cp_icp_mc-CORNER[-TAG]/ (the netlist, each seed's deck, table, log; cp_icp_mc.csv)
# and prints a line a seed and then: icp_up_nominal_ua, icp_dn_nominal_ua, up_sigma_pct and
# dn_sigma_pct (sample standard deviation of I / I_nominal - 1 over the seeds other than 0), up_mean_pct,
# dn_mean_pct, worst_pct with its seed and direction (the largest |I / I_nominal - 1|, the bench's
# icp_dev_pct), units, cpu_s. Exit 1 when a run fails or a figure is missing.

namespace eval ::cp_icp_mc {
    # the lock point of the mismatch bench at tt (band 11, 0.3252 V in the .ci/run of d4e15a0), and
    # cp_lock_op.sp's at ss_hot and ff_cold (the oscillator bench's N = 16 lock points in that run)
    variable vlock {tt 0.3252 ss_hot 0.2926 ff_cold 0.4041}
}

# The figures of one seed's log TEXT: {up A dn A off A}. Each of icp_up_a, icp_dn_a, icp_off_a must be
# printed once ("name = number"); a garbled or missing one is an error.
proc ::cp_icp_mc::parse {text} {
    set got [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(icp_(?:up|dn|off)_a)\s*=\s*(.*?)\s*$} $line -> k v]} continue
        if {![string is double -strict $v]} { error "cp_icp_mc: garbled line: $line" }
        if {[dict exists $got $k]} { error "cp_icp_mc: $k printed twice" }
        dict set got $k $v
    }
    foreach k {icp_up_a icp_dn_a icp_off_a} { if {![dict exists $got $k]} { error "cp_icp_mc: no figure $k" } }
    return [dict create up [dict get $got icp_up_a] dn [dict get $got icp_dn_a] off [dict get $got icp_off_a]]
}

# The deviations of SEEDS (a dict seed -> {up A dn A ...}) from NOMINAL ({up A dn A}), in %, and their
# statistics: {up_mean up_sigma dn_mean dn_sigma worst W worst_seed S worst_dir up|dn n N}; sigma is the
# sample standard deviation (at least two seeds). A current that is not a positive number is an error.
proc ::cp_icp_mc::stats {nominal seeds} {
    set n [dict size $seeds]
    if {$n < 2} { error "cp_icp_mc: need at least two seeds for a spread, got $n" }
    set out [dict create n $n worst -1.0 worst_seed "" worst_dir ""]
    foreach dir {up dn} {
        set i0 [dict get $nominal $dir]
        if {![string is double -strict $i0] || !($i0 > 0)} { error "cp_icp_mc: the nominal $dir current is not positive: '$i0'" }
        set devs {}
        dict for {s cur} $seeds {
            set v [dict get $cur $dir]
            if {![string is double -strict $v] || !($v > 0)} { error "cp_icp_mc: seed $s: the $dir current is not positive: '$v'" }
            set d [expr {100.0 * ($v / $i0 - 1.0)}]
            lappend devs $d
            if {abs($d) > [dict get $out worst]} { dict set out worst [expr {abs($d)}]; dict set out worst_seed $s; dict set out worst_dir $dir }
        }
        set mean [expr {[tcl::mathop::+ {*}$devs] / double($n)}]
        set ss 0.0
        foreach d $devs { set ss [expr {$ss + ($d - $mean) ** 2}] }
        dict set out ${dir}_mean $mean
        dict set out ${dir}_sigma [expr {sqrt($ss / ($n - 1))}]
    }
    return $out
}

# The instance path of each copy of a flattened netlist, from its TABLE text (mismatch.tcl's: "path
# model dvth delvtrand" a line): a dict copy-name suffix -> path prefix (xbias -> "__xbias").
# Then keep_only NET TABLE PATTERNS: the netlist NET with the delvtrand of every unit whose path matches
# none of PATTERNS set to 0; returns {text T kept K zeroed Z}. A unit line whose path can't be found is
# an error.
proc ::cp_icp_mc::keep_only {net table patterns} {
    set prefixes [dict create]
    foreach line [split $table \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        set path [lindex $line 0]
        set at [string last . $path]
        if {$at >= 0} { dict set prefixes [string tolower "__[string map {. _} [string range $path 0 [expr {$at - 1}]]]"] [string range $path 0 [expr {$at - 1}]] }
    }
    set out {}
    set cur ""
    set kept 0; set zeroed 0
    foreach line [split $net \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set cur ""
            set low [string tolower $name]
            dict for {suffix prefix} $prefixes { if {[string match "*$suffix" $low]} { set cur $prefix } }
        } elseif {[regexp -nocase {^\s*\.ends\M} $line]} {
            set cur ""
        }
        if {[regexp -nocase {^\s*(n\S*)\s.*\mdelvtrand=(\S+)} $line -> unit v]} {
            if {$cur eq ""} { error "cp_icp_mc: the unit $unit lies in no subcircuit copy of the table" }
            set path [string tolower "$cur.$unit"]
            set keep 0
            foreach p $patterns { if {[string match -nocase $p $path]} { set keep 1 } }
            if {$keep} { incr kept } else {
                regsub -nocase {\mdelvtrand=\S+} $line {delvtrand=0} line
                incr zeroed
            }
        }
        lappend out $line
    }
    return [dict create text [join $out \n] kept $kept zeroed $zeroed]
}

# The .nodeset lines of an operating point's listing TEXT (ngspice's "print all": "name = value" a line):
# every node voltage (a name with no '#', which marks branch currents and the devices' own nodes); none
# is an error.
proc ::cp_icp_mc::nodeset_lines {text} {
    set out {}
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z0-9_.]+)\s*=\s*(\S+)\s*$} $line -> k v]} continue
        if {![string is double -strict $v] || [string match *#* $k]} continue
        lappend out ".nodeset v($k)=$v"
    }
    if {[llength $out] == 0} { error "cp_icp_mc: the nominal's operating point printed no node voltage" }
    return [join $out \n]
}

proc ::cp_icp_mc::main {argv} {
    variable vlock
    set opt [dict create -corner tt -seeds 1-20 -jobs 3 -vlock "" -only "" -tag ""]
    foreach {k v} $argv {
        if {![dict exists $opt $k]} { error "cp_icp_mc: unknown option $k (known: [dict keys $opt])" }
        dict set opt $k $v
    }
    set root [file normalize [file join [file dirname [info script]] .. ..]]
    foreach f {ngspice measure fixture mismatch mismatch_bench unit_folder} { source [file join $root benches lib $f.tcl] }
    source [file join $root benches unit cp_mc.tcl]
    set corner [dict get $opt -corner]
    set v [dict get $opt -vlock]
    if {$v eq ""} {
        if {![dict exists $vlock $corner]} { error "cp_icp_mc: no lock point for corner $corner: give -vlock" }
        set v [dict get $vlock $corner]
    }
    set tag [dict get $opt -tag]
    set dir [file join $root build unit cp_icp_mc-$corner[expr {$tag eq "" ? "" : "-$tag"}]]
    ::avrin::unit::folder $root $dir $corner 1
    set fh [open [file join $dir corner.spice]]; set hdr [read $fh]; close $fh
    if {![regexp {\.param vdd=(\S+)} $hdr -> vdd]} { error "cp_icp_mc: no vdd in the corner header" }
    # the bench's one netlist file: both cells' subcircuits
    set net ""
    foreach c {bias_cgm charge_pump} {
        set fh [open [file join $root build netlists $c.spice]]; append net [read $fh] \n; close $fh
    }
    set netfile [file join $dir cells.spice]
    set fh [open $netfile w]; puts -nonewline $fh $net; close $fh
    set cd [dict create header [file join $dir corner.spice] netlist $netfile vdd $vdd corner $corner dir $dir]
    set seeds [lsort -integer -unique [concat 0 [::cp_mc::seed_list [dict get $opt -seeds]]]]
    set rshunt none
    set opts [::avrin::fixture::op_options $rshunt]
    set count ""
    set here [pwd]
    cd $dir
    # the nominal's node voltages, as .nodeset of every seed's deck (the bench starts each seed's pump deck
    # from the nominal's too): seed 0's deck cut to its first operating point, every node printed
    set text [::avrin::mmb::icp_deck $cd $v "* cp_icp_mc: the nominal's operating point" $rshunt]
    regsub {\.control.*\.endc} $text ".control\nop\nprint all\n.endc" text
    set fh [open [file join $dir nominal_op.sp] w]; puts -nonewline $fh $text; close $fh
    catch {exec sh -c "cd '$dir' && ngspice -b nominal_op.sp > nominal_op.log 2>&1"}
    set fh [open [file join $dir nominal_op.log]]; set log [read $fh]; close $fh
    set fh [open [file join $dir nominal.nodeset] w]
    puts $fh [nodeset_lines $log]
    close $fh
    foreach s $seeds {
        set text [::avrin::mmb::icp_deck $cd $v "* cp_icp_mc: the mismatch bench's pump deck, seed $s" $rshunt]
        if {![regsub -line {^(\.control\M)} $text ".include [file join $dir nominal.nodeset]\n\\1" text]} { error "cp_icp_mc: the pump deck has no .control line" }
        if {$s > 0} {
            set r [::avrin::mismatch::apply_aside $text $opts $s $::avrin::mmb::SIGMA [file join $dir net_$s.spice] [file join $dir table_$s.txt]]
            set text [dict get $r deck]
            set count [dict get $r count]
            if {[dict get $opt -only] ne ""} {
                set fh [open [file join $dir net_$s.spice]]; set n [read $fh]; close $fh
                set fh [open [file join $dir table_$s.txt]]; set t [read $fh]; close $fh
                set k [keep_only $n $t [dict get $opt -only]]
                set fh [open [file join $dir net_$s.spice] w]; puts -nonewline $fh [dict get $k text]; close $fh
                set kept [dict get $k kept]
            }
        }
        set fh [open [file join $dir icp_$s.sp] w]; puts -nonewline $fh $text; close $fh
    }
    cd $here
    set failed [::cp_mc::run_chains $dir $seeds [dict get $opt -jobs] icp cp_icp_cpu]
    set cpu 0.0
    set got [dict create]
    foreach s $seeds {
        set log [file join $dir icp_$s.log]
        if {![file exists $log]} { lappend failed "seed $s: no log"; continue }
        set fh [open $log]; set t [read $fh]; close $fh
        if {[regexp -line {^(Error|ERROR)|Timestep too small|simulation\(s\) aborted|singular matrix} $t]} {
            lappend failed "seed $s: ngspice reported an error (see $log)"; continue
        }
        if {[regexp -line {^cp_icp_cpu (\S+) (\S+)$} $t -> u sy]} { set cpu [expr {$cpu + $u + $sy}] } else { lappend failed "seed $s: no CPU time" }
        if {[catch {parse $t} r]} { lappend failed "seed $s: $r"; continue }
        dict set got $s $r
    }
    if {[llength $failed]} { error "cp_icp_mc: [join $failed {; }]" }
    set nom [dict get $got 0]
    set others [dict remove $got 0]
    set st [stats $nom $others]
    set fh [open [file join $dir cp_icp_mc.csv] w]
    puts $fh "seed,up_ua,dn_ua,up_pct,dn_pct"
    dict for {s cur} $got {
        set u [expr {[dict get $cur up] * 1e6}]; set d [expr {[dict get $cur dn] * 1e6}]
        set up [expr {100 * ([dict get $cur up] / [dict get $nom up] - 1)}]; set dp [expr {100 * ([dict get $cur dn] / [dict get $nom dn] - 1)}]
        puts $fh [format "%d,%.4f,%.4f,%.3f,%.3f" $s $u $d $up $dp]
        puts [format "seed %2d  up %7.3f uA %+7.2f %%  dn %7.3f uA %+7.2f %%" $s $u $up $d $dp]
    }
    close $fh
    puts "corner = $corner"
    puts "vlock_v = $v"
    puts "units = $count"
    if {[dict get $opt -only] ne ""} { puts "only = [dict get $opt -only] ($kept units keep their offsets)" }
    puts "icp_up_nominal_ua = [format %.4f [expr {[dict get $nom up] * 1e6}]]"
    puts "icp_dn_nominal_ua = [format %.4f [expr {[dict get $nom dn] * 1e6}]]"
    puts "seeds_n = [dict get $st n]"
    foreach k {up_mean up_sigma dn_mean dn_sigma} { puts "${k}_pct = [format %.2f [dict get $st $k]]" }
    puts "worst_pct = [format %.2f [dict get $st worst]] (seed [dict get $st worst_seed], [dict get $st worst_dir])"
    puts "cpu_s = [format %.1f $cpu]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::cp_icp_mc::main $argv} msg]} {
        puts stderr $msg
        exit 1
    }
}
