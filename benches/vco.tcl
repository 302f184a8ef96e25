#!/usr/bin/env tclsh
# The oscillator bench: the vco (four ring stages, their cap banks and varactors) with its bias
# (bias_cgm, en tied high through the bench's source resistance) and one out_buffer on the ring's
# outputs loaded by the divider (spice/divider.spice, ratio pins tied for M = 8). The frequency is
# measured at that buffer's CMOS output (divclk, the divider's input). The second out_buffer of the
# PLL (clk_out) is left out: its input is a small pair (well under 1 fF a side against the ring's
# 40 to 150 fF) and its kit clock-buffer load cost a quarter of the run time.
#
# It runs under the sign-off (signoff sim signoff/avrin.toml vco --corner tt), which gives the corner's
# header (models, temperature, vdd, rscale, cscale, cwire) and the cells' netlists. For every band code
# 0..15, five runs, one deck each, one ngspice at a time:
#   f_lo, f_hi           vctrl at the ends of the range that the charge pump holds (V_END above 0 and
#                        below vdd), nominal vdd
#   f_mid                vctrl at the middle of that range, nominal vdd
#   f_mid_vlo, f_mid_vhi mid control at vdd -1 % and +1 %, vctrl held to vdd (the loop filter's
#                        capacitors return to vdd), for the supply pushing
# vctrl is set by a source from vdd, as the loop filter holds it. Band, enable and ratio pins are driven
# from vdd or 0 through R_PIN. Each run's frequency is .meas'd in ngspice: N_MEAS periods of divclk
# (rising crossings of vdd/2) after N_SKIP cycles that follow T_START of start-up.
# Figures (from benches/lib/measure.tcl, ::avrin::meas::vco_figures): fmin_ghz, fmax_ghz, overlap_pct,
# pushing, kvco_b0 .. kvco_b15 (GHz/V); also ring_ma (the vco's own supply current at band 8, mid
# control, mA) and cpu_s (the bench's CPU time with its ngspice runs). Each run's result is written to
# $SIGNOFF_DIR/vco_bands.csv (band, vctrl, vdd, f_hz), for scripts/plot_tuning.py.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib ngspice.tcl]
source [file join $root benches lib measure.tcl]

# ---- Stimulus and run plan (every number here, none in the decks) ----
set V_END    0.15      ;# control range: V_END .. vdd - V_END (what the charge pump holds), V
set PUSH     0.01      ;# supply step for the pushing, each way, share of vdd
set R_PIN    1k        ;# source resistance of the band, enable and ratio pins (times rscale)
set M_RATIO  8         ;# divider ratio pins m3..m0 (N = 16)
set T_START  0.5e-9    ;# start-up before counting: the kicked ring's first divclk edge comes at 0.45 ns
set N_SKIP   1         ;# cycles skipped after T_START (the period settles within one, tt, band 0)
set N_MEAS   4         ;# periods measured (even: the divide-by-2 behind the buffer alternates them);
                       ;# 0.1 ps of crossing error is 1e-4 of 4 periods at 4 GHz, 0.005 %/% of pushing
set STEPS    50        ;# time steps a cycle at least: trap's frequency error is about -0.15 % there,
                       ;# the same in the vdd -1 % and +1 % runs, so the pushing does not see it
set T_CAP    5e-12     ;# largest time step at any frequency (6 ps aborted once at ff_cold, docs/failures/vco-bench-step.md)
set F_FIRST  1.0e9     ;# lowest frequency band 0's first run is planned for (below every corner's), Hz
set C_FB     1f        ;# the divider's output load (the PFD's input; times cscale)
set RSHUNTS  {1e8 1e9 1e10} ;# node shunts tried in turn for the operating point, Ohm

set corner [::avrin::ng::env]
set dir    [dict get $corner dir]
set vdd    [dict get $corner vdd]
file mkdir $dir
if {![file readable [file join $root spice divider.spice]]} { error "spice/divider.spice is missing" }

# A deck for band CODE, control voltage VCTRL (absolute at nominal vdd; the source holds vdd - VCTRL
# across vdd and vctrl), supply SCALE x vdd. Its length holds the counted cycles at F_LOW (the lowest
# frequency the run may have); its step is planned for F_STEP (the frequency it is expected to have).
proc deck {name code vctrl scale f_low f_step rshunt} {
    global root corner dir vdd R_PIN M_RATIO T_START N_SKIP N_MEAS STEPS T_CAP C_FB
    set tstop [expr {$T_START + ($N_SKIP + $N_MEAS + 1.5) / $f_low}]
    set tmax  [expr {min($T_CAP, 1.0 / ($STEPS * $f_step))}]
    set lines [list "* Avrin oscillator bench, [dict get $corner corner]: band $code, vctrl $vctrl (held to vdd), vdd x $scale" \
        ".include [dict get $corner header]" ".include [dict get $corner netlist]" \
        ".include $root/spice/vco.spice" ".include $root/spice/divider.spice" \
        "* rshunt: $rshunt Ohm from every node to ground, so that the divider's dynamic and latched" \
        "* nodes have an operating point (without it the op failed at every corner). At 100 MOhm, 7 nA" \
        "* at most a node: 0.1 % of the bias's smallest branch, nothing against the ring's loads." \
        ".options method=trap rshunt=$rshunt" \
        ".param vsup={vdd*$scale}" \
        "vsup vdd 0 {vsup}" \
        "* vctrl held to vdd, as the loop filter's capacitors hold it" \
        "vctl vdd vctrl {vdd-$vctrl}" \
        "* static pins from vdd or 0 through the source resistance" \
        "ven en_s 0 {vsup}" "ren en_s en {$R_PIN*rscale}" "cwen en 0 {cwire}"]
    foreach i {0 1 2 3} {
        set bit [expr {($code >> $i) & 1}]
        lappend lines "vb$i b${i}_s 0 [expr {$bit ? "{vsup}" : 0}]" "rb$i b${i}_s b$i {$R_PIN*rscale}" "cwb$i b$i 0 {cwire}"
        set bit [expr {($M_RATIO >> $i) & 1}]
        lappend lines "vm$i m${i}_s 0 [expr {$bit ? "{vsup}" : 0}]" "rm$i m${i}_s m$i {$R_PIN*rscale}" "cwm$i m$i 0 {cwire}"
    }
    lappend lines \
        "xbias en vbn vbp vmid vdd 0 bias_cgm" \
        "* the vco on a supply of its own (the same voltage), so that its current can be read" \
        "vring vring 0 {vsup}" \
        "xvco vctrl b0 b1 b2 b3 vbn outp outn vring 0 vco" \
        "* the divider's buffer, measured at its CMOS output" \
        "xbd outp outn divclk vbn vdd 0 out_buffer" \
        "xdiv divclk m0 m1 m2 m3 fb vdd 0 divider" \
        "cfb fb 0 {$C_FB*cscale}" \
        "* wire loads of the nets local to this bench" \
        "cw1 vbn 0 {cwire}" "cw2 vbp 0 {cwire}" "cw3 vmid 0 {cwire}" "cw4 outp 0 {cwire}" "cw5 outn 0 {cwire}" \
        "cw6 divclk 0 {cwire}" "cw7 fb 0 {cwire}" "cw8 vctrl 0 {cwire}" \
        "* the ring's outputs held apart during the operating point, released at the start: the kick" \
        "* that starts the ring (its balanced operating point, a high-gain one, also made the op fail)" \
        ".ic v(outp)={vsup} v(outn)={vsup-0.3}" \
        [format ".tran %g %g 0 %g" $tmax $tstop $tmax] \
        [format ".meas tran t_a when v(divclk)={vsup/2} rise=%d from=%g" [expr {$N_SKIP + 1}] $T_START] \
        [format ".meas tran t_b when v(divclk)={vsup/2} rise=%d from=%g" [expr {$N_SKIP + 1 + $N_MEAS}] $T_START] \
        ".meas tran f_hz param='$N_MEAS/(t_b-t_a)'" \
        [format ".meas tran ivco avg i(vring) from=%g to=%g" $T_START $tstop] \
        ".end"
    set file [file join $dir $name.sp]
    set fh [open $file w]; puts $fh [join $lines \n]; close $fh
    return $file
}

# One run: {frequency in Hz, the vco's supply current in A}. The operating point of decks that hold
# the divider is fragile (docs/failures/vco-bench-op.md): a run whose op meets a singular matrix or
# fails is run again with the next value of RSHUNTS; each run is judged whole by ::avrin::ng::run, and
# only a clean one gives a figure. A run too short for its frequency (its last counted crossing
# missing) runs once more, twice as long. Every other failure, or all shunts failing, is an error.
proc run_hz {name code vctrl scale f_low f_step} {
    global dir RSHUNTS
    set log [file join $dir $name.log]
    foreach rshunt $RSHUNTS {
        set failed [catch {
            set figures [::avrin::ng::run [deck $name $code $vctrl $scale $f_low $f_step $rshunt] $log {t_b f_hz ivco}]
            if {![dict exists $figures f_hz]} {
                set figures [::avrin::ng::run [deck $name $code $vctrl $scale [expr {$f_low / 2}] $f_step $rshunt] $log]
            }
        } message]
        if {!$failed} { break }
        if {![regexp {singular matrix|op failed|operating point} $message]} { error $message }
        puts stderr "$name: rshunt $rshunt: $message"
    }
    if {$failed} { error "$name: the operating point failed with every rshunt of $RSHUNTS: $message" }
    foreach key {f_hz ivco} { if {![dict exists $figures $key]} { error "$name printed no $key" } }
    set f [dict get $figures f_hz]
    if {$f <= 0} { error "$name: f_hz = $f" }
    return [list $f [dict get $figures ivco]]
}

set v_lo  $V_END
set v_hi  [expr {$vdd - $V_END}]
set v_mid [expr {($v_lo + $v_hi) / 2}]
set csv [open [file join $dir vco_bands.csv] w]
puts $csv "band,vctrl,vdd,f_hz"
set bands {}
set ring_ma {}
# Plan: a band's f_lo run is planned from the band below it (its f_lo less 10 %; band 0 from F_FIRST),
# its f_hi run from its own f_lo (the step for 1.3 x f_lo), the three mid runs from f_lo (the step for
# the middle of f_lo and f_hi, the same step in all three).
set f_prev [expr {$F_FIRST / 0.9}]
for {set code 0} {$code < 16} {incr code} {
    set b [dict create band $code v_lo $v_lo v_hi $v_hi]
    set name [format "vco_b%02d" $code]
    set f_low [expr {0.9 * $f_prev}]
    lassign [run_hz ${name}_f_lo $code $v_lo 1 $f_low $f_low] f_lo ivco
    lassign [run_hz ${name}_f_hi $code $v_hi 1 $f_lo [expr {1.3 * $f_lo}]] f_hi ivco
    set f_step [expr {($f_lo + $f_hi) / 2}]
    set f_low  [expr {0.9 * min($f_lo, $f_hi)}]
    lassign [run_hz ${name}_f_mid $code $v_mid 1 $f_low $f_step] f_mid ivco
    if {$code == 8} { set ring_ma [expr {-1e3 * $ivco}] }
    lassign [run_hz ${name}_f_mid_vlo $code $v_mid [expr {1 - $PUSH}] $f_low $f_step] f_mid_vlo ivco
    lassign [run_hz ${name}_f_mid_vhi $code $v_mid [expr {1 + $PUSH}] $f_low $f_step] f_mid_vhi ivco
    foreach {key vc scale} [list f_lo $v_lo 1 f_hi $v_hi 1 f_mid $v_mid 1 \
                                f_mid_vlo $v_mid [expr {1 - $PUSH}] f_mid_vhi $v_mid [expr {1 + $PUSH}]] {
        dict set b $key [set $key]
        # vctrl as it sits in the run: vdd - vc below the (scaled) supply
        puts $csv [format "%d,%.4f,%.4f,%.6e" $code [expr {$vdd * $scale - ($vdd - $vc)}] [expr {$vdd * $scale}] [set $key]]
    }
    flush $csv
    lappend bands $b
    set f_prev [expr {min($f_lo, $f_hi)}]
}
close $csv

set fig [::avrin::meas::vco_figures $bands]
foreach key {fmin_ghz fmax_ghz overlap_pct pushing} { puts [format "%s = %.4f" $key [dict get $fig $key]] }
set i 0
foreach k [dict get $fig kvco] { puts [format "kvco_b%d = %.4f" $i $k]; incr i }
# The vco's own supply current (four stages and their banks' inverters) at band 8, mid control.
puts [format "ring_ma = %.4f" $ring_ma]

# CPU time: this process and the ngspice runs it waited for.
puts [format "cpu_s = %.1f" [::avrin::ng::cpu_s]]
