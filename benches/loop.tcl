#!/usr/bin/env tclsh
# The loop bench: the whole transistor PLL at N = 16 (M = 8), from a preset band, ratio and control
# voltage, with the reference stepped by a phase error, run until settled and then 32 reference cycles more.
#
# It runs under the sign-off (signoff sim signoff/avrin.toml loop --corner tt), which gives the corner's
# header (models, temperature, vdd, rscale, cscale, cwire) and the cells' netlists. The steps:
#   1. Band: a binary search over the 16 codes, as the logic's band search does, on the oscillator
#      fixture (vco, bias, both out_buffers, the divider) at mid control: the band whose frequency at mid
#      control lies nearest to 16 x 250 MHz.
#   2. Preset control voltage: fixture runs in that band at mid control and 0.1 V either side, the
#      parabola through them solved for 4 GHz, one more run there and a Newton step (vpre; the loop
#      filter's nodes start there, as after the logic's hold).
#   3. Two short runs of the whole PLL with the reference held low: the first shows the charge that the
#      PFD's power-up state puts on C1 before the first comparison (start_charge_mv), the second starts
#      the filter that much lower (vstart) and finds the divided clock's first rising edge; the
#      reference's first edge is then placed PHASE_STEP ahead of it at the PFD's inputs.
#   4. The main run: the whole PLL, its reference from an edge source (25 ps edges) through a source
#      resistance and two kit buffers, clk_out into a kit clock buffer and a clock-root load, on supplies
#      of their own; run for SETTLE_NS and then 32 reference cycles more.
# Figures, over the last 32 reference cycles: wander_ps (phase error peak to peak at the PFD's inputs),
# static_phase_ps (|mean| of that error), fout_ppm (clk_out against 4 GHz), spur_dbc (reference spur from
# clk_out's phase modulation), power_mw (the PLL's own supply), duty_error_pct (clk_out); also settle_ns,
# band, vpre, preset_check_ppm (the fixture's run at the parabola's root against 4 GHz), pfd_start_state
# (0: up and dn low out of the operating point, 1: up high, 2: dn high), start_charge_mv, vstart,
# start_left_mv (C1 at the first reference edge against vpre, in the second short run), first_fb_ns,
# in_lock, sim_ns and cpu_s_per_ns (CPU time of the main run per simulated ns, for planning CI).
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib ngspice.tcl]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib fixture.tcl]

# ---- Stimulus (every number here, none in the decks) ----
set FREF       250e6          ;# reference, Hz
set M          8              ;# counter ratio; N = 2M = 16
set PHASE_STEP 300e-12        ;# the reference leads the divided clock by this at the first edge, s
set EDGE       25e-12         ;# reference source's edges (10-90 %), s
set RSRC       100            ;# reference source resistance, Ohm
set SETTLE_NS  [expr {[info exists ::env(AVRIN_SETTLE_NS)] ? $::env(AVRIN_SETTLE_NS) : 400}] ;# the loop design settles a 300 ps step in about 350 ns (tt)
set WINDOW     32             ;# reference cycles judged at the end
set TMAX       5e-12          ;# largest time step: 50 steps per 4 GHz cycle (see docs/failures/loop-speed.md)
set CLOCK_ROOT_F 20e-15       ;# the tile's clock root after the kit clock buffer, F

set corner [::avrin::ng::env]
set dir    [dict get $corner dir]
set vdd    [dict get $corner vdd]
set ftarget [expr {2 * $M * $FREF}]
set tref [expr {1.0 / $FREF}]

# ---- 1 and 2: band and preset control voltage on the oscillator fixture ----
set vmid_ctrl [expr {$vdd / 2.0}]
set search [::avrin::fixture::band_search $corner $ftarget $vmid_ctrl]
set band [dict get $search band]
set preset [::avrin::fixture::preset_vctrl $corner $band $ftarget [dict get $search f_hz]]
set vpre [dict get $preset vctrl]
puts "band = $band"
puts "vpre = $vpre"
puts "preset_check_ppm = [expr {([dict get $preset f_check] / $ftarget - 1) * 1e6}]"

# ---- the PLL deck, with the reference's edges given as a list of rising-edge times ----
proc pll_deck {corner band vpre rising tstop record rshunt} {
    global root M EDGE RSRC TMAX CLOCK_ROOT_F tref
    set vdd [dict get $corner vdd]
    # Reference edges: a PWL of 25 ps ramps between 0 and vdd at each listed rising edge, falling half a
    # period later.
    set pwl [list 0 0]
    foreach t $rising {
        set tf [expr {$t + $tref / 2.0}]
        lappend pwl [expr {$t - $EDGE / 1.6}] 0 [expr {$t + $EDGE / 1.6}] $vdd
        lappend pwl [expr {$tf - $EDGE / 1.6}] $vdd [expr {$tf + $EDGE / 1.6}] 0
    }
    set bits [::avrin::fixture::code_bits $band 4]
    set mbits [::avrin::fixture::code_bits $M 4]
    set lines [list "* Avrin loop bench: the whole PLL at [dict get $corner corner], band $band, M = $M" \
        ".include [dict get $corner header]" ".include [dict get $corner netlist]" \
        {*}[::avrin::fixture::model_includes] [::avrin::fixture::pll_text] ".options method=trap rshunt=$rshunt" \
        "* the PLL's own supply, measured for power; bench drivers and loads on another" \
        "vpll vdd_pll 0 {vdd}" "vbench vdd_b 0 {vdd}" \
        "* reference: an edge source, its source resistance, two kit buffers" \
        "vref ref_src 0 PWL([join $pwl { }])" "rref ref_src ref_a $RSRC" \
        "xrefb1 0 vdd_b ref_a ref_b BUFx2_ASAP7_75t_R" "xrefb2 0 vdd_b ref_b ref BUFx4_ASAP7_75t_R" \
        "cw_ref_a ref_a 0 {cwire}" "cw_ref_b ref_b 0 {cwire}" "cw_ref ref 0 {cwire}" \
        "* static inputs held at a rail through 1 kOhm, as the logic would hold them: en high, hold low, band, M" \
        [::avrin::fixture::tie en 1 vdd_b] [::avrin::fixture::tie hold 0 vdd_b]]
    foreach name {b0 b1 b2 b3} bit $bits { lappend lines [::avrin::fixture::tie $name $bit vdd_b] }
    foreach name {m0 m1 m2 m3} bit $mbits { lappend lines [::avrin::fixture::tie $name $bit vdd_b] }
    lappend lines "xpll vdd_pll 0 ref en hold b0 b1 b2 b3 m0 m1 m2 m3 clk_out fb wide pll" \
        "* clk_out drives the tile's clock root through a kit clock buffer; fb and wide go to the logic" \
        "xroot 0 vdd_b clk_out root BUFx12f_ASAP7_75t_R" "croot root 0 {$CLOCK_ROOT_F*cscale}" \
        "xfbl 0 vdd_b fb fb_logic INVx1_ASAP7_75t_R" "xwidel 0 vdd_b wide wide_logic INVx1_ASAP7_75t_R" \
        "cw_clk_out clk_out 0 {cwire}" "cw_fb fb 0 {cwire}" "cw_wide wide 0 {cwire}" "cw_root root 0 {cwire}" \
        "cw_fbl fb_logic 0 {cwire}" "cw_widel wide_logic 0 {cwire}" \
        "* start: the loop filter's nodes at the preset, the ring given a push so that it starts at once" \
        [::avrin::fixture::loop_filter_ic xpll.xlf $vpre] \
        ".ic v(xpll.outp)={vdd} v(xpll.outn)={vdd-0.3}" \
        "* the PFD starts with both flip-flops clear (y nodes high), as it is after a reference edge and a" \
        "* divided edge: out of a free operating point it came up with up or dn high and ran the pump for" \
        "* the nanoseconds until the first edge (docs/failures/loop-preset.md). 30 mV short of the rail:" \
        "* an .ic at a device's own source rail left that device's internal nodes singular." \
        ".ic v(xpll.xpfd.yu)={vdd-0.03} v(xpll.xpfd.yd)={vdd-0.03}" \
        "* the reference chain starts low (the source's first value): a first guess for the operating" \
        "* point, without which it failed at ss_hot (docs/failures/loop-op.md)" \
        ".nodeset v(ref_a)=0 v(ref_b)=0 v(ref)=0" \
        ".tran 1p $tstop 0 $TMAX" \
        ".control" {*}[::avrin::fixture::model_control] "run"
    if {$record ne ""} {
        lappend lines "set wr_singlescale" "set wr_vecnames" "option numdgt=12" \
            "wrdata $record v(ref) v(fb) v(clk_out) i(vpll) v(xpll.vctrl) v(xpll.xlf.n1) v(xpll.up) v(xpll.dn)"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# ---- 3: where the divided clock's first edge falls with no reference edge yet ----
# The PFD's flip-flops come out of the operating point in any of their three states: with up (or dn)
# already high, the pump runs from t = 0 until the first fb edge (or the first reference edge), some
# nanoseconds, and leaves that charge on C1 as a frequency error that the loop's slow pole then takes
# hundreds of ns to remove (docs/failures/loop-preset.md). A first short run shows that charge as C1's
# voltage at the first reference edge's time; a second starts that much lower, so that C1 sits at the
# preset once the first comparison begins, and gives the divided clock's edges for placing the reference.
proc sample_at {times values t} {
    set i 0
    foreach tt $times { if {$tt >= $t} break; incr i }
    if {$i == 0 || $i >= [llength $times]} { error "no sample around $t s" }
    set t0 [lindex $times [expr {$i - 1}]]; set t1 [lindex $times $i]
    set v0 [lindex $values [expr {$i - 1}]]; set v1 [lindex $values $i]
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}
proc pre_run {name vstart} {
    global dir corner band vdd PHASE_STEP EDGE path
    set data [file join $dir $name.dat]
    ::avrin::fixture::run_shunted $dir $name [list pll_deck $corner $band $vstart {} 12e-9 $data]
    set wave [::avrin::meas::read_wrdata $data]
    set time [dict get $wave time]
    set fb_edges [::avrin::meas::edges $time [dict get $wave v(fb)] [expr {$vdd / 2}] rise]
    if {[llength $fb_edges] == 0} { error "$name: the divided clock gave no edge in the first 12 ns: the ring or the divider did not start" }
    # The first fb edge that leaves room for the reference chain's delay and the edge itself.
    set first ""
    foreach t $fb_edges { if {$t - $PHASE_STEP - $path > 4 * $EDGE} { set first $t; break } }
    if {$first eq ""} { error "$name: no divided-clock edge in the first 12 ns leaves room for the reference's first edge" }
    set t0 [expr {$first - $PHASE_STEP - $path}]
    # the PFD's state out of the operating point, read just after the start
    set t_state [expr {10 * $EDGE}]
    set state 0
    if {[sample_at $time [dict get $wave v(xpll.up)] $t_state] > $vdd / 2} { incr state 1 }
    if {[sample_at $time [dict get $wave v(xpll.dn)] $t_state] > $vdd / 2} { incr state 2 }
    return [dict create first $first t0 $t0 n1_t0 [sample_at $time [dict get $wave v(xpll.xlf.n1)] $t0] state $state]
}
set path [::avrin::fixture::reference_path_delay $corner]
set pre1 [pre_run pll_pre1 $vpre]
set dv [expr {[dict get $pre1 n1_t0] - $vpre}]
set vstart [expr {$vpre - $dv}]
set pre2 [pre_run pll_pre2 $vstart]
set t0 [dict get $pre2 t0]
puts "pfd_start_state = [dict get $pre1 state]"
puts "start_charge_mv = [expr {$dv * 1e3}]"
puts "vstart = $vstart"
puts "start_left_mv = [expr {([dict get $pre2 n1_t0] - $vpre) * 1e3}]"
puts "first_fb_ns = [expr {[dict get $pre2 first] * 1e9}]"

# ---- 4: the main run ----
set ncycles [expr {int(ceil($SETTLE_NS * 1e-9 / $tref)) + $WINDOW + 1}]
set rising {}
for {set k 0} {$k < $ncycles} {incr k} { lappend rising [expr {$t0 + $k * $tref}] }
set tstop [expr {$t0 + $ncycles * $tref}]
set data [file join $dir pll_main.dat]
set cpu0 [::avrin::ng::cpu_s]
::avrin::fixture::run_shunted $dir pll_main [list pll_deck $corner $band $vstart $rising $tstop $data]
set cpu_s [expr {[::avrin::ng::cpu_s] - $cpu0}]

# ---- figures ----
set wave [::avrin::meas::read_wrdata $data]
set time [dict get $wave time]
set half [expr {$vdd / 2}]
set ref_edges [::avrin::meas::edges $time [dict get $wave v(ref)] $half rise]
set fb_edges  [::avrin::meas::edges $time [dict get $wave v(fb)] $half rise]
set out_rise  [::avrin::meas::edges $time [dict get $wave v(clk_out)] $half rise]
set out_fall  [::avrin::meas::edges $time [dict get $wave v(clk_out)] $half fall]
# Each reference edge with the nearest divided edge: in lock the same pairs as the strict pairing; out of
# lock the slipping phase's sawtooth, which the lock rows then judge. in_lock says whether the strict
# pairing (one divided edge within half a period of every reference edge) held over the last cycles.
set pairs [::avrin::meas::phase_errors_nearest $ref_edges $fb_edges]
set in_lock [expr {![catch {::avrin::meas::phase_errors [lrange $ref_edges end-[expr {$WINDOW + 1}] end] $fb_edges} strict]
                   && [llength $strict] == $WINDOW + 2}]
set errors {}
foreach pair $pairs { lappend errors [lindex $pair 1] }
set fh [open [file join $dir loop_phase.csv] w]
puts $fh "t_ref_s,phase_error_s"
foreach pair $pairs { puts $fh [join $pair ,] }
close $fh
if {[llength $errors] < $WINDOW} { error "only [llength $errors] reference cycles were paired; $WINDOW are judged" }
set tw0 [lindex $pairs end-[expr {$WINDOW - 1}] 0]
set tw1 [expr {$tw0 + $WINDOW * $tref}]
if {$tw1 > [lindex $time end]} { set tw1 [lindex $time end] }
puts "in_lock = $in_lock"
if {![catch {::avrin::meas::settled_index $errors 10e-12 $WINDOW} settled]} {
    puts "settle_ns = [expr {([lindex $pairs $settled 0] - $t0) * 1e9}]"
} else {
    puts "note: the phase error never stayed within 10 ps peak to peak for $WINDOW cycles"
}
puts "wander_ps = [expr {[::avrin::meas::wander $errors $WINDOW] * 1e12}]"
puts "static_phase_ps = [expr {[::avrin::meas::static_phase $errors $WINDOW] * 1e12}]"
puts "fout_ppm = [::avrin::meas::fout_ppm $out_rise $tw0 $tw1 $ftarget]"
puts "spur_dbc = [::avrin::meas::spur_dbc $out_rise $tw0 $tw1 $FREF $ftarget]"
puts "power_mw = [::avrin::meas::mean_power $time [dict get $wave i(vpll)] $vdd $tw0 $tw1]"
puts "duty_error_pct = [::avrin::meas::duty_error_pct $out_rise $out_fall $tw0 $tw1]"
puts "sim_ns = [expr {$tstop * 1e9}]"
puts "cpu_s_per_ns = [expr {$cpu_s / ($tstop * 1e9)}]"
# The vctrl trace, thinned to one point a reference cycle, for the lock plot.
set fh [open [file join $dir loop_vctrl.csv] w]
puts $fh "t_s,vctrl_v"
set next 0.0
foreach t $time v [dict get $wave v(xpll.vctrl)] {
    if {$t >= $next} { puts $fh "$t,$v"; set next [expr {$t + $tref / 4}] }
}
close $fh
