#!/usr/bin/env tclsh
# The oscillator bench: the vco (four ring stages, their cap banks and varactors) with its bias
# (bias_cgm, en tied high through the bench's source resistance) and one out_buffer on the ring's
# outputs loaded by the divider's input stage (div2_tspc, whose output carries the counter's clock load).
#
# It runs under the sign-off (signoff sim signoff/avrin.toml vco --corner tt), which gives the corner's
# header (models, temperature, vdd, rscale, cscale, cwire) and the cells' netlists. One ngspice run a
# band code 0..15, one at a time, in this order (times in the constants below, with their reasons):
#   hold   vctrl at V_END, nominal vdd: the ring starts (kicked by .ic) and the bias settles
#          (T_SETTLE); f_lo over N_HOLD periods
#   ramp   vctrl up to vdd - V_END (N_RAMP periods, T_RAMP at least), held there for T_TURN, f_hi over
#          N_HOLD periods, then down to V_END as fast: one point a period on the way up and down
#   steps  vctrl to mid control and vdd to vdd -1 % together; after T_SETTLE, f_mid_vlo over N_PUSH
#          periods; vdd to +1 %; after T_SETTLE, f_mid_vhi over N_PUSH periods
# vctrl is set by a source from vdd, as the loop filter holds it, so it moves with vdd in the steps.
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

# ---- Stimulus and run plan (every number here, none in the decks) ----
set V_END    0.15      ;# control range: V_END .. vdd - V_END (what the charge pump holds), V
set PUSH     0.01      ;# supply step for the pushing, each way, share of vdd
set R_PIN    1k        ;# source resistance of the band and enable pins (times rscale)
# Settling. After the ring's start and after each supply step, the bias (its OTA's dominant pole, C2)
# takes several ns to come back (docs/failures/vco-bench-settling.md). In runs of band 8 held 14 ns
# after each event, the first 4-period mean from 5.5 ns on lay within 3e-5 / 3e-5 / 4e-5 of the final
# value after the start, 2e-5 / 5e-5 / 3e-6 after vdd -1 % and 5e-5 / 1e-4 / 3e-6 after the step to
# +1 % (tt / ss_hot / ff_cold; transistors; at 4.5 ns ss_hot's were 2.4e-4 / 1e-4 / 1.9e-4). Against
# this bench with 6.5 ns, all bands, f_lo, f_hi and f_mid moved by 1.1e-4 at most and the pushing by
# 0.005 / 0.008 / 0.002 %/% at most (docs/vco-ramp-check.md names the runs); each ns costs 3 ns a band.
set T_SETTLE 5.5e-9
set N_HOLD   4         ;# periods of f_lo and f_hi: a 4-period mean of the ring's own period wanders by
                       ;# about 3e-5 (the divider's load pattern repeats every 16)
set N_PUSH   4         ;# periods of each supply hold: the pushing, a difference of two of them, to 4e-5
set HOLD_TOL 3e-4      ;# most drift between a hold's halves (2 periods each), of the frequency
# The ramp. The ring's frequency lags a moving vctrl by about 0.15 of a period (80 ps at 1.9 GHz, band 1
# at tt: up and down passes at 0.05 V/ns differed by 2 x 4 mV), so one pass slow enough for 1e-4 would
# take hundreds of ns; the lag has opposite signs on the way up and down, and their average cancels it
# to first order; the bias's coupling to the moving control (a few tens of uV on vbn) also changes sign
# with the direction. What was left at mid control, in runs with 4 ns and 12 periods a pass, was 5e-4
# of f at most, below the held value (vco_ramp_check.csv has it for every band). No figure depends on
# the ramp's points: f_lo and f_hi are the curve's held ends, f_mid the supply holds' mean; the points
# are the curve between them (vco_ramp.csv).
# Each pass takes N_RAMP periods at the band's low end, and T_RAMP at least: the lag's error of a pass is
# about (f_hi - f_lo) / f x 0.15 / (periods in the pass), the same in every band when counted in periods
# (10: 1e-3 to 8e-3 a pass, before the average); the top bands, 10 periods in under 2 ns, get T_RAMP.
set N_RAMP   10
set T_RAMP   3e-9
set T_TURN   0.5e-9    ;# at vdd - V_END before f_hi: the lag (0.1 ns) relaxes; the curve is flat there
set T_EDGE   50e-12    ;# edge of the control and supply steps (the +1 % step, twice as large, 2 x)
set STEPS    50        ;# time steps a cycle at least at the band's top (trap: about -0.15 % at 50)
set T_CAP    5e-12     ;# largest time step at any frequency (docs/failures/vco-bench-step.md)
set F_FIRST  1.2e9     ;# frequency band 0's holds are planned for (its f_lo is 1.36 GHz at ss_hot, the lowest), Hz
set F_TOP0   4.0e9     ;# band 0's step is planned for this top (its top is 2.6 GHz at most): T_CAP
set F_UP     1.2       ;# a band's top is planned as the band below's f_hi times this (at most 1.17 seen)
set C_CNT    0.4f      ;# the divider's counter at div2_tspc's output: its clock inverter (3/4 fins,
                       ;# cells/div_counter.md), times cscale
# The counter itself is left out: two stages behind the buffer, it moved the ring's period by less than
# 1e-7 (band 8 at tt, 10 ns from the same start, with and without it: the same periods to 7 digits,
# docs/vco-ramp-check.md) and cost more than half of each run's time (166 of the deck's 343 devices).
# The frequency is read at the ring's outputs, not at divclk: the buffer's delay follows the divider's
# state (div2_tspc's clock load differs between its two phases), so divclk's single periods wander by
# 1e-3 (ff_cold) where the ring's own wander by 3e-5; the mean frequency is the same at either node.

set corner [::avrin::ng::env]
set dir    [dict get $corner dir]
set vdd    [dict get $corner vdd]
file mkdir $dir

# The run plan of one band: event times (s) and the largest time step, from the planned frequencies:
# FLO, FHI, FMID at or below the band's own (a hold is long enough for N whole periods at them), FTOP at
# or above its highest (the step is a fiftieth of its period).
proc plan {flo fhi fmid ftop} {
    global T_SETTLE N_HOLD N_PUSH N_RAMP T_RAMP T_TURN T_EDGE STEPS T_CAP
    # a window of (N + 1.5) periods holds N whole periods between its first and last edge at any phase
    set p [dict create tmax [expr {min($T_CAP, 1.0 / ($STEPS * $ftop))}]]
    set ramp [expr {max($T_RAMP, $N_RAMP / $flo)}]
    dict set p lo0  $T_SETTLE
    dict set p lo1  [expr {$T_SETTLE + ($N_HOLD + 1.5) / $flo}]
    dict set p up1  [expr {[dict get $p lo1] + $ramp}]
    dict set p hi0  [expr {[dict get $p up1] + $T_TURN}]
    dict set p hi1  [expr {[dict get $p hi0] + ($N_HOLD + 1.5) / $fhi}]
    dict set p dn1  [expr {[dict get $p hi1] + $ramp}]
    dict set p vlo0 [expr {[dict get $p dn1] + $T_SETTLE}]
    dict set p vlo1 [expr {[dict get $p vlo0] + ($N_PUSH + 1.5) / $fmid}]
    dict set p vhi0 [expr {[dict get $p vlo1] + $T_SETTLE}]
    dict set p vhi1 [expr {[dict get $p vhi0] + ($N_PUSH + 1.5) / $fmid}]
    return $p
}

# The deck of band CODE on plan P, with node shunts of RSHUNT Ohm (run_shunted's argument); it writes
# its waveforms to DATA. vctrl is held VCTL = vdd - vctrl below vdd, a PWL through the run.
proc deck {code p data rshunt} {
    global root corner vdd V_END PUSH R_PIN T_EDGE C_CNT
    set v_lo $V_END
    set v_hi [expr {$vdd - $V_END}]
    set v_mid [expr {($v_lo + $v_hi) / 2}]
    foreach k {lo1 up1 hi1 dn1 vlo1} { set $k [dict get $p $k] }
    set e2 [expr {2 * $T_EDGE}]
    set vctl [list 0 [expr {$vdd - $v_lo}] $lo1 [expr {$vdd - $v_lo}] $up1 [expr {$vdd - $v_hi}] \
        $hi1 [expr {$vdd - $v_hi}] $dn1 [expr {$vdd - $v_lo}] [expr {$dn1 + $T_EDGE}] [expr {$vdd - $v_mid}]]
    set vsup [list 0 $vdd $dn1 $vdd [expr {$dn1 + $T_EDGE}] [expr {$vdd * (1 - $PUSH)}] \
        $vlo1 [expr {$vdd * (1 - $PUSH)}] [expr {$vlo1 + $e2}] [expr {$vdd * (1 + $PUSH)}]]
    set pwl {}
    foreach {name list} [list vctl $vctl vsup $vsup] {
        set pts {}
        foreach {t v} $list { lappend pts [format "%.6g %.6g" $t $v] }
        dict set pwl $name "PWL([join $pts { }])"
    }
    set lines [list "* Avrin oscillator bench, [dict get $corner corner]: band $code, vctrl ramped up and down, then vdd -1 % and +1 % at mid control" \
        ".include [dict get $corner header]" ".include [dict get $corner netlist]" \
        ".include $root/spice/vco.spice" \
        "* rshunt: $rshunt Ohm from every node to ground, so that the divider stage's dynamic nodes have" \
        "* an operating point (docs/failures/vco-bench-op.md); nA at most a node." \
        ".options method=trap rshunt=$rshunt" \
        "vsup vdd 0 [dict get $pwl vsup]" \
        "* vctrl held to vdd, as the loop filter's capacitors hold it" \
        "vctl vdd vctrl [dict get $pwl vctl]" \
        "* static pins from vdd or 0 through the source resistance" \
        "ren vdd en {$R_PIN*rscale}" "cwen en 0 {cwire}"]
    foreach i {0 1 2 3} bit [::avrin::fixture::code_bits $code 4] {
        lappend lines [expr {$bit ? "rb$i vdd b$i {$R_PIN*rscale}" : "rb$i b$i 0 {$R_PIN*rscale}"}] "cwb$i b$i 0 {cwire}"
    }
    lappend lines \
        "xbias en vbn vbp vmid vdd 0 bias_cgm" \
        "* the vco on a supply of its own (the same voltage), so that its current can be read" \
        "vring vdd vring 0" \
        "xvco vctrl b0 b1 b2 b3 vbn outp outn vring 0 vco" \
        "* the divider's buffer and the divider's input stage; its output carries the counter's clock load" \
        "xbd outp outn divclk vbn vdd 0 out_buffer" \
        "xd2 divclk q2 q2b vdd 0 div2_tspc" \
        "ccnt q2 0 {$C_CNT*cscale}" \
        "* wire loads of the nets local to this bench" \
        "cw1 vbn 0 {cwire}" "cw2 vbp 0 {cwire}" "cw3 vmid 0 {cwire}" "cw4 outp 0 {cwire}" "cw5 outn 0 {cwire}" \
        "cw6 divclk 0 {cwire}" "cw7 q2 0 {cwire}" "cw8 q2b 0 {cwire}" "cw9 vctrl 0 {cwire}" \
        "* the ring's outputs held apart during the operating point, released at the start: the kick" \
        "* that starts the ring (its balanced operating point, a high-gain one, also made the op fail)" \
        [format ".ic v(outp)=%g v(outn)=%g" $vdd [expr {$vdd - 0.3}]] \
        [format ".tran %g %g 0 %g" [dict get $p tmax] [dict get $p vhi1] [dict get $p tmax]] \
        ".control" "set wr_singlescale" "set wr_vecnames" "set numdgt=15" "run" \
        "wrdata $data v(outp) v(outn) v(vctrl) v(vdd) i(vring)" ".endc" ".end"
    return [join $lines \n]
}

# One band: run it (run_shunted retries a failed operating point with the fixture's next shunt) and
# measure it. Returns a dict: the band dict of vco_figures (band v_lo v_hi f_lo f_hi f_mid f_mid_vlo
# f_mid_vhi), curve (the averaged ramp, {c f d} a point), ivco (A), and the checks.
proc run_band {code p} {
    global dir vdd V_END N_HOLD N_PUSH HOLD_TOL
    set name [format "vco_b%02d" $code]
    set data [file join $dir $name.txt]
    file delete -force $data
    ::avrin::fixture::run_shunted $dir $name [list deck $code $p $data]
    if {![file readable $data]} { error "$name wrote no waveforms ($data)" }
    set w [::avrin::meas::rising_rows [::avrin::meas::read_wrdata $data]]
    foreach key {time v(outp) v(outn) v(vctrl) v(vdd) i(vring)} {
        if {![dict exists $w $key]} { error "$name: $data has no column $key" }
    }
    set t [dict get $w time]
    if {[lindex $t end] < 0.999 * [dict get $p vhi1]} { error "$name: the run stopped at [lindex $t end] s, before [dict get $p vhi1] s" }
    set diff {}
    foreach a [dict get $w v(outp)] b [dict get $w v(outn)] { lappend diff [expr {$a - $b}] }
    set edges [::avrin::meas::edges $t $diff 0 rise]
    set b [dict create band $code v_lo $V_END v_hi [expr {$vdd - $V_END}]]
    set checks {}
    foreach {key t0 t1 n} [list f_lo lo0 lo1 $N_HOLD f_hi hi0 hi1 $N_HOLD f_mid_vlo vlo0 vlo1 $N_PUSH f_mid_vhi vhi0 vhi1 $N_PUSH] {
        set t0 [dict get $p $t0]; set t1 [dict get $p $t1]
        if {[catch {::avrin::meas::hold_hz $edges $t0 $t1 $n $HOLD_TOL} f]} { error "$name, $key: $f" }
        dict set b $key $f
        dict set checks drift_$key [::avrin::meas::hold_drift $edges $t0 $t1]
    }
    # the ramp's passes: the periods wholly within each
    set pts [::avrin::meas::period_points $edges $t [dict get $w v(vctrl)]]
    set up {}; set down {}
    foreach a [lrange $edges 0 end-1] e [lrange $edges 1 end] q $pts {
        if {$a >= [dict get $p lo1] && $e <= [dict get $p up1]} { lappend up $q }
        if {$a >= [dict get $p hi1] && $e <= [dict get $p dn1]} { lappend down $q }
    }
    # the average at every point of either pass: the up pass's controls with the down pass between its
    # points, and the down pass's with the up pass's (its half difference turned to up - down)
    set curve [::avrin::meas::pass_average $up $down]
    foreach q [::avrin::meas::pass_average $down $up] {
        lassign $q c f d
        lappend curve [list $c $f [expr {-$d}]]
    }
    set curve [lsort -real -unique -index 0 $curve]
    # f_mid: the mean of the two supply holds, whose vctrl (held to vdd) and vdd lie 1 % either side of
    # mid control at nominal vdd, so their mean is that point's frequency to second order (6e-5 in a
    # run of band 8 at tt that also held nominal vdd). The ramp's own value there is the check.
    dict set b f_mid [expr {([dict get $b f_mid_vlo] + [dict get $b f_mid_vhi]) / 2}]
    dict set checks f_mid_ramp [::avrin::meas::curve_hz $curve [expr {$vdd / 2.0}]]
    set lag 0.0
    foreach q $curve { set lag [expr {max($lag, abs([lindex $q 2]) / [lindex $q 1])}] }
    dict set checks lag $lag
    dict set checks points [llength $curve]
    # the vco's own supply current, the mean over the two supply holds (their mean is mid control at
    # nominal vdd to second order), A
    set i [dict get $w i(vring)]
    set ia [::avrin::meas::mean_power $t $i 1.0 [dict get $p vlo0] [dict get $p vlo1]]
    # (the last sample is the run's end, which wrdata may print a hair before vhi1)
    set ib [::avrin::meas::mean_power $t $i 1.0 [dict get $p vhi0] [expr {min([dict get $p vhi1], [lindex $t end])}]]
    return [dict create band $b curve $curve ivco [expr {($ia + $ib) / 2e3}] checks $checks]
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
