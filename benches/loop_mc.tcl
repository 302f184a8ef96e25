#!/usr/bin/env tclsh
# The mismatch bench (loop_mc): the whole transistor PLL of the loop bench at N = 16, at five fixed
# seeds of threshold mismatch, each transistor instance offset by its own draw of a 15 mV sigma
# Gaussian (benches/lib/mismatch.tcl), the static phase error judged at each.
#
# It runs under the sign-off at tt (signoff sim signoff/avrin.toml loop_mc --corner tt). The steps:
#   1. Band and preset control voltage as the loop bench finds them (benches/loop.tcl steps 1 and 2),
#      once, on the nominal oscillator fixture (no mismatch), and the reference path's delay: the
#      logic's calibration and the preset are the same for every seed, as on a wafer the preset is one
#      code and the loop absorbs each die's offsets.
#   2. Each seed in a process of its own (this script with --seed), side by side, one ngspice run each,
#      in SIGNOFF_DIR/seed_K: the mismatch netlist of that seed (the deck's own .include of it; its
#      second line states the seed and sigma; mismatch_table.txt lists every instance's offset), the
#      pre-run (benches/lib/pll_run.tcl's pre_run: the divided clock's first edges, hold high), and the
#      main run from the preset with NO phase step: the reference's first edge is placed on a divided
#      edge at the PFD's inputs, so what the loop settles to is the offset that mismatch leaves. The
#      run goes in steps until settled (SETTLE_RUN cycles in a row within SETTLE_TOL) and then WINDOW
#      judged cycles, or a cycle slip (the run ends there), or SETTLE_NS and WINDOW cycles at most (the
#      loop bench's rule and numbers, pll_run.tcl).
#   3. The seeds gathered: each seed's figures, and the worst.
# Figures: static_phase_ps (the worst over the seeds of |mean phase error| at the PFD's inputs over the
# judged cycles), and for each seed K: static_phase_ps_sK, wander_ps_sK (peak to peak over the judged
# cycles), spur_dbc_sK (reference spur from clk_out's phase modulation), fout_ppm_sK, run_end_sK
# (1 settled, 2 lost, 0 neither by SETTLE_NS), settle_ns_sK or lost_ns_sK, vctrl_shift_mv_sK (vctrl at
# the judged window's end against the preset: where mismatch moved the lock point), first_error_ps_sK,
# transistors_sK (instances given an offset), sim_ns_sK and cpu_s_sK; seeds (their count), and cpu_s
# (the bench's CPU time, its seed processes and their ngspice runs included). A seed that fails to
# simulate fails the bench (exit 1) after the others are printed; no worst is printed then.
#
# While designing, AVRIN_MC_SEEDS may name fewer seeds (never in a sign-off run, which leaves it
# empty; the bench then says so), and AVRIN_SETTLE_NS a shorter longest run, as for the loop bench.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib ngspice.tcl]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib fixture.tcl]
source [file join $root benches lib pll_run.tcl]
source [file join $root benches lib mismatch.tcl]

# ---- Stimulus: benches/lib/pll_run.tcl's, with no phase step ----
set PHASE_STEP 0.0            ;# the reference's first edge on a divided edge at the PFD's inputs, s
set SIGMA      0.015          ;# threshold offset, one draw a transistor instance, V (the specification's 15 mV)
set SEEDS      {1 2 3 4 5}    ;# the fixed seeds

set corner [::avrin::ng::env]
set dir    [dict get $corner dir]
set vdd    [dict get $corner vdd]
set ftarget [expr {2 * $M * $FREF}]
set tref [expr {1.0 / $FREF}]

# ---- one seed: its own process ----
# The deck of pll_deck with seed SEED's mismatch: the netlist (the same for a seed whichever deck asks)
# in the seed's folder.
proc mc_deck {seed args} {
    global dir SIGMA
    set r [::avrin::mismatch::apply [pll_deck {*}$args] $seed $SIGMA \
               [file join $dir mismatch_net.spice] [file join $dir mismatch_table.txt]]
    set ::transistors [dict get $r count]
    return [dict get $r deck]
}

proc run_seed {seed} {
    global dir vdd tref vpre path PHASE_STEP WINDOW SETTLE_NS SETTLE_TOL SETTLE_RUN FREF ftarget
    set cpu0 [::avrin::ng::cpu_s]
    set pre [pre_run pll_pre $vpre [list mc_deck $seed]]
    set t0 [dict get $pre t0]
    set thold [dict get $pre thold]
    puts "transistors = $::transistors"
    puts "hold_ns = [expr {$thold * 1e9}]"
    puts "first_fb_ns = [expr {[dict get $pre first] * 1e9}]"
    set run [main_run $vpre $t0 $thold [list mc_deck $seed]]
    set verdict [dict get $run verdict]
    puts "run_end = [dict get {settling 0 settled 1 lost 2} [dict get $verdict state]]"
    set wave [::avrin::meas::read_wrdata [dict get $run data]]
    set time [dict get $wave time]
    set judge [judged_cycles $wave $verdict]
    set pairs [dict get $judge pairs]
    set errors [dict get $judge errors]
    set judged [dict get $judge judged]
    set tw0 [dict get $judge tw0]
    set tw1 [dict get $judge tw1]
    set fh [open [file join $dir loop_phase.csv] w]
    puts $fh "t_ref_s,phase_error_s"
    foreach pair $pairs { puts $fh [join $pair ,] }
    close $fh
    puts "first_error_ps = [expr {[lindex $pairs 0 1] * 1e12}]"
    if {[dict get $verdict state] eq "settled"} {
        puts "settle_ns = [expr {([lindex $pairs [dict get $verdict index] 0] - $t0) * 1e9}]"
    } elseif {[dict get $verdict state] eq "lost"} {
        puts "lost_ns = [expr {([lindex $pairs [dict get $verdict index] 0] - $t0) * 1e9}]"
        puts "note: the divided clock slipped a cycle [expr {round(([lindex $pairs [dict get $verdict index] 0] - $t0) * 1e9)}] ns after the start: the loop did not hold lock; the run ended there"
    } else {
        puts "note: the phase error never stayed within [expr {$SETTLE_TOL * 1e12}] ps peak to peak for $SETTLE_RUN cycles in $SETTLE_NS ns"
    }
    set out_rise [::avrin::meas::edges $time [dict get $wave v(clk_out)] [expr {$vdd / 2}] rise]
    puts "judged_cycles = $judged"
    puts "static_phase_ps = [expr {[::avrin::meas::static_phase $errors $judged] * 1e12}]"
    puts "wander_ps = [expr {[::avrin::meas::wander $errors $judged] * 1e12}]"
    puts "spur_dbc = [::avrin::meas::spur_dbc $out_rise $tw0 $tw1 $FREF $ftarget]"
    puts "fout_ppm = [::avrin::meas::fout_ppm $out_rise $tw0 $tw1 $ftarget]"
    puts "vctrl_shift_mv = [expr {([::avrin::meas::sample_at $time [dict get $wave v(xpll.vctrl)] $tw1] - $vpre) * 1e3}]"
    puts "sim_ns = [expr {[lindex $time end] * 1e9}]"
    puts "cpu_s = [expr {[::avrin::ng::cpu_s] - $cpu0}]"
}

if {[lindex $argv 0] eq "--seed"} {
    if {[llength $argv] != 8} { error "usage: loop_mc.tcl --seed K --band B --vpre V --path S" }
    set opts [dict create {*}[lrange $argv 0 end]]
    set seed [dict get $opts --seed]
    set band [dict get $opts --band]
    set vpre [dict get $opts --vpre]
    set path [dict get $opts --path]
    run_seed $seed
    exit 0
}

# ---- 1: band, preset and the reference path, nominal ----
set cpu_start [::avrin::ng::cpu_s]
set seeds $SEEDS
if {[info exists ::env(AVRIN_MC_SEEDS)] && $::env(AVRIN_MC_SEEDS) ne ""} {
    set seeds $::env(AVRIN_MC_SEEDS)
    puts "note: the seeds are the ones AVRIN_MC_SEEDS names ($seeds), not the bench's $SEEDS"
}
set search [::avrin::fixture::band_search $corner $ftarget]
set band [dict get $search band]
set preset [::avrin::fixture::preset_vctrl $corner $band $ftarget [dict get $search vmid] [dict get $search f_hz]]
set vpre [dict get $preset vctrl]
set path [::avrin::fixture::reference_path_delay $corner]
puts "band = $band"
puts "vpre = $vpre"
puts "preset_check_ppm = [expr {([dict get $preset f_check] / $ftarget - 1) * 1e6}]"
puts "preset_cpu_s = [expr {[::avrin::ng::cpu_s] - $cpu_start}]"

# ---- 2: the seeds side by side, one process (and one ngspice run) each ----
set chans {}
foreach seed $seeds {
    set sdir [file join $dir seed_$seed]
    file mkdir $sdir
    set ::env(SIGNOFF_DIR) $sdir
    # its output through a pipe (a few kB, well inside the pipe's buffer while it waits to be read)
    dict set chans $seed [open "|[list [info nameofexecutable] [file normalize [info script]] --seed $seed --band $band --vpre $vpre --path $path] 2>@1" r]
}
set ::env(SIGNOFF_DIR) $dir

# ---- 3: gathered ----
set failed {}
set static [dict create]
dict for {seed ch} $chans {
    set text [read $ch]
    if {[catch {close $ch} message]} { lappend failed $seed }
    set log [file join $dir seed_$seed seed.log]
    set fh [open $log w]; puts -nonewline $fh $text; close $fh
    set figs [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([a-z_]+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set figs $name $value
        } elseif {[regexp {^note: (.*)$} $line -> note]} {
            puts "note: seed $seed: $note"
        }
    }
    foreach name {static_phase_ps wander_ps spur_dbc fout_ppm run_end settle_ns lost_ns vctrl_shift_mv first_error_ps transistors sim_ns cpu_s} {
        if {[dict exists $figs $name]} { puts "${name}_s$seed = [dict get $figs $name]" }
    }
    if {$seed in $failed} {
        # the error's message: the line before Tcl's trace, else the log's last line
        if {![regexp {([^\n]*)\n\s*while executing} $text -> why]} { set why [lindex [split [string trim $text] \n] end] }
        puts "note: seed $seed failed: $why ([string map {\n { }} $message]; see [file join seed_$seed seed.log])"
    } elseif {![dict exists $figs static_phase_ps]} {
        lappend failed $seed
        puts "note: seed $seed printed no static_phase_ps"
    } else {
        dict set static $seed [dict get $figs static_phase_ps]
    }
}
puts "seeds = [llength $seeds]"
puts "note: seeds [join $seeds { }], threshold offsets of [expr {$SIGMA * 1e3}] mV sigma on every transistor instance"
puts "cpu_s = [expr {[::avrin::ng::cpu_s] - $cpu_start}]"
if {[llength $failed]} {
    puts "note: seed(s) [join $failed { }] did not simulate: the bench fails, and prints no worst"
    exit 1
}
lassign [::avrin::mismatch::worst $static] worst at
puts "static_phase_ps = $worst"
puts "note: the worst static phase is seed $at's"
