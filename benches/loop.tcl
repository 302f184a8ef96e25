#!/usr/bin/env tclsh
# The loop bench: the whole transistor PLL at the ratio N = 2M (N = 16, M = 8, unless its one argument
# names another: `tclsh benches/loop.tcl [N]`, N = 10, 12, 14, 16 or 18), from a preset band, ratio and
# control voltage, with the reference stepped by a phase error, run until settled and then 32 reference
# cycles more, or until the divided clock slips a cycle. The sign-off's loop bench (signoff/avrin.toml)
# gives no argument; the sweep over every ratio (make ratios) names each in its own bench entry
# (benches/ratios.toml). Each ratio finds its own band (the search below, against N x 250 MHz), its own
# preset and its own start; the phase step is the same 100 ps at every ratio (below, PHASE_STEP).
#
# It runs under the sign-off (signoff sim signoff/avrin.toml loop --corner tt), which gives the corner's
# header (models, temperature, vdd, rscale, cscale, cwire) and the cells' netlists. The steps:
#   1. Band: the logic's band search (its rule and numbers, rtl/avrin_params.svh; benches/lib/fixture.tcl)
#      on the oscillator fixture (vco, bias, both out_buffers, the divider's input stage with the counter's
#      clock load: fixture.tcl's oscillator_deck, key divider) with vctrl held at the bias's
#      vmid, the logic's counts of divided edges computed from the fixture's frequencies; the runs side by
#      side, the code the search needs next with the two that may follow it (band_search_side).
#      Calibration failed is an error: the bench can't run.
#   2. Preset control voltage: fixture runs in that band at vmid and 0.1 V either side (those two side by
#      side, with the reference path's run), the parabola through them solved for N x 250 MHz, one more run
#      there (beside the pump's DC run) and a Newton step with the parabola's slope, a run there and a
#      second step with the secant's slope through those two (vpre): the last two read the frequency
#      over PRESET_CYCLES cycles from four edges, not 8 from one. The secant's slope is the oscillator's
#      gain at the lock point (kvco_ghz_per_v). Every run of the preset measures the creep of the bias's
#      slow outputs vbn and vcm after the ring's start (fixture.tcl's key slow), and the last two start
#      them where the runs before them show the running ring holds them (pll_run.tcl's slow_start_at);
#      so does the main run, from the last one's (vbn_start, vcm_start: docs/failures/loop-ff-cold-vbn-creep.md).
#   3. The start that leaves no slow tail: C2 and C3 at vpre, C1 at vpre + c1_start_mv, the offset that
#      cancels the step's slow mode (R1 C1 and the pump), from the pump's current at vpre (its DC run,
#      icp_ua: the mean of up and dn), the oscillator's gain and the loop filter as built (its values
#      read from the netlist, times rscale and cscale): benches/lib/pll_run.tcl's slow_mode_start, where
#      the formula is derived. For the step the pump must deliver the charge that lets the divided clock
#      gain PHASE_STEP back, and at the end all of that charge sits in C1; C1 starts that charge below the
#      lock point, so the step ends with C1 there and no charge to give back through R1.
#   4. The pre-run and the main run (pll_run.tcl's main_run_found): the whole PLL, its reference from an
#      edge source (25 ps edges) through a source resistance and two kit buffers, clk_out into a kit clock
#      buffer and a clock-root load, on supplies of their own. Both start with hold high, as the logic
#      holds it through the band search: the operating point with the PFD held clear (its clr) and the
#      filter's switches tying vctrl, the pump's node and C1's node n1 to vmid. Hold falls at 0.3 ns
#      (HOLD_MIN), as soon as the operating point is made: while high it drags vctrl and the pump's node
#      toward vmid, tens of mV from the preset, and C1 by a few tenths of a mV. The pre-run (the reference
#      low, pipe mode, halted every 0.25 ns) ends at the divided clock's first rising edge after hold's
#      fall, and measures C1's move up to the first reference edge at the PFD; the main run starts C1 that
#      far the other way (c1_pre_move_mv, c1_main_start_mv), so that C1 is at its start there; the main
#      run, the same deck from the same start, has its reference's first edge reach the PFD PHASE_STEP
#      ahead of that divided edge, so the loop's first comparison is of that pair from a clear PFD (no
#      .ic on the PFD; no divided edge between hold's fall and it). The main run goes in steps until
#      settled (SETTLE_RUN cycles in a row within SETTLE_TOL, C1 drifting by DRIFT_TOL at most over them)
#      and then WINDOW reference cycles more, which are judged; or until a cycle slip, where it ends; or
#      for SETTLE_NS and WINDOW cycles at most. Both keep only the vectors that the bench reads (.save).
# Figures, over the last 32 reference cycles (after a slip: over the cycles up to it, at most 32, which
# hold the slip): wander_ps (phase error peak to peak at the PFD's inputs), static_phase_ps (|mean| of
# that error), fout_ppm (clk_out against N x 250 MHz), spur_dbc (reference spur from clk_out's phase
# modulation), power_mw (the PLL's own supply), duty_error_pct (clk_out); beside them, the same window's
# charge balance: c1_drift_mv_per_us (C1's least-squares slope, sampled at the reference edges),
# static_phase_balance_ps (|the settled static phase| from the charge balance: the window's mean error
# less the filter's net charge a cycle (C1, C2, C3 times their drifts) over icp_ua; what the mean would be
# with the loop at rest) and tail_ps (the mean error less that balance, signed: the tail still in the
# window); also run_end (1 settled, 2 lost, 0 neither by SETTLE_NS), settle_ns or lost_ns, judged_cycles,
# band, vpre, preset_check_ppm (the fixture's run at the parabola's root against N x 250 MHz), hold_ns (hold's
# fall), pfd_start_state (0: up and dn stayed low from the start until the first reference edge reached
# the PFD; 1: up rose, 2: dn rose, 3: both), start_charge_mv (C1 against its start) and start_vctrl_mv
# (vctrl against vpre) when the first reference edge reaches the PFD: what hold did to the preset;
# first_error_ps (the first cycle's phase error, the step as the loop saw it), first_fb_ns, in_lock,
# pre_cpu_s and pre_ns (the pre-run's CPU and simulated time), sim_ns, cpu_s_per_ns (CPU time of the main run per simulated ns), main_cpu_s, fixture_cpu_s (band
# search, preset, reference path, pump: the runs before the pre-run) and bench_cpu_s (the whole bench,
# printed last).
#   5. The model beside the transistors: the blocks measured at this corner, where the loop runs, into a
#      parameter folder (benches/lib/model_blocks.tcl loop_params: the band's curve through the preset's
#      held runs, the PFD and pump as the loop drives them with the pump's pin at vpre, at this bench's
#      TMAX), then the behavioural loop without the logic (benches/lib/bhv_loop.tcl)
#      on the same step from the same start: the same band and ratio, C2 and C3 at the same vpre and C1 at
#      the main run's start (its hold switch on n1 then moves it as the transistors' does), hold falling
#      at the same time, the reference's first edge at the PFD at the same time and the divided clock's
#      first compared edge at the same offset from it (first_error_ps). It
#      prints model_error_pct: the largest gap, over every reference cycle of the transistor run's record,
#      between the two phase-error responses, as a share of PHASE_STEP (%), with the cycle where it falls
#      (model_error_at_ns, from the first reference edge at the PFD) and the model's own first error and
#      CPU time; loop_phase_model.csv and loop_vctrl_model.csv hold the model's response for the lock
#      plot. A loop that lost lock gets no model run beside it (the comparison of two step responses means
#      nothing there): the bench says so, and model_agreement has no figure.
# Progress goes to stderr as "[loop] ..." lines (their format: benches/lib/pll_run.tcl's head).
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib ngspice.tcl]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib fixture.tcl]
source [file join $root benches lib bhv_loop.tcl]
source [file join $root benches lib vco_ramp.tcl]
source [file join $root benches lib model_blocks.tcl]
# the stimulus, the PLL deck, the main run in steps and its verdict, the loop's arithmetic (shared with loop_mc)
source [file join $root benches lib pll_run.tcl]

# ---- The ratio: the bench's one parameter (pll_run.tcl's ratio_m: none given, N = 16) ----
set M [::avrin::loopm::ratio_m $argv]
# named where it was given (the sweep's runs), so that the sign-off's bench prints what it printed before
if {[llength $argv]} { puts "ratio_n = [expr {2 * $M}]" }
# the model's block runs at this ratio (the divider at M, its clock at N x 250 MHz; the pump's rows keyed
# by M), and the largest time step for it (5 ps at N = 16 and below)
::avrin::mblocks::set_ratio $M
set TMAX [::avrin::loopm::tmax_at $M]
# and the pre-run's longest search for the first divided edge (12 ns at N = 16 and above)
set FIND_MAX [::avrin::loopm::find_max_at $M]

# ---- Stimulus: benches/lib/pll_run.tcl's, and the phase step ----
# 100 ps: the slow mode's share grows with the step, and a smaller step settles sooner; model_agreement
# (the largest model-to-transistor gap as a share of the step) still resolves at it: the gaps met were
# 12 to 17 ps of the 300 ps step, a few percent of this one's limit of 20 %.
# At every ratio the same 100 ps, 1/40 of the reference period: the step is a phase step of the
# reference, which the loop sees at the PFD in seconds whatever N is. The same step gives the pump the
# same charge in its first cycles (Icp x 100 ps: 5.1 fC at the 51.1 uA of tt, N = 16, in the .ci/run of
# d4e15a0; 51.1 uA at N = 10 and 50.6 at N = 18, make ratios on 92f3142) and the control the same proportional
# kick (Icp R1 x 100 ps / 4 ns), and so the same excursion toward the control's ends at every ratio (a lock
# point near a band's end is what the sweep looks at); the same settling window (SETTLE_TOL, 10 ps, a
# tenth of it) and the same share for model_agreement (a share of the step) make settle_ns and the
# model's gap comparable from ratio to ratio. Held at a fixed share of the ring's period instead (0.4
# of it at 4 GHz), it would be 160 ps at N = 10 and 89 ps at N = 18: the first cycles' charge would
# change with N and the settling times would compare unlike steps.
set PHASE_STEP 100e-12        ;# the reference leads the divided clock by this at the first edge, s
# The preset's last two runs read the ring's frequency over this many cycles from four edges (fixture.tcl's
# key long): over the fixture's 8 the reading at ff_cold spread 767 ppm peak to peak with where its window
# fell on the divided edges' sawtooth against the time steps, over 48 from four edges 23 ppm (one 120 ns
# fixture run at ff_cold, band 7, read from 26 window starts: docs/failures/loop-ff-cold-vbn-creep.md);
# the loop's start wants the preset within about 0.07 mV (C1 then drifts under 0.3 mV/us at the slow
# mode's 260 ns), 50 ppm at ff_cold's 2.87 GHz/V
set PRESET_CYCLES 48

set corner [::avrin::ng::env]
set dir    [dict get $corner dir]
set vdd    [dict get $corner vdd]
set ftarget [expr {2 * $M * $FREF}]
set tref [expr {1.0 / $FREF}]
set cpu_bench0 [::avrin::ng::cpu_s]
set ::avrin::fixture::report [list apply {{text} { puts stderr "\[loop\] $text" }}]
foreach {v name} {rscale SIGNOFF_RSCALE cscale SIGNOFF_CSCALE} {
    if {![info exists ::env($name)]} { error "$name is not set: run this bench through the sign-off" }
    set $v [::avrin::meas::num $::env($name) $name]
}

# ---- 1 and 2: band and preset control voltage on the oscillator fixture (runs side by side) ----
set search [::avrin::fixture::band_search_side $corner $ftarget]
set band [dict get $search band]
puts "band = $band"
puts "search_vmid = [dict get $search vmid]"
puts "search_count = [dict get $search count]"
puts "note: band search at vmid [format %.4f [dict get $search vmid]] V, counts over [dict get $search window] reference cycles (code count ...): [dict get $search tried]; candidates k_lo [expr {[dict get $search k_lo] eq {} ? {none} : [dict get $search k_lo]}], k_hi [expr {[dict get $search k_hi] eq {} ? {none} : [dict get $search k_hi]}]; [dict get $search runs] fixture runs side by side"
# beside the preset's runs: the reference path (with its first two), the pump's DC currents (with its last)
set pcorner [dict replace $corner dir [file join $dir pump]]
file mkdir [dict get $pcorner dir]
# the bias's slow outputs (vbn, vcm): the preset's runs measure their creep; the run at the root starts
# them where the first two runs show the running ring holds them, and the main run where the root's shows
# it (pll_run.tcl's slow_start)
set taus [::avrin::loopm::slow_taus [dict get $corner netlist] $rscale $cscale]
set preset [::avrin::fixture::preset_vctrl_side $corner $band $ftarget [dict get $search vmid] [dict get $search f_hz] \
    [list [list ::avrin::fixture::reference_path_delay $corner]] \
    [list [list apply {{pcorner m} {
        source [file join $::root benches lib vco_ramp.tcl]
        source [file join $::root benches lib model_blocks.tcl]
        set ::avrin::mblocks::root $::root
        ::avrin::mblocks::set_ratio $m
        return [::avrin::mblocks::job_pump $pcorner]
    }} $pcorner $M]] \
    [list [dict keys $taus] [list ::avrin::loopm::slow_start_at $taus] $PRESET_CYCLES]]
set vpre [dict get $preset vctrl]
set path [lindex [dict get $preset extra] 0]
set pump_rows [dict get [lindex [dict get $preset last] 0] rows $M]
puts "vpre = $vpre"
puts "preset_check_ppm = [expr {([dict get $preset f_check] / $ftarget - 1) * 1e6}]"
puts "preset_check2_ppm = [expr {([dict get $preset f_check2] / $ftarget - 1) * 1e6}]"
set kvco [dict get $preset dfdv]
puts "kvco_ghz_per_v = [expr {$kvco / 1e9}]"
puts "note: the preset: the parabola's root [format %.5f [dict get $preset v_check]] V read [format %+.1f [expr {([dict get $preset f_check] / $ftarget - 1) * 1e6}]] ppm over $PRESET_CYCLES cycles, the Newton step with its slope [format %.4f [expr {[dict get $preset dfdv_parabola] / 1e9}]] GHz/V to [format %.5f [dict get $preset v_check2]] V read [format %+.1f [expr {([dict get $preset f_check2] / $ftarget - 1) * 1e6}]] ppm; the step from there with the slope [format %.4f [expr {$kvco / 1e9}]] GHz/V (the secant's where the two lie 0.5 mV apart or more) gives vpre"
# the main run's start of the slow outputs, from the preset's last run (which started at the root's)
lassign [lindex [dict get $preset figures] end] v_last last_figures
set slow [dict create]
foreach node [dict keys $taus] {
    set st [::avrin::loopm::slow_start $last_figures $node [dict get $taus $node] $::avrin::fixture::SLOW_A $::avrin::fixture::SLOW_L]
    dict set slow $node [dict get $st start]
    puts "${node}_start = [dict get $st start]"
    puts "${node}_gap_uv = [expr {[dict get $st gap] * 1e6}]"
    puts "note: $node: started at [format %.7f [dict get $st x0]] V in the preset's last run ([format %.5f $v_last] V), it sat [format %+.2f [expr {[dict get $st gap] * 1e6}]] uV from where the running ring holds it ([format %.7f [dict get $st eq]] V) just after the ring's start (its creep over [expr {$::avrin::fixture::SLOW_A * 1e9}] to [expr {($::avrin::fixture::SLOW_A + 2 * $::avrin::fixture::SLOW_L) * 1e9}] ns at its time constant [format %.1f [expr {[dict get $taus $node] * 1e9}]] ns); the main run starts it at [format %.7f [dict get $st start]] V"
}

# ---- 3: the start that leaves no slow tail (pll_run.tcl's slow_mode_start) ----
set pv {}; set pu {}; set pd {}
foreach row $pump_rows { lassign $row v u d; lappend pv $v; lappend pu $u; lappend pd $d }
set icp [expr {([::avrin::bhv::interp $pv $pu $vpre] + [::avrin::bhv::interp $pv $pd $vpre]) / 2}]
set filt [::avrin::mblocks::filter_values [dict get $corner netlist] $rscale $cscale]
set smode [::avrin::loopm::slow_mode_start $filt $icp $kvco $ftarget $tref $PHASE_STEP]
set vc1 [expr {$vpre + [dict get $smode v1]}]
puts "icp_ua = [expr {$icp * 1e6}]"
puts "c1_start_mv = [expr {[dict get $smode v1] * 1e3}]"
puts "note: the start: C1 [format %+.4f [expr {[dict get $smode v1] * 1e3}]] mV from vpre (first order, -step / (k R1 C1): [format %+.4f [expr {[dict get $smode first_order] * 1e3}]] mV), the slow mode's time constant [format %.1f [expr {[dict get $smode tau_slow] * 1e9}]] ns, from the pump's [format %.2f [expr {$icp * 1e6}]] uA at vpre, the oscillator's [format %.4f [expr {$kvco / 1e9}]] GHz/V and the filter as built (R1 [dict get $filt r1], C1 [dict get $filt c1], C2 [dict get $filt c2], R3 [dict get $filt r3], C3 [dict get $filt c3])"
set cpu_fixture [expr {[::avrin::ng::cpu_s] - $cpu_bench0}]
puts "fixture_cpu_s = $cpu_fixture"

# ---- 4: the main run, finding the divided clock's first edge itself, then in steps ----
set run [main_run_found [list $vpre $vc1 $slow]]
set verdict [dict get $run verdict]
set data [dict get $run data]
set cpu_s [dict get $run cpu_s]
set t0 [dict get $run t0]
set thold [dict get $run thold]
# the first reference edge at the PFD's input
set t_pfd [expr {$t0 + $path}]
puts "hold_ns = [expr {$thold * 1e9}]"
puts "first_fb_ns = [expr {[dict get $run first] * 1e9}]"
puts "pre_cpu_s = [dict get $run pre_cpu_s]"
puts "pre_ns = [dict get $run pre_ns]"
# C1's move from its start to the first reference edge at the PFD in the pre-run (hold's switch on n1
# for HOLD_MIN, then C2's charge shared back through R1), and where the main run started C1 against it
puts "c1_pre_move_mv = [expr {[dict get $run c1_move] * 1e3}]"
puts "c1_main_start_mv = [expr {([dict get $run vc1_main] - $vc1) * 1e3}]"
set vc1_main [dict get $run vc1_main]
puts "run_end = [dict get {settling 0 settled 1 lost 2} [dict get $verdict state]]"

# ---- figures ----
set wave [::avrin::meas::read_wrdata $data]
set time [dict get $wave time]
set half [expr {$vdd / 2}]
# Each reference edge with the nearest divided edge, and the cycles judged (pll_run.tcl's judged_cycles).
# in_lock says whether the strict pairing (one divided edge within half a period of every reference
# edge) held over the last cycles.
set judge [judged_cycles $wave $verdict]
set pairs [dict get $judge pairs]
set ref_edges {}
foreach pair $pairs { lappend ref_edges [lindex $pair 0] }
set fb_edges  [::avrin::meas::edges $time [dict get $wave v(fb)] $half rise]
set out_rise  [::avrin::meas::edges $time [dict get $wave v(clk_out)] $half rise]
set out_fall  [::avrin::meas::edges $time [dict get $wave v(clk_out)] $half fall]
set in_lock [expr {![catch {::avrin::meas::phase_errors [lrange $ref_edges end-[expr {$WINDOW + 1}] end] $fb_edges} strict]
                   && [llength $strict] == $WINDOW + 2}]
set errors [dict get $judge errors]
set fh [open [file join $dir loop_phase.csv] w]
puts $fh "t_ref_s,phase_error_s"
foreach pair $pairs { puts $fh [join $pair ,] }
close $fh
set judged [dict get $judge judged]
set tw0 [dict get $judge tw0]
set tw1 [dict get $judge tw1]
puts "in_lock = $in_lock"
# The start, from the main run: up and dn from just after the operating point until the first reference
# edge reaches the PFD (both low: a clear start), and C1 and vctrl there against their starts.
set state 0
foreach node {v(xpll.up) v(xpll.dn)} bit {1 2} {
    foreach t $time v [dict get $wave $node] {
        if {$t >= $t_pfd - 2 * $EDGE} break
        if {$t >= 10 * $EDGE && $v > $half} { incr state $bit; break }
    }
}
puts "pfd_start_state = $state"
puts "start_charge_mv = [expr {([::avrin::meas::sample_at $time [dict get $wave v(xpll.xlf.n1)] $t_pfd] - $vc1) * 1e3}]"
puts "start_vctrl_mv = [expr {([::avrin::meas::sample_at $time [dict get $wave v(xpll.vctrl)] $t_pfd] - $vpre) * 1e3}]"
puts "first_error_ps = [expr {[lindex $pairs 0 1] * 1e12}]"
if {[dict get $verdict state] eq "settled"} {
    puts "settle_ns = [expr {([lindex $pairs [dict get $verdict index] 0] - $t0) * 1e9}]"
} elseif {[dict get $verdict state] eq "lost"} {
    puts "lost_ns = [expr {([lindex $pairs [dict get $verdict index] 0] - $t0) * 1e9}]"
    puts "note: the divided clock slipped a cycle [expr {round(([lindex $pairs [dict get $verdict index] 0] - $t0) * 1e9)}] ns after the step: the loop did not hold lock; the run ended there"
    if {$judged < $WINDOW} { puts "note: the figures are over the $judged reference cycles that the run holds (to the slip and the step it was seen in), not $WINDOW" }
} else {
    puts "note: the phase error never stayed within [expr {$SETTLE_TOL * 1e12}] ps peak to peak for $SETTLE_RUN cycles with C1 drifting by $DRIFT_TOL mV/us at most in $SETTLE_NS ns"
}
puts "judged_cycles = $judged"
puts "wander_ps = [expr {[::avrin::meas::wander $errors $judged] * 1e12}]"
puts "static_phase_ps = [expr {[::avrin::meas::static_phase $errors $judged] * 1e12}]"
# The charge balance over the judged window: C1, the pump's node and vctrl at each judged reference edge.
set wpairs [lrange $pairs end-[expr {$judged - 1}] end]
set wts [lmap p $wpairs {lindex $p 0}]
set bal [::avrin::loopm::balance_phase [lmap p $wpairs {lindex $p 1}] $wts \
    [::avrin::loopm::samples $time [dict get $wave v(xpll.xlf.n1)] $wts] \
    [::avrin::loopm::samples $time [dict get $wave v(xpll.icp)] $wts] \
    [::avrin::loopm::samples $time [dict get $wave v(xpll.vctrl)] $wts] $filt $icp $tref]
puts "c1_drift_mv_per_us = [expr {[dict get $bal c1_drift] * 1e-3}]"
puts "static_phase_balance_ps = [expr {abs([dict get $bal balance_s]) * 1e12}]"
puts "tail_ps = [expr {([dict get $bal mean_s] - [dict get $bal balance_s]) * 1e12}]"
puts "note: over the judged cycles the mean phase error is [format %+.3f [expr {[dict get $bal mean_s] * 1e12}]] ps and the filter's net charge [format %+.4f [expr {[dict get $bal charge_per_cycle_c] * 1e15}]] fC a cycle (C1, C2, C3 as built; the oscillator's own capacitance on vctrl, under 1 % of C1, left out): at the pump's [format %.2f [expr {$icp * 1e6}]] uA the loop at rest would sit at [format %+.3f [expr {[dict get $bal balance_s] * 1e12}]] ps"
puts "fout_ppm = [::avrin::meas::fout_ppm $out_rise $tw0 $tw1 $ftarget]"
puts "spur_dbc = [::avrin::meas::spur_dbc $out_rise $tw0 $tw1 $FREF $ftarget]"
puts "power_mw = [::avrin::meas::mean_power $time [dict get $wave i(vpll)] $vdd $tw0 $tw1]"
puts "duty_error_pct = [::avrin::meas::duty_error_pct $out_rise $out_fall $tw0 $tw1]"
puts "sim_ns = [expr {[lindex $time end] * 1e9}]"
puts "main_cpu_s = $cpu_s"
puts "cpu_s_per_ns = [expr {$cpu_s / ([lindex $time end] * 1e9)}]"
# The vctrl trace, thinned to one point a reference cycle, for the lock plot.
set fh [open [file join $dir loop_vctrl.csv] w]
puts $fh "t_s,vctrl_v"
set next 0.0
foreach t $time v [dict get $wave v(xpll.vctrl)] {
    if {$t >= $next} { puts $fh "$t,$v"; set next [expr {$t + $tref / 4}] }
}
close $fh

# ---- 5: the model beside the transistors, on the same step from the same start ----
# The parameter folder: the blocks measured at this corner by benches/lib/model_blocks.tcl. While
# designing, AVRIN_MODEL_PARAMS may name a folder to use instead, under `signoff sim` alone (read through
# benches/lib/overrides.tcl, which stops the bench at its start anywhere else); the bench then says so.
proc model_params {corner pdir} {
    global root band preset vpre
    file mkdir $pdir
    set borrowed [::avrin::overrides::value AVRIN_MODEL_PARAMS ""]
    if {$borrowed ne ""} {
        foreach f {blocks.txt osc_curves.csv pump_dc.csv} { file copy -force [file join $borrowed $f] $pdir }
        puts "note: the model's parameters are the folder AVRIN_MODEL_PARAMS names ($borrowed), not measured at this corner"
        return
    }
    # the block runs in a folder of their own beside the bench's runs
    set mcorner [dict replace $corner dir [file join [dict get $corner dir] model_blocks]]
    file mkdir [dict get $mcorner dir]
    # the loop's subset: the curve of the band in use (corrected to the fixture's held runs in it, and
    # through them: the preset's four and its Newton step's run, the nearest to vpre), the pump, the PFD
    # and pump as the loop drives them with the pin at vpre, the divider, the filter, vmid
    set held [dict get $preset held]
    if {[dict exists $preset v_check2]} { lappend held [list [dict get $preset v_check2] [dict get $preset f_check2]] }
    ::avrin::mblocks::loop_params $root $mcorner $pdir $band $held $vpre
}
set model_failed ""
set cpu_m0 [::avrin::ng::cpu_s]
if {[dict get $verdict state] eq "lost"} {
    puts "note: no model run beside a loop that lost lock (the divided clock slipped a cycle): the comparison of the two step responses would hold the slip's sawtooth, not the loop's response; model_agreement has no figure"
} elseif {[catch {
    set pdir [file join $dir model_params]
    puts stderr "\[loop\] model: the blocks measured at this corner (the model's parameter folder), then the behavioural loop on the same step"
    model_params $corner $pdir
    puts "model_blocks_cpu_s = [expr {[::avrin::ng::cpu_s] - $cpu_m0}]"
    set mp [::avrin::bhv::read_folder $pdir]
    set mb [dict get $mp blocks]
    puts "note: model parameters ([dict get $mb corner]): [join [lmap k {vmid t_pfd_dly t_pfd_rst q_rst t_div r1 c1 c2 r3 c3 r_hold} {string cat $k " " [dict get $mb $k]}] {, }]; tuning curves of bands [lsort -integer [dict keys [dict get $mp curves]]]; pump up [format %.4g [::avrin::bhv::interp [dict get $mp pump v] [dict get $mp pump iup] $vpre]] A at vpre"
    # the model's PFD held clear until half a period before the first reference edge: its divided clock
    # runs from t = 0 and has an edge a period before the compared one, where the transistor divider,
    # starting from its operating point, has none after hold's fall (bhv_loop.tcl's tclr); hold itself
    # falls as the transistors' does
    set mrun [::avrin::bhv::step_run $mp [file join $dir model] [dict create band $band m $M vpre $vpre vc1 $vc1_main thold $thold \
        tclr [expr {[lindex $pairs 0 0] - $tref / 2}] \
        t_ref0 [lindex $pairs 0 0] e0 [lindex $pairs 0 1] tstop [expr {[lindex $time end] + $tref}]]]
    set gap [::avrin::bhv::response_gap $pairs [dict get $mrun pairs] $PHASE_STEP $tref]
    set fh [open [file join $dir loop_phase_model.csv] w]
    puts $fh "t_ref_s,phase_error_s"
    foreach pair [dict get $mrun pairs] { if {[lindex $pair 0] <= [lindex $pairs end 0] + $tref / 4} { puts $fh [join $pair ,] } }
    close $fh
    set mw [::avrin::meas::read_wrdata [dict get $mrun record]]
    set fh [open [file join $dir loop_vctrl_model.csv] w]
    puts $fh "t_s,vctrl_v"
    set next 0.0
    foreach t [dict get $mw time] v [dict get $mw v(vctrl)] {
        if {$t > [lindex $time end]} break
        if {$t >= $next} { puts $fh "$t,$v"; set next [expr {$t + $tref / 4}] }
    }
    close $fh
    puts "model_error_pct = [dict get $gap pct]"
    puts "model_error_at_ns = [expr {([dict get $gap at_s] - $t_pfd) * 1e9}]"
    puts "model_compared_cycles = [dict get $gap cycles]"
    puts "model_first_error_ps = [expr {[dict get $mrun first_error_s] * 1e12}]"
    puts "model_phi0 = [dict get $mrun phi0]"
    puts "model_runs = [dict get $mrun runs]"
    puts "model_run_cpu_s = [dict get $mrun cpu_s]"
} message]} {
    set model_failed $message
}
puts "model_cpu_s = [expr {[::avrin::ng::cpu_s] - $cpu_m0}]"
puts "bench_cpu_s = [expr {[::avrin::ng::cpu_s] - $cpu_bench0}]"
if {$model_failed ne ""} {
    puts "note: the model beside the transistors did not run: [string map {\n { }} $model_failed]"
    # a model run that failed is a simulation that failed
    exit 1
}
