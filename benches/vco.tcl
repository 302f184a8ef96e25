#!/usr/bin/env tclsh
# The oscillator bench: the vco (four ring stages, their cap banks and varactors) with its bias
# (bias_cgm, en tied high through the bench's source resistance) and one out_buffer on the ring's
# outputs loaded by the divider's input stage (div2_tspc, whose output carries the counter's clock load).
#
# It runs under the sign-off (signoff sim signoff/avrin.toml vco --corner tt), which gives the corner's
# header (models, temperature, vdd, rscale, cscale, cwire) and the cells' netlists. Three ngspice runs a
# band code 0..15, one at a time, in this order (the runs, their decks and their measurement in
# benches/lib/vco_ramp.tcl, the times in its settings with their reasons):
#   hold   vctrl at V_END, nominal vdd: the ring starts (kicked by .ic) and the bias settles
#          (T_SETTLE); f_lo over N_HOLD periods
#   ramp   vctrl up to vdd - V_END (N_RAMP periods, T_RAMP at least), held there for T_TURN, f_hi over
#          N_HOLD periods, then down to V_END as fast: one point a period on the way up and down
#   supply two runs of their own, vctrl at mid control and vdd at -1 % and at +1 % from the start, each
#          from its own operating point, where every slow node of the bias is settled at that supply (a
#          step inside a run reaches a slow node only later, and the pushing would read low by its share:
#          docs/failures/vco-push-bias-filter.md); after T_SETTLE, f_mid_vlo or f_mid_vhi over N_PUSH periods
# vctrl is set by a source from vdd, as the loop filter holds it, so it sits at mid control below each
# supply.
# Band and enable pins are driven from vdd or 0 through R_PIN. The frequency is read from the ring's own
# outputs (rising zero crossings of outp - outn; the reason is below the constants). Every hold must
# have settled: its first and second halves of periods may differ by at most HOLD_TOL
# (::avrin::meas::hold_hz), or the bench fails.
# The tuning curve: each period of the ramp gives f at the vctrl of its middle; the up and down passes
# are averaged at equal vctrl (::avrin::meas::pass_average), which cancels the ring's lag behind the
# moving control to first order. f_lo and f_hi are the held ends of that curve; f_mid is the mean of the
# two supply holds (mid control at nominal vdd to second order), and the curve's own value at mid
# control is checked against it.
# Figures (from benches/lib/measure.tcl, ::avrin::meas::vco_figures): fmin_ghz, fmax_ghz, overlap_pct,
# pushing, kvco_b0 .. kvco_b15 (GHz/V); also ring_ma (the vco's own supply current at band 8, mid
# control, the mean of the vdd -1 % and +1 % holds, mA) and cpu_s (the bench's CPU time with its ngspice
# runs). Files in $SIGNOFF_DIR:
#   vco_bands.csv  (band, vctrl, vdd, f_hz) five rows a band: f_lo, f_hi, f_mid, f_mid_vlo, f_mid_vhi
#   vco_ramp.csv   (band, vctrl, vdd, f_hz) the tuning curve a band: f_lo, the averaged ramp, f_hi
#   vco_ramp_check.csv  a band a row: the ramp's curve at mid control against f_mid, the largest half
#                  difference of the passes (the lag that the average took out, of f), the curve's
#                  count of points, and each hold's drift between its halves (of f)
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib ngspice.tcl]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib fixture.tcl]
source [file join $root benches lib vco_ramp.tcl]

# ---- Stimulus and run plan: the settings of benches/lib/vco_ramp.tcl (::avrin::vcoramp::settings, where
# each has its reason), and the plan of the first band and of each band from the one below ----
set F_FIRST  1.2e9     ;# frequency band 0's holds are planned for (its f_lo is 1.36 GHz at ss_hot, the lowest), Hz
set F_TOP0   4.0e9     ;# band 0's step is planned for this top (its top is 2.6 GHz at most): T_CAP
set F_UP     1.2       ;# a band's top is planned as the band below's f_hi times this (at most 1.17 seen)

set corner [::avrin::ng::env]
set dir    [dict get $corner dir]
set vdd    [dict get $corner vdd]
file mkdir $dir

# The run plan, the deck and the measurement of one band: benches/lib/vco_ramp.tcl, with its settings.
set cfg [::avrin::vcoramp::settings $root $dir $corner]
set PUSH [dict get $cfg PUSH]
# The plan: FLO, FHI for the hold and ramp run, FMID for the supply runs, FTOP for the time step.
proc plan {flo fhi fmid ftop} { return [dict create ramp [::avrin::vcoramp::plan $::cfg $flo $fhi $fmid $ftop 0] fmid $fmid ftop $ftop] }
# One band: a dict of the band dict of vco_figures (band v_lo v_hi f_lo f_hi f_mid f_mid_vlo
# f_mid_vhi), curve (the averaged ramp, {c f d} a point), ivco (A), and the checks (each hold's drift,
# the ramp's lag and points, and f_mid_ramp: the curve's own value at mid control, the check of f_mid).
proc run_band {code p} {
    set name [format "vco_b%02d" $code]
    set r [::avrin::vcoramp::run_band $::cfg $code [dict get $p ramp] $name "vctrl ramped up and down"]
    set s [::avrin::vcoramp::run_push $::cfg $code [dict get $p fmid] [dict get $p ftop] $name]
    set b [dict get $r band]
    foreach k {f_mid_vlo f_mid_vhi f_mid} { dict set b $k [dict get $s $k] }
    dict set r band $b
    dict set r ivco [dict get $s ivco]
    set c [dict merge [dict get $r checks] [dict get $s checks]]
    dict set c f_mid_ramp [::avrin::meas::curve_hz [dict get $r curve] [expr {$::vdd / 2.0}]]
    dict set r checks $c
    return $r
}

set csv   [open [file join $dir vco_bands.csv] w]
set rcsv  [open [file join $dir vco_ramp.csv] w]
set ccsv  [open [file join $dir vco_ramp_check.csv] w]
puts $csv  "band,vctrl,vdd,f_hz"
puts $rcsv "band,vctrl,vdd,f_hz"
puts $ccsv "band,f_mid_ramp_hz,f_mid_static_hz,ramp_vs_static,lag_max,points,drift_f_lo,drift_f_hi,drift_f_mid_vlo,drift_f_mid_vhi"
set bands {}
set ring_ma {}
set prev {}
for {set code 0} {$code < 16} {incr code} {
    # Plan: the holds from the band below's frequencies (each band lies above the one below it),
    # band 0 from F_FIRST; the step from the band below's f_hi times F_UP (band 0: F_TOP0).
    if {$code == 0} {
        set p [plan $F_FIRST $F_FIRST $F_FIRST $F_TOP0]
    } else {
        set p [plan [dict get $prev f_lo] [dict get $prev f_hi] [dict get $prev f_mid] [expr {$F_UP * [dict get $prev f_hi]}]]
    }
    set r [run_band $code $p]
    set b [dict get $r band]
    if {$code == 8} { set ring_ma [expr {1e3 * [dict get $r ivco]}] }
    set v_lo [dict get $b v_lo]; set v_hi [dict get $b v_hi]; set v_mid [expr {($v_lo + $v_hi) / 2}]
    foreach {key vc scale} [list f_lo $v_lo 1 f_hi $v_hi 1 f_mid $v_mid 1 \
                                f_mid_vlo $v_mid [expr {1 - $PUSH}] f_mid_vhi $v_mid [expr {1 + $PUSH}]] {
        # vctrl as it sits in the run: vdd - vc below the (scaled) supply
        puts $csv [format "%d,%.4f,%.4f,%.6e" $code [expr {$vdd * $scale - ($vdd - $vc)}] [expr {$vdd * $scale}] [dict get $b $key]]
    }
    puts $rcsv [format "%d,%.4f,%.4f,%.6e" $code $v_lo $vdd [dict get $b f_lo]]
    foreach q [dict get $r curve] {
        lassign $q c f
        # the holds are the curve's ends; a ramp point at a held control would repeat it
        if {$c > $v_lo && $c < $v_hi} { puts $rcsv [format "%d,%.4f,%.4f,%.6e" $code $c $vdd $f] }
    }
    puts $rcsv [format "%d,%.4f,%.4f,%.6e" $code $v_hi $vdd [dict get $b f_hi]]
    set c [dict get $r checks]
    puts $ccsv [format "%d,%.6e,%.6e,%.2e,%.2e,%d,%.2e,%.2e,%.2e,%.2e" $code [dict get $c f_mid_ramp] [dict get $b f_mid] \
        [expr {[dict get $c f_mid_ramp] / [dict get $b f_mid] - 1}] [dict get $c lag] [dict get $c points] \
        [dict get $c drift_f_lo] [dict get $c drift_f_hi] [dict get $c drift_f_mid_vlo] [dict get $c drift_f_mid_vhi]]
    foreach ch [list $csv $rcsv $ccsv] { flush $ch }
    lappend bands $b
    set prev $b
}
foreach ch [list $csv $rcsv $ccsv] { close $ch }

set fig [::avrin::meas::vco_figures $bands]
foreach key {fmin_ghz fmax_ghz overlap_pct pushing} { puts [format "%s = %.4f" $key [dict get $fig $key]] }
set i 0
foreach k [dict get $fig kvco] { puts [format "kvco_b%d = %.4f" $i $k]; incr i }
# The vco's own supply current (four stages and their banks' inverters) at band 8, mid control.
puts [format "ring_ma = %.4f" $ring_ma]

# CPU time: this process and the ngspice runs it waited for.
puts [format "cpu_s = %.1f" [::avrin::ng::cpu_s]]
