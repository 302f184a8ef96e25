#!/usr/bin/env tclsh
# The mismatch bench (loop_mc): the whole transistor PLL of the loop bench at N = 16, at five fixed
# seeds of threshold mismatch, each transistor instance offset by its own draw of a 15 mV sigma
# Gaussian (benches/lib/mismatch.tcl), the static phase error judged at each.
#
# It runs at tt (`make loop_mc`: signoff sim on a copy of the configuration with benches/loop_mc.toml
# appended). The steps:
#   1. Each seed in a process of its own (this script with --seed), side by side, in SIGNOFF_DIR/seed_K:
#      a. the seed's netlist: the PLL deck (pll_run.tcl's pll_deck) flattened with that seed's offsets
#         (::avrin::mismatch::apply; mismatch_net.spice, its second line the seed and sigma, and
#         mismatch_table.txt with every instance's offset). It is the same whichever of the seed's PLL
#         decks writes it: one die;
#      b. the logic's band search, the preset control and the reference path's delay as the loop bench
#         finds them (::avrin::fixture::band_search, preset_vctrl, reference_path_delay), on fixture
#         decks run on that die's devices: each fixture deck's instances are renamed to the seed's copies
#         at their paths in the PLL deck (::avrin::mismatch::onto with FIXTURE_PATHS, the corner's
#         transform: the fixture's xbias is the PLL's xpll.xbias, its xroot the loop bench's xroot). As on
#         a wafer, where the logic calibrates each die and its preset lands where that die's ring makes
#         the target, each seed starts at its own band and lock point, so that what the loop settles to is
#         the offset that mismatch leaves, not the pull-in from another die's preset (from the nominal's
#         preset the seeds started up to 4.6 % off frequency and were still pulling in at 400 ns,
#         docs/failures/loop-mc-bias-collapse.md);
#      c. the main run as the loop bench makes it (pll_run.tcl's main_run_found: a pre-run finds the
#         divided clock's first edge after hold's fall, then the run in steps) from the seed's preset with
#         NO phase step: the reference's first edge reaches the PFD on that divided edge, the filter's
#         capacitors all at the preset. It runs until settled (SETTLE_RUN cycles in a row within
#         SETTLE_TOL, C1 drifting by DRIFT_TOL at most) and then WINDOW judged cycles, or a cycle slip (the
#         run ends there), or SETTLE_NS and WINDOW cycles at most (the loop bench's rule and numbers).
#      Its progress lines go to seed_K/progress.log.
#   2. Meanwhile, in the bench's own process, the nominal's band and preset (the same runs with no
#      offsets), against which each seed's are printed.
#   3. The seeds gathered: each seed's figures, and the worst.
# Figures: static_phase_ps (the worst over the seeds of |mean phase error| at the PFD's inputs over the
# judged cycles), and for each seed K: static_phase_ps_sK, wander_ps_sK (peak to peak over the judged
# cycles), spur_dbc_sK (reference spur from clk_out's phase modulation), fout_ppm_sK, run_end_sK
# (1 settled, 2 lost, 0 neither by SETTLE_NS), settle_ns_sK or lost_ns_sK, band_sK, vpre_sK (its preset
# control, V), vpre_shift_mv_sK (against the nominal's), preset_check_ppm_sK, path_ps_sK (its reference
# path), vctrl_shift_mv_sK (vctrl at the judged window's end against its preset), first_error_ps_sK,
# transistors_sK (units given an offset), fixture_cpu_s_sK, sim_ns_sK and cpu_s_sK; band_nominal,
# vpre_nominal, seeds (their count), and cpu_s (the bench's CPU time, its seed processes and their
# ngspice runs included). A seed that fails to simulate fails the bench (exit 1) after the others are
# printed; no worst is printed then.
#
# While designing, AVRIN_MC_SEEDS may name fewer seeds and AVRIN_SETTLE_NS a shorter longest run, as
# for the loop bench: under `signoff sim` alone (make loop_mc is one), the bench then saying so in its
# notes; under `signoff run` the bench stops at its start (benches/lib/overrides.tcl). A recorded run
# leaves both empty, which its notes show.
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
# The instances of the fixture's decks and their paths in the PLL deck (spice/pll.spice's instances under
# xpll; the loop bench's kit cells at the deck's top): a fixture run of a seed holds the PLL's own
# devices at those paths.
set FIXTURE_PATHS {
    xbias xpll.xbias  xvco xpll.xvco  xbo xpll.xbuf_out  xbd xpll.xbuf_div  xdiv xpll.xdiv
    xpfd xpll.xpfd  xroot xroot  xrefb1 xrefb1  xrefb2 xrefb2
}

# The deck of pll_deck with seed SEED's mismatch: the netlist (the same for a seed whichever deck asks)
# in the seed's folder.
# pll_deck's last argument is run_shunted's setting, whose options lines stand aside while the offsets
# are applied (a run's start, NAME.ic, is written after its deck).
proc mc_deck {seed args} {
    global dir SIGMA
    set r [::avrin::mismatch::apply_aside [pll_deck {*}$args] [::avrin::fixture::op_options [lindex $args end]] $seed $SIGMA \
               [file join $dir mismatch_net.spice] [file join $dir mismatch_table.txt]]
    set ::transistors [dict get $r count]
    return [dict get $r deck]
}
# A fixture deck TEXT (named NAME) on the seed's devices of NET.
proc seed_fixture {net text name} {
    return [::avrin::mismatch::onto $text $net $::FIXTURE_PATHS]
}

proc run_seed {seed} {
    global corner dir vdd tref band vpre path WINDOW SETTLE_NS SETTLE_TOL SETTLE_RUN DRIFT_TOL FREF ftarget
    set cpu0 [::avrin::ng::cpu_s]
    # a: the seed's netlist (a PLL deck of the seed writes it; nothing is run)
    mc_deck $seed $corner 0 0.35 {} {} 1e-9 steps none
    puts "transistors = $::transistors"
    # b: band, preset and reference path on the seed's devices
    set fcorner [dict replace $corner transform [list seed_fixture [file join $dir mismatch_net.spice]]]
    set search [::avrin::fixture::band_search $fcorner $ftarget]
    set band [dict get $search band]
    set preset [::avrin::fixture::preset_vctrl $fcorner $band $ftarget [dict get $search vmid] [dict get $search f_hz]]
    set vpre [dict get $preset vctrl]
    set path [::avrin::fixture::reference_path_delay $fcorner]
    puts "band = $band"
    puts "search_vmid = [dict get $search vmid]"
    puts "vpre = $vpre"
    puts "preset_check_ppm = [expr {([dict get $preset f_check] / $ftarget - 1) * 1e6}]"
    puts "kvco_ghz_per_v = [expr {[dict get $preset dfdv] / 1e9}]"
    puts "path_ps = [expr {$path * 1e12}]"
    puts "note: band search at vmid [format %.4f [dict get $search vmid]] V (code count ...): [dict get $search tried]"
    puts "fixture_cpu_s = [expr {[::avrin::ng::cpu_s] - $cpu0}]"
    # c: the main run from the seed's preset, no phase step
    set run [main_run_found [list $vpre] [list mc_deck $seed]]
    set verdict [dict get $run verdict]
    set t0 [dict get $run t0]
    puts "hold_ns = [expr {[dict get $run thold] * 1e9}]"
    puts "first_fb_ns = [expr {[dict get $run first] * 1e9}]"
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
        puts "note: the phase error never stayed within [expr {$SETTLE_TOL * 1e12}] ps peak to peak for $SETTLE_RUN cycles with C1 drifting by $DRIFT_TOL mV/us at most in $SETTLE_NS ns"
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
    if {[llength $argv] != 2} { error "usage: loop_mc.tcl --seed K" }
    run_seed [lindex $argv 1]
    exit 0
}

# ---- 1: the seeds side by side, one process (and one ngspice run at a time) each ----
set cpu_start [::avrin::ng::cpu_s]
# AVRIN_MC_SEEDS may name other seeds under `signoff sim` alone (benches/lib/overrides.tcl: elsewhere
# the bench stops at its start)
set seeds [::avrin::overrides::value AVRIN_MC_SEEDS $SEEDS]
if {$seeds ne $SEEDS} {
    puts "note: the seeds are the ones AVRIN_MC_SEEDS names ($seeds), not the bench's $SEEDS"
}
set chans {}
foreach seed $seeds {
    set sdir [file join $dir seed_$seed]
    file mkdir $sdir
    set ::env(SIGNOFF_DIR) $sdir
    # its figures through a pipe (a few kB, well inside the pipe's buffer while it waits to be read), its
    # progress lines (stderr) to a file
    dict set chans $seed [open "|[list [info nameofexecutable] [file normalize [info script]] --seed $seed] 2>[file join $sdir progress.log]" r]
}
set ::env(SIGNOFF_DIR) $dir

# ---- 2: the nominal's band and preset, meanwhile ----
set search [::avrin::fixture::band_search $corner $ftarget]
set band_nominal [dict get $search band]
set preset [::avrin::fixture::preset_vctrl $corner $band_nominal $ftarget [dict get $search vmid] [dict get $search f_hz]]
set vpre_nominal [dict get $preset vctrl]
puts "band_nominal = $band_nominal"
puts "vpre_nominal = $vpre_nominal"

# ---- 3: gathered ----
set failed {}
set static [dict create]
dict for {seed ch} $chans {
    set text [read $ch]
    if {[catch {close $ch} message]} { lappend failed $seed }
    set log [file join $dir seed_$seed seed.log]
    set fh [open $log w]; puts -nonewline $fh $text; close $fh
    set progress ""
    catch { set fh [open [file join $dir seed_$seed progress.log]]; set progress [read $fh]; close $fh }
    set figs [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([a-z_]+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set figs $name $value
        } elseif {[regexp {^note: (.*)$} $line -> note]} {
            puts "note: seed $seed: $note"
        }
    }
    foreach name {static_phase_ps wander_ps spur_dbc fout_ppm run_end settle_ns lost_ns band vpre preset_check_ppm path_ps vctrl_shift_mv first_error_ps transistors fixture_cpu_s sim_ns cpu_s} {
        if {[dict exists $figs $name]} { puts "${name}_s$seed = [dict get $figs $name]" }
    }
    if {[dict exists $figs vpre]} { puts "vpre_shift_mv_s$seed = [expr {([dict get $figs vpre] - $vpre_nominal) * 1e3}]" }
    if {$seed in $failed} {
        # the error's message: the line before Tcl's trace, else the log's last line
        if {![regexp {([^\n]*)\n\s*while executing} $progress -> why]} { set why [lindex [split [string trim $progress] \n] end] }
        puts "note: seed $seed failed: $why ([string map {\n { }} [string range $message 0 300]]; see [file join seed_$seed progress.log])"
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
