#!/usr/bin/env tclsh
# The oscillator bench: the vco (four ring stages, their cap banks and varactors) with its bias
# (bias_cgm, en tied high through the bench's source resistance) and one out_buffer on the ring's
# outputs loaded by the divider's input stage (div2_tspc, whose output carries the counter's clock load).
#
# It runs under the sign-off (signoff sim signoff/avrin.toml vco --corner tt), which gives the corner's
# header (models, temperature, vdd, rscale, cscale, cwire) and the cells' netlists. Three ngspice runs a
# band code 0..15, one at a time, in this order (the runs, their decks and their measurement in
# benches/lib/vco_ramp.tcl, the times in its settings with their reasons):
#   step   vctrl at V_END, nominal vdd: the ring starts warm (warm_start: from its balanced operating
#          point, vbn and vcm held there meanwhile, the cap banks' floating nodes started with their
#          running charge where an earlier band read it) and settles (T_SETTLE, 2 ns; T_SETTLE_COLD,
#          5.5 ns, in bands 1, 2, 4, 8, where a bit is off for the first time); f_lo over N_HOLD
#          periods; then vctrl stepped to vdd - V_END in T_EDGE (50 ps),
#          T_WAIT (3 ns) there, f_hi over N_HOLD periods (plan_step). The bias's vmid is read in the
#          f_lo hold (the level that the logic's hold ties vctrl to).
#   supply two runs of their own, vctrl at mid control and vdd at -1 % and at +1 % from the start, each
#          from its own operating point, where every slow node of the bias is settled at that supply (a
#          step inside a run reaches a slow node only later, and the pushing would read low by its share:
#          docs/failures/vco-push-bias-filter.md); after T_SETTLE, f_mid_vlo or f_mid_vhi over N_PUSH
#          periods, the floating bank nodes started where the band's step run read them (bank_starts).
#          Both runs of the pair use one setting of the operating point (run_push: no node
#          shunt in the run, or where that fails for either, one fallback shunt for both).
# Then, at each ratio N = 10, 12, 14, 16, 18, the loop's lock point: the band that the loop's own band
# search picks (rtl/avrin_params.svh's rule and numbers, ::avrin::fixture::band_choice), counted as the
# loop bench counts, on the fixture's held runs at the bias's vmid (::avrin::fixture::bias_vmid, then
# ::avrin::fixture::band_search_targets: a code's count C = floor(W f / (N x 250 MHz)), f its held run
# at vmid; one run a code serves every ratio, and only the codes that the five searches visit are run),
# and the control where that band's curve reaches N x 250 MHz (lock_point: a band's curve is the
# parabola through its f_lo, f_mid, f_hi), and there the two supply runs again (run_push at that
# control). Before, the counts came from the parabolas at vmid, which at ss_hot counted 61 and 67 where
# the held runs count 60 and 66 (N = 14: band 11 against band 12), so that pushing was judged in a band
# the loop does not lock in (docs/failures/vco-lock-point-counts.md). A ratio whose band can't hold its
# target (calibration failed, or a control outside the range) is an error of the bench. The held runs'
# cost: 12 / 11 / 12 runs, 170 / 146 / 207 CPU-s at tt / ss_hot / ff_cold, the bench 719 / 663 / 794
# CPU-s in all (signoff sim on commit 00db2ad, three corners side by side, load 5 to 10 on 8 cores),
# against 434 / 414 / 496 CPU-s without them in the .ci/run of d4e15a0.
# vctrl is set by a source from vdd, as the loop filter holds it, so it sits at its control below each
# supply.
# Band and enable pins are driven from vdd or 0 through R_PIN. The frequency is read from the ring's own
# outputs (rising zero crossings of outp - outn; the reason is in vco_ramp.tcl's settings). Every hold
# must have settled: its first and second halves of periods may differ by at most HOLD_TOL
# (::avrin::meas::hold_hz), or the bench fails.
# The control is not ramped between the ends (the ramp fed no figure: f_lo and f_hi are held either
# way; fmin and fmax, the held ends, read 1.7956 / 6.6217 GHz at tt and 1.4499 / 5.2770 at ss_hot in
# signoff sim on commit 4ba21e0, against 1.796 / 6.622 and 1.450 / 5.277 with the ramps in the CI run of
# be10c37); f_mid is the mean of the two supply holds (mid control at nominal vdd to second order).
# The parabola through a band's three points lay within 7 mV (0.54 % of f) of the ramp's dense curve
# at the lock points of the curves of commit 1b7f8fa's cells (tb/osc_*.svh); each lock point's own
# supply pair gives f there (their mean), printed against the target: within 3.2e-3 of it at tt and
# 3.0e-3 at ss_hot (4ba21e0). A point further than LOCK_TOL from it gets one correction (lock_correct:
# a Newton step with the parabola's slope from the measured f) and its pair again there; still further
# is an error (on the ring of e91ab65 ff_cold's N = 10, band 0, ran 1.18 % slow at the parabola's
# 0.3059 V, the curve's root near 0.326 V: the parabola misses the curve near the range's end).
# Figures (from benches/lib/measure.tcl: ::avrin::meas::vco_figures and lock_pushing): fmin_ghz,
# fmax_ghz, overlap_pct, pushing, pushing_lock (worst of the five lock points), kvco_b0 .. kvco_b15
# (GHz/V, the chord f_lo to f_hi); also ring_ma (the vco's own supply current at band 8, mid control,
# the mean of the vdd -1 % and +1 % holds, mA) and cpu_s (the bench's CPU time with its ngspice runs).
# A note line a lock point: N, band, control, f there, pushing, the operating point's setting. Files in
# $SIGNOFF_DIR:
#   vco_bands.csv      (band, vctrl, vdd, f_hz) five rows a band: f_lo, f_hi, f_mid, f_mid_vlo, f_mid_vhi
#                      (vctrl as it sits in the run: at -1 % and +1 % it is held vdd - v_mid below vdd)
#   vco_checks.csv     a band a row: each hold's drift between its halves (of f), the bias's vmid read in
#                      the f_lo hold, and the operating point's setting of the step run and of the supply
#                      pair (free: no shunt in the run; else the node shunt in Ohm)
#   vco_lock_push.csv  a lock point a row: N, target, band, its count at vmid, vmid, control, f_vlo,
#                      f_vhi, f (their mean), f's error against the target, pushing, the pair's setting,
#                      the candidates k_lo, C_lo, k_hi, C_hi, and the band's margins to its held ends
#                      below and above the target (% of the target)
#   vco_search_held.csv  a held run a row: code, vmid, f at vmid (the fixture's runs osc_bNN_*)
# (vco_ramp.csv, the ramp's dense curve, is no longer written: there is no ramp.)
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
# The lock points: the ratios the loop runs at, its reference, and how near the target f must be at
# the control the parabola gives (the pushing moves by about 0.005 %/% in 10 mV of control at ss_hot,
# where it changes most: 0.21 at 0.41 V to 0.30 at 0.17 to 0.19 V; 1 % of f is 10 to 20 mV)
set RATIOS   {10 12 14 16 18}
set F_REF    250e6
set LOCK_TOL 1e-2
set F_LOCK   0.95      ;# a lock point's holds are planned for this share of its target (at or below f)

set corner [::avrin::ng::env]
set dir    [dict get $corner dir]
set vdd    [dict get $corner vdd]
file mkdir $dir

# The run plan, the deck and the measurement of one band: benches/lib/vco_ramp.tcl, with its settings.
set cfg [::avrin::vcoramp::settings $root $dir $corner]
set PUSH [dict get $cfg PUSH]
# One band: the step run (f_lo, f_hi, the bias's vmid in the f_lo hold) and the supply pair at mid
# control. FLO, FHI plan the step run's holds, FMID the supply runs', FTOP the time step of all three.
# Returns a dict: band (vco_figures' band dict: band v_lo v_hi f_lo f_hi f_mid f_mid_vlo f_mid_vhi),
# ivco (A), vmid (V), checks (each hold's drift) and the operating points' settings (op_step, op_push).
# The step run starts the band's floating bank nodes (::avrin::vcoramp::bank_nodes) at the starts that
# an earlier band's step run read for them (WARM, the dict ::warm); where one of them has none (a bit
# off for the first time: bands 1, 2, 4, 8) its holds start after T_SETTLE_COLD, not T_SETTLE. It reads
# the nodes' starts in its f_lo hold (bank_starts), which start the band's supply pair, and later its
# lock points' pairs, and are kept in ::warm for the bands above.
proc run_band {code flo fhi fmid ftop} {
    set name [format "vco_b%02d" $code]
    set nodes [::avrin::vcoramp::bank_nodes $code]
    set cfg_s [warm_cfg $code]
    if {[dict size [dict get $cfg_s WARM]] < [llength $nodes]} { dict set cfg_s T_SETTLE [dict get $::cfg T_SETTLE_COLD] }
    set p [::avrin::vcoramp::plan_step $cfg_s $flo $fhi $ftop]
    set outs [lsearch -all -inline -not -regexp [lsort -unique [lmap n $nodes {::avrin::vcoramp::bank_output $n}]] {^out[pn]$}]
    set r [::avrin::vcoramp::run_band $cfg_s $code $p $name "vctrl held at the low end, stepped to the top" \
        [concat v(vmid) [lmap n [concat $nodes $outs] {string cat v( $n )}]]]
    set starts [::avrin::vcoramp::bank_starts [dict get $r waves] [dict get $r edges] [dict get $p lo0] [dict get $p lo1] $nodes]
    set ::warm [dict merge $::warm $starts]
    set s [::avrin::vcoramp::run_push [warm_cfg $code] $code $fmid $ftop $name]
    set b [dict get $r band]
    foreach k {f_mid_vlo f_mid_vhi f_mid} { dict set b $k [dict get $s $k] }
    set w [dict get $r waves]
    # the mean of v(vmid) over the f_lo hold (mean_power with VOLTS 1 is the mean of |v|, times 1e3)
    set vmid [expr {[::avrin::meas::mean_power [dict get $w time] [dict get $w v(vmid)] 1.0 [dict get $p lo0] [dict get $p lo1]] / 1e3}]
    return [dict create band $b ivco [dict get $s ivco] vmid $vmid checks [dict merge [dict get $r checks] [dict get $s checks]] \
        op_step [dict get $r setting] op_push [dict get $s setting]]
}

# The settings with WARM: the floating bank nodes of band CODE that ::warm holds, at their means there.
set warm [dict create]
proc warm_cfg {code} {
    set start [dict create]
    foreach n [::avrin::vcoramp::bank_nodes $code] { if {[dict exists $::warm $n]} { dict set start $n [dict get $::warm $n] } }
    return [dict merge $::cfg [dict create WARM $start]]
}

set csv   [open [file join $dir vco_bands.csv] w]
set ccsv  [open [file join $dir vco_checks.csv] w]
puts $csv  "band,vctrl,vdd,f_hz"
puts $ccsv "band,drift_f_lo,drift_f_hi,drift_f_mid_vlo,drift_f_mid_vhi,vmid_v,op_step,op_push"
set bands {}
set vmids {}
set ring_ma {}
set prev {}
for {set code 0} {$code < 16} {incr code} {
    # Plan: the holds from the band below's frequencies (each band lies above the one below it),
    # band 0 from F_FIRST; the step from the band below's f_hi times F_UP (band 0: F_TOP0).
    if {$code == 0} {
        set plan [list $F_FIRST $F_FIRST $F_FIRST $F_TOP0]
    } else {
        set plan [list [dict get $prev f_lo] [dict get $prev f_hi] [dict get $prev f_mid] [expr {$F_UP * [dict get $prev f_hi]}]]
    }
    set ftop($code) [lindex $plan 3]
    set r [run_band $code {*}$plan]
    set b [dict get $r band]
    if {$code == 8} { set ring_ma [expr {1e3 * [dict get $r ivco]}] }
    lappend vmids [dict get $r vmid]
    set v_lo [dict get $b v_lo]; set v_hi [dict get $b v_hi]; set v_mid [expr {($v_lo + $v_hi) / 2}]
    foreach {key vc scale} [list f_lo $v_lo 1 f_hi $v_hi 1 f_mid $v_mid 1 \
                                f_mid_vlo $v_mid [expr {1 - $PUSH}] f_mid_vhi $v_mid [expr {1 + $PUSH}]] {
        # vctrl as it sits in the run: vdd - vc below the (scaled) supply
        puts $csv [format "%d,%.4f,%.4f,%.6e" $code [expr {$vdd * $scale - ($vdd - $vc)}] [expr {$vdd * $scale}] [dict get $b $key]]
    }
    set c [dict get $r checks]
    puts $ccsv [format "%d,%.2e,%.2e,%.2e,%.2e,%.6f,%s,%s" $code [dict get $c drift_f_lo] [dict get $c drift_f_hi] \
        [dict get $c drift_f_mid_vlo] [dict get $c drift_f_mid_vhi] [dict get $r vmid] [dict get $r op_step] [dict get $r op_push]]
    foreach ch [list $csv $ccsv] { flush $ch }
    lappend bands $b
    set prev $b
}
foreach ch [list $csv $ccsv] { close $ch }

set fig [::avrin::meas::vco_figures $bands]
foreach key {fmin_ghz fmax_ghz overlap_pct pushing} { puts [format "%s = %.4f" $key [dict get $fig $key]] }
set i 0
foreach k [dict get $fig kvco] { puts [format "kvco_b%d = %.4f" $i $k]; incr i }
# The vco's own supply current (four stages and their banks' inverters) at band 8, mid control.
puts [format "ring_ma = %.4f" $ring_ma]
flush stdout

# ---- The lock points: at each ratio, the logic's band on these curves, the control for N x F_REF on
# it, and the supply pair there ----
# vmid: the mean of the 16 step runs' reads (the bias is the same circuit in each; their spread is noted)
set vmid [expr {[tcl::mathop::+ {*}$vmids] / [llength $vmids]}]
puts [format "note: vmid %.4f V, the bias's level that hold ties vctrl to, read in the 16 step runs' f_lo holds (spread %.2g mV)" \
    $vmid [expr {1e3 * ([tcl::mathfunc::max {*}$vmids] - [tcl::mathfunc::min {*}$vmids])}]]
set params [::avrin::fixture::read_params [file join $root rtl avrin_params.svh]]
set cpu_l0 [::avrin::ng::cpu_s]
# The band at each ratio is the one the loop's own search picks: the loop bench's fixture (the bias's
# vmid alone, then one held run a code at that vmid, the codes that the five searches visit, side by
# side; ::avrin::fixture::band_search_targets), counted as the logic counts, C = floor(W f / (N x 250
# MHz)). The parabolas through this bench's points give the control on that band where f = N x 250 MHz.
::avrin::fixture::say "the bias's vmid (bias alone, 5 ns) for the lock points' band search"
set vmid_search [::avrin::fixture::bias_vmid $corner]
set search [::avrin::fixture::band_search_targets $corner [lmap n $RATIOS {expr {$n * $F_REF}}] $vmid_search $params]
set cpu_l1 [::avrin::ng::cpu_s]
puts [format "note: the band search at vmid %.4f V (the fixture's bias alone; this bench's step runs read %.4f V): %d held runs, codes %s, in %d rounds, %.0f CPU-s" \
    $vmid_search $vmid [dict get $search runs] [join [lsort -integer [dict keys [dict get $search f]]] {, }] [dict get $search rounds] [expr {$cpu_l1 - $cpu_l0}]]
set hcsv [open [file join $dir vco_search_held.csv] w]
puts $hcsv "code,vmid_v,f_hz"
foreach c [lsort -integer [dict keys [dict get $search f]]] { puts $hcsv [format "%d,%.6f,%.6e" $c $vmid_search [dict get $search f $c]] }
close $hcsv
set points {}
set lcsv [open [file join $dir vco_lock_push.csv] w]
puts $lcsv "n,f_target_hz,band,count,window,vmid_v,vctrl_v,f_vlo_hz,f_vhi_hz,f_hz,f_err,pushing_pct_per_pct,op,k_lo,c_lo,k_hi,c_hi,below_pct,above_pct"
foreach n $RATIOS {
    set ft [expr {$n * $F_REF}]
    set choice [dict get $search choices $ft]
    if {[catch {::avrin::vcoramp::lock_point $bands $vmid $ft $params $choice} lp]} { error "lock point N = $n ([format %.4g $ft] Hz): $lp" }
    set band [dict get $lp band]
    set vc [dict get $lp vctrl]
    set s [::avrin::vcoramp::run_push [warm_cfg $band] $band [expr {$F_LOCK * $ft}] $ftop($band) [format "vco_lock_n%02d" $n] \
        [format "lock point N = %d, vctrl %.4f V" $n $vc] $vc]
    set f [dict get $s f_mid]
    set err [expr {$f / $ft - 1}]
    set how "the parabola's"
    if {abs($err) > $LOCK_TOL} {
        # One Newton step on the measured curve (lock_correct), then the pair again at its control.
        foreach b $bands { if {[dict get $b band] == $band} { set brange [list [dict get $b v_lo] [dict get $b v_hi]] } }
        puts [format "note: lock point N %d: band %d at %.4f V (the parabola's) runs at %.5f GHz, %+.2e of the target: the pair again one correction on" \
            $n $band $vc [expr {$f / 1e9}] $err]
        set vc [::avrin::vcoramp::lock_correct $vc $f $ft [dict get $lp slope] {*}$brange]
        set s [::avrin::vcoramp::run_push [warm_cfg $band] $band [expr {$F_LOCK * $ft}] $ftop($band) [format "vco_lock_n%02d_c" $n] \
            [format "lock point N = %d, vctrl %.4f V (corrected)" $n $vc] $vc]
        set f [dict get $s f_mid]
        set err [expr {$f / $ft - 1}]
        set how "corrected once from the parabola's"
    }
    set pt [dict create n $n f_vlo [dict get $s f_mid_vlo] f_vhi [dict get $s f_mid_vhi]]
    set push [dict get [::avrin::meas::lock_pushing [list $pt]] pushing_lock]
    # the candidates and the chosen band's margins to its ends (its held f_lo, f_hi), % of the target
    set cand {}
    foreach k {k_lo k_hi} {
        set kc [dict get $lp $k]
        lappend cand [expr {$kc eq "" ? "" : $kc}] [expr {$kc eq "" ? "" : [dict get $lp tried $kc]}]
    }
    foreach b $bands { if {[dict get $b band] == $band} { set fb $b } }
    set below [expr {100.0 * ($ft - [dict get $fb f_lo]) / $ft}]
    set above [expr {100.0 * ([dict get $fb f_hi] - $ft) / $ft}]
    puts $lcsv [format "%d,%.6e,%d,%d,%d,%.6f,%.6f,%.6e,%.6e,%.6e,%.2e,%.4f,%s,%s,%s,%s,%s,%.2f,%.2f" $n $ft $band [dict get $lp count] \
        [dict get $params SEARCH_WINDOW] $vmid_search $vc [dict get $s f_mid_vlo] [dict get $s f_mid_vhi] $f $err $push [dict get $s setting] {*}$cand $below $above]
    flush $lcsv
    puts [format "note: lock point N %d: band %d (count %d of %d at vmid; candidates %s), %.1f %% / %.1f %% of the target to the band's ends below / above, vctrl %.4f V (%s), f there %.5f GHz (%+.1e of the target), pushing %.4f %%/%%, %s" \
        $n $band [dict get $lp count] [dict get $params SEARCH_WINDOW] [join [lmap {k c} $cand {expr {$k eq "" ? "-" : "$k:$c"}}] { }] $below $above $vc $how [expr {$f / 1e9}] $err $push \
        [expr {[dict get $s setting] eq "free" ? "no node shunt in the runs" : "a node shunt of [dict get $s setting] Ohm in both runs"}]]
    if {abs($err) > $LOCK_TOL} { error [format "lock point N = %d: band %d at %.4f V runs at %.6g Hz, %+.2e of the target (at most %g)" $n $band $vc $f $err $LOCK_TOL] }
    lappend points $pt
}
close $lcsv
set lock [::avrin::meas::lock_pushing $points]
puts [format "pushing_lock = %.4f" [dict get $lock pushing_lock]]
puts [format "note: pushing_lock is that of N %d; the lock points' runs took %.0f CPU-s" [dict get $lock n_worst] [expr {[::avrin::ng::cpu_s] - $cpu_l0}]]

# CPU time: this process and the ngspice runs it waited for.
puts [format "cpu_s = %.1f" [::avrin::ng::cpu_s]]
