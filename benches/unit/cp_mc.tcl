# Charge pump and PFD under mismatch: the static phase error that each of a list of fixed seeds gives.
#
# A unit bench on benches/lib/mismatch.tcl, the loop_mc bench's netlist writer: for each seed the deck's
# netlists are flattened and every transistor instance of the deck (bias, PFD, pump) gets its own
# delvtrand from a seeded Gaussian of 15 mV sigma (the specification's mismatch, per instance whatever
# its size: n unit instances in parallel average to 15/sqrt(n) mV), with a table of the values beside
# the deck (mc_SEED.table). Seed 0 is the design with no offsets.
#
# Circuit: bias_cgm, the PFD and the pump. ref and fb are the same 250 MHz edge (through 500 Ohm,
# 20 ps edges) at 1, 5 and 9 ns, so the PFD gives its lock pulses: up and dn on together for the reset
# delay. out is held at a voltage (mid rail by default) by a source. The net charge a cycle is the
# integral of the pump's current into out over reference cycles 2 and 3 (3 ns to 11 ns), halved.
# Then ref rises at 13 ns and fb only at 14.6 ns: up alone, and the pump's own Icp is the mean current
# into out from 13.6 to 14.4 ns. The static phase error the loop would settle at is
#   spe = Q / Icp   (positive: net up charge, so the loop settles with fb early by spe)
#
# Usage (from the repository root, after `make all`):
#   tclsh benches/unit/cp_mc.tcl ?-corner tt? ?-seeds 0-20? ?-jobs 2? ?-vout V? ?-bias cell|ideal? ?-only PATTERNS? ?-tag NAME?
# -only PATTERNS keeps the offsets of the units whose instance path matches one of the glob patterns
# (cp_icp_mc.tcl's keep_only: xcp.n8, xcp.n8_*, ...; case-insensitive) and sets every other unit's to 0:
# one part's share of the static phase, with the same draws on it. A list that keeps no unit is an error.
# -tag NAME adds -NAME to the folder's name.
# -bias ideal holds vbn and vbp at the nominal bias's levels (sources), so that only the PFD's and the
# pump's transistors get offsets: the balance alone, without the bias's spread of Icp.
# Writes build/unit/cp_mc-CORNER[-ideal]/ (decks, tables, logs, cp_mc.csv) and prints, per seed and then:
#   spe_sigma_ps (sample standard deviation over the seeds other than 0), spe_mean_ps, spe_worst_ps
#   (largest |spe|) and its seed, spe_nominal_ps (seed 0), cpu_s. Exit 1 when a run fails or a figure
#   is missing.

namespace eval ::cp_mc {
    variable sigma 0.015
}

# The figures of the log TEXT for the seeds SEEDS: a dict seed -> {q_fc icp_ua spe_ps}. Each seed must
# print exactly one line "cp_mc seed S q_fc=Q icp_ua=I spe_ps=E" with numbers.
proc ::cp_mc::parse {text seeds} {
    set got [dict create]
    foreach line [split $text \n] {
        if {![string match "cp_mc seed *" $line]} continue
        if {![regexp {^cp_mc seed (\d+) q_fc=(\S+) icp_ua=(\S+) spe_ps=(\S+)\s*$} $line -> s q i e]} {
            error "cp_mc: garbled line: $line"
        }
        foreach v [list $q $i $e] {
            if {![string is double -strict $v]} { error "cp_mc: not a number in: $line" }
        }
        if {[dict exists $got $s]} { error "cp_mc: seed $s printed twice" }
        if {!($i > 0)} { error "cp_mc: seed $s: Icp $i uA is not positive" }
        dict set got $s [list $q $i $e]
    }
    foreach s $seeds {
        if {![dict exists $got $s]} { error "cp_mc: no figures for seed $s" }
    }
    return $got
}

# Mean, sample standard deviation, and the largest magnitude with its seed, of a dict seed -> value
# (at least two values).
proc ::cp_mc::stats {values} {
    set n [dict size $values]
    if {$n < 2} { error "cp_mc: need at least two values for a spread, got $n" }
    set sum 0.0
    set worst -1.0
    set wseed {}
    dict for {s v} $values {
        if {![string is double -strict $v]} { error "cp_mc: seed $s: not a number: '$v'" }
        set sum [expr {$sum + $v}]
        if {abs($v) > $worst} { set worst [expr {abs($v)}]; set wseed $s }
    }
    set mean [expr {$sum / $n}]
    set ss 0.0
    dict for {s v} $values { set ss [expr {$ss + ($v - $mean) ** 2}] }
    return [dict create mean $mean sigma [expr {sqrt($ss / ($n - 1))}] worst $worst worst_seed $wseed n $n]
}

# Seeds from "A-B" or "A,B,C" (or a mix).
proc ::cp_mc::seed_list {spec} {
    set out {}
    foreach part [split $spec ,] {
        if {[regexp {^(\d+)-(\d+)$} $part -> a b] && $a <= $b} {
            for {set i $a} {$i <= $b} {incr i} { lappend out $i }
        } elseif {[string is integer -strict $part] && $part >= 0} {
            lappend out $part
        } else {
            error "cp_mc: bad seed list '$spec'"
        }
    }
    return $out
}

# Run the decks PREFIX_SEED.sp of SEEDS in DIR, JOBS at once: the seeds dealt to the jobs in turn, each
# job one shell running its seeds' ngspice one after another (one thread each), each log PREFIX_SEED.log
# ending with the line "TAG USER SYSTEM" (its CPU seconds). Returns the shells' errors (empty when none).
proc ::cp_mc::run_chains {dir seeds jobs prefix tag} {
    if {![string is integer -strict $jobs] || $jobs < 1} { error "cp_mc: -jobs '$jobs' is not a count of at least 1" }
    set chains {}
    for {set j 0} {$j < $jobs} {incr j} { lappend chains {} }
    set i 0
    foreach s $seeds { set k [expr {$i % $jobs}]; lset chains $k [concat [lindex $chains $k] $s]; incr i }
    set runs {}
    foreach chain $chains {
        if {[llength $chain] == 0} continue
        set cmd "cd '$dir'"
        foreach s $chain { append cmd " && { /usr/bin/time -f '$tag %U %S' ngspice -b ${prefix}_$s.sp > ${prefix}_$s.log 2>&1 || true; }" }
        lappend runs [open "|sh -c {$cmd}" r]
    }
    set failed {}
    foreach ch $runs { if {[catch {close $ch} msg]} { lappend failed $msg } }
    return $failed
}

# The control lines that run one seed and print its figures: the net charge into out (the source
# Vout) over reference cycles 2 and 3 (3 ns to 11 ns, edges at 5 and 9 ns), a cycle's share of it, the
# up current alone (13.6 to 14.4 ns), and their ratio in ps.
proc ::cp_mc::measure_lines {seed} {
    # a step of 2 ps at most: seed 0 at tt gave -2.79 ps against -2.91 (1 ps) and -2.85 (0.5 ps)
    return [list "tran 0.5p 14.5n 0 2p" \
        "meas tran qint integ i(vout) from=3n to=11n" \
        "meas tran icpa avg i(vout) from=13.6n to=14.4n" \
        "let qfc = qint/2*1e15" \
        "let icpu = icpa*1e6" \
        "let spe = qint/2/icpa*1e12" \
        "echo \"cp_mc seed $seed q_fc=\$&qfc icp_ua=\$&icpu spe_ps=\$&spe\""]
}

# The deck of one seed before its offsets (mismatch.tcl's apply adds them): VDD the corner's supply
# in V, VOUT the output's level; BIAS empty (bias_cgm in the deck, with its offsets) or {VBN VBP}
# (ideal sources at those levels: the offsets on the PFD and the pump alone).
proc ::cp_mc::deck {root seed vdd vout {bias {}}} {
    set e 20e-12
    # ref: rising at 1, 5, 9, 13 ns, each high for 2 ns; fb: the same but its fourth edge at 14.6 ns
    set ref {0 0}
    set fb {0 0}
    foreach t {1e-9 5e-9 9e-9 13e-9} {
        lappend ref $t 0 [expr {$t + $e}] $vdd [expr {$t + 2e-9}] $vdd [expr {$t + 2e-9 + $e}] 0
    }
    foreach t {1e-9 5e-9 9e-9} {
        lappend fb $t 0 [expr {$t + $e}] $vdd [expr {$t + 2e-9}] $vdd [expr {$t + 2e-9 + $e}] 0
    }
    lappend fb 14.6e-9 0 [expr {14.6e-9 + $e}] $vdd
    set lines [list "* cp_mc: PFD and charge pump, seed $seed, out held at $vout V" \
        ".include corner.spice" \
        {*}[expr {$bias eq {} ? [list ".include $root/build/netlists/bias_cgm.spice"] : {}}] \
        ".include $root/build/netlists/pfd.spice" \
        ".include $root/build/netlists/charge_pump.spice" \
        ".options method=trap reltol=1e-4" \
        "Vdd vdd 0 {vdd}" \
        {*}[expr {$bias eq {} ? [list "XB vdd vbn vbp vmid vcm vdd 0 bias_cgm"] : [list "Vbn vbn 0 [lindex $bias 0]" "Vbp vbp 0 [lindex $bias 1]"]}] \
        "Vref refs 0 pwl([join $ref { }])" \
        "Vfb fbs 0 pwl([join $fb { }])" \
        "Rref refs ref 500" \
        "Rfb fbs fb 500" \
        "Vclr clr 0 0" \
        "XF ref fb clr up upb dn dnb wide vdd 0 pfd" \
        "Cw wide 0 1f" \
        "XP up upb dn dnb vbn vbp out vdd 0 charge_pump" \
        "Vout out 0 $vout" \
        ".control" {*}[measure_lines $seed] ".endc" ".end"]
    return [join $lines \n]\n
}

# -only: the seed's netlist file NETFILE rewritten with the offsets of the units that match none of
# PATTERNS set to 0 (::cp_icp_mc::keep_only, with the seed's table TABLEFILE); returns the units kept.
# Patterns that keep no unit are an error.
proc ::cp_mc::only_offsets {netfile tablefile patterns} {
    set fh [open $netfile]; set net [read $fh]; close $fh
    set fh [open $tablefile]; set table [read $fh]; close $fh
    set k [::cp_icp_mc::keep_only $net $table $patterns]
    if {[dict get $k kept] == 0} { error "cp_mc: -only $patterns keeps no unit" }
    set fh [open $netfile w]; puts -nonewline $fh [dict get $k text]; close $fh
    return [dict get $k kept]
}

proc ::cp_mc::main {argv} {
    variable sigma
    set opt [dict create -corner tt -seeds 0-20 -jobs 2 -vout mid -bias cell -only "" -tag ""]
    foreach {k v} $argv {
        if {![dict exists $opt $k]} { error "cp_mc: unknown option $k (known: [dict keys $opt])" }
        dict set opt $k $v
    }
    set root [file normalize [file join [file dirname [info script]] .. ..]]
    source [file join $root benches lib mismatch.tcl]
    set corner [dict get $opt -corner]
    set dir [file join $root build unit cp_mc-$corner[expr {[dict get $opt -bias] eq "ideal" ? "-ideal" : ""}][expr {[dict get $opt -tag] ne "" ? "-[dict get $opt -tag]" : ""}]]
    if {[dict get $opt -only] ne ""} { source [file join $root benches unit cp_icp_mc.tcl] }
    file mkdir $dir
    set hdr [exec python3 [file join $root scripts corner_header.py] $corner 1]
    set fh [open [file join $dir corner.spice] w]; puts $fh $hdr; close $fh
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set fh [open [file join $dir .spiceinit] w]
    puts $fh "set num_threads=1\nset ng_nomodcheck\nosdi $pdk/asap7/models/osdi/bsimcmg.osdi"
    close $fh
    if {![regexp {\.param vdd=(\S+)} $hdr -> vdd]} { error "cp_mc: no vdd in the corner header" }
    set vout [dict get $opt -vout]
    if {$vout eq "mid"} { set vout [expr {$vdd / 2.0}] }
    set seeds [seed_list [dict get $opt -seeds]]
    set jobs [dict get $opt -jobs]
    # -bias ideal: vbn and vbp from the nominal bias_cgm's operating point at this corner
    set bias {}
    switch -- [dict get $opt -bias] {
        cell {}
        ideal {
            set fh [open [file join $dir bias_op.sp] w]
            puts $fh "* cp_mc: the nominal bias's levels\n.include corner.spice\n.include $root/build/netlists/bias_cgm.spice\n.include $root/build/netlists/charge_pump.spice"
            puts $fh "Vdd vdd 0 {vdd}\nXB vdd vbn vbp vmid vcm vdd 0 bias_cgm\nXP 0 vdd 0 vdd vbn vbp o vdd 0 charge_pump\nVo o 0 $vout"
            puts $fh ".control\nop\necho \"cp_mc bias \$&v(vbn) \$&v(vbp)\"\n.endc\n.end"
            close $fh
            catch {exec sh -c "cd '$dir' && ngspice -b bias_op.sp 2>&1"} out
            if {![regexp -line {^cp_mc bias (\S+) (\S+)$} $out -> vbn vbp] || ![string is double -strict $vbn] || ![string is double -strict $vbp]} {
                error "cp_mc: the bias's operating point failed (see [file join $dir bias_op.sp])"
            }
            set bias [list $vbn $vbp]
        }
        default { error "cp_mc: -bias is cell or ideal" }
    }
    # the decks: mismatch.tcl reads the included netlists relative to the working directory
    set count ""
    set here [pwd]
    cd $dir
    foreach s $seeds {
        set text [deck $root $s $vdd $vout $bias]
        if {$s > 0} {
            set r [::avrin::mismatch::apply $text $s $sigma [file join $dir mc_$s.net] [file join $dir mc_$s.table]]
            set text [dict get $r deck]
            set count [dict get $r count]
            if {[dict get $opt -only] ne ""} {
                set count [only_offsets [file join $dir mc_$s.net] [file join $dir mc_$s.table] [dict get $opt -only]]
            }
        }
        set fh [open [file join $dir mc_$s.sp] w]; puts -nonewline $fh $text; close $fh
    }
    cd $here
    set t0 [clock milliseconds]
    set failed [run_chains $dir $seeds $jobs mc cp_mc_cpu]
    set text ""
    set cpu 0.0
    foreach s $seeds {
        set log [file join $dir mc_$s.log]
        if {![file exists $log]} { lappend failed "seed $s: no log"; continue }
        set fh [open $log]; set t [read $fh]; close $fh
        if {[regexp -line {^(Error|ERROR)|Timestep too small|simulation\(s\) aborted} $t]} {
            lappend failed "seed $s: ngspice reported an error (see $log)"
        }
        if {[regexp -line {^cp_mc_cpu (\S+) (\S+)$} $t -> u sy]} {
            set cpu [expr {$cpu + $u + $sy}]
        } else {
            lappend failed "seed $s: no CPU time (ngspice did not end?)"
        }
        append text $t
    }
    if {[llength $failed]} { error "cp_mc: [join $failed {; }]" }
    set got [parse $text $seeds]
    set fh [open [file join $dir cp_mc.csv] w]
    puts $fh "seed,q_fc,icp_ua,spe_ps"
    set spe [dict create]
    foreach s $seeds {
        lassign [dict get $got $s] q i e
        puts $fh "$s,$q,$i,$e"
        puts [format "seed %2d  q %8.4f fC  Icp %6.2f uA  spe %8.3f ps" $s $q $i $e]
        if {$s > 0} { dict set spe $s $e }
    }
    close $fh
    set st [stats $spe]
    puts "corner = $corner"
    puts "bias = [dict get $opt -bias] $bias"
    if {[dict get $opt -only] ne ""} { puts "only = [dict get $opt -only]" }
    puts "transistors_with_offsets = $count"
    puts "vout_v = $vout"
    if {[dict exists $got 0]} { puts "spe_nominal_ps = [lindex [dict get $got 0] 2]" }
    puts "seeds_n = [dict get $st n]"
    puts "spe_mean_ps = [format %.3f [dict get $st mean]]"
    puts "spe_sigma_ps = [format %.3f [dict get $st sigma]]"
    puts "spe_worst_ps = [format %.3f [dict get $st worst]]"
    puts "spe_worst_seed = [dict get $st worst_seed]"
    puts "cpu_s = [format %.1f $cpu]"
    puts "wall_s = [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::cp_mc::main $argv} msg]} {
        puts stderr $msg
        exit 1
    }
}
