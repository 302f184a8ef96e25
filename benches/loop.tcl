#!/usr/bin/env tclsh
# The loop bench: the whole transistor PLL at N = 16 (M = 8), from a preset band, ratio and control
# voltage, with the reference stepped by a phase error, run until settled and then 32 reference cycles more,
# or until the divided clock slips a cycle.
#
# It runs under the sign-off (signoff sim signoff/avrin.toml loop --corner tt), which gives the corner's
# header (models, temperature, vdd, rscale, cscale, cwire) and the cells' netlists. The steps:
#   1. Band: the logic's band search (its rule and numbers, rtl/avrin_params.svh; benches/lib/fixture.tcl)
#      on the oscillator fixture (vco, bias, both out_buffers, the divider) with vctrl held at the bias's
#      vmid, the logic's counts of divided edges computed from the fixture's frequencies. Calibration
#      failed is an error: the bench can't run.
#   2. Preset control voltage: fixture runs in that band at vmid and 0.1 V either side, the parabola
#      through them solved for 4 GHz, one more run there and a Newton step (vpre; the loop filter's
#      nodes start there).
#   3. A short run of the whole PLL with the reference held low and hold high finds the divided clock's
#      rising edges; the reference's first edge is then placed PHASE_STEP ahead of one at the PFD's inputs.
#   4. The main run: the whole PLL, its reference from an edge source (25 ps edges) through a source
#      resistance and two kit buffers, clk_out into a kit clock buffer and a clock-root load, on supplies
#      of their own. hold is high from the start, as the logic holds it through the band search: the
#      PFD is held clear (its clr) and the filter's switch ties vctrl to vmid. It falls HOLD_LEAD before
#      the first reference edge reaches the PFD, so the loop's first comparison is of that edge and the
#      divided edge PHASE_STEP after it, from a clear PFD (no .ic on the PFD). The run goes in steps until
#      settled (SETTLE_RUN cycles in a row within SETTLE_TOL) and then WINDOW reference cycles more, which
#      are judged; or until a cycle slip, where it ends; or for SETTLE_NS and WINDOW cycles at most.
# Figures, over the last 32 reference cycles (after a slip: over the cycles up to it, at most 32, which
# hold the slip): wander_ps (phase error peak to peak at the PFD's inputs), static_phase_ps (|mean| of
# that error), fout_ppm (clk_out against 4 GHz), spur_dbc (reference spur from clk_out's phase
# modulation), power_mw (the PLL's own supply), duty_error_pct (clk_out); also run_end (1 settled,
# 2 lost, 0 neither by SETTLE_NS), settle_ns or lost_ns, judged_cycles, band, vpre, preset_check_ppm
# (the fixture's run at the parabola's root against 4 GHz), hold_ns (hold's fall), pfd_start_state
# (0: up and dn stayed low from the start until the first reference edge reached the PFD; 1: up rose,
# 2: dn rose, 3: both), start_charge_mv and start_vctrl_mv (C1 and vctrl against vpre when the first
# reference edge reaches the PFD: what hold did to the preset), first_error_ps (the first cycle's
# phase error, the step as the loop saw it), first_fb_ns, in_lock, sim_ns and cpu_s_per_ns (CPU time
# of the main run per simulated ns, for planning CI).
#   5. The model beside the transistors: the blocks measured at this corner into a parameter folder
#      (benches/lib/model_blocks.tcl), then the behavioural loop without the logic (benches/lib/bhv_loop.tcl)
#      on the same step from the same start: the same band and ratio, the filter's nodes at the same
#      vpre, hold falling at the same time, the reference's first edge at the PFD at the same time and
#      the divided clock's first compared edge at the same offset from it (first_error_ps). It prints
#      model_error_pct: the largest gap, over every reference cycle of the transistor run's record,
#      between the two phase-error responses, as a share of PHASE_STEP (%), with the cycle where it
#      falls (model_error_at_ns, from the first reference edge at the PFD) and the model's own first
#      error and CPU time; loop_phase_model.csv and loop_vctrl_model.csv hold the model's response for
#      the lock plot.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib ngspice.tcl]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib fixture.tcl]
source [file join $root benches lib bhv_loop.tcl]

# ---- Stimulus (every number here, none in the decks) ----
set FREF       250e6          ;# reference, Hz
set M          8              ;# counter ratio; N = 2M = 16
set PHASE_STEP 300e-12        ;# the reference leads the divided clock by this at the first edge, s
set EDGE       25e-12         ;# reference source's edges (10-90 %), s
set RSRC       100            ;# reference source resistance, Ohm
set CSRC       20e-15         ;# the reference's wire at the source, F (times cscale): with RSRC a 2 ps time
                              ;# constant, near the largest step, which damps the trapezoidal rule's ringing
                              ;# on that node (behind 100 Ohm it had a few attofarads of the kit buffer's input:
                              ;# ff_cold's main run stopped there at 231 ns, docs/failures/loop-ff-cold-step.md)
set SETTLE_NS  [expr {[info exists ::env(AVRIN_SETTLE_NS)] ? $::env(AVRIN_SETTLE_NS) : 400}] ;# the longest settling allowed, ns
set WINDOW     32             ;# reference cycles judged at the end
set SETTLE_RUN 32             ;# settled: this many cycles in a row within SETTLE_TOL; WINDOW more are judged
                              ;# (8 judged ff_cold's slow tail, docs/failures/loop-settle-short.md; 16 judged
                              ;# the retuned loop's tail at ff_cold, wander 16.5 ps: docs/failures/loop-settle-tail.md)
set SETTLE_TOL 10e-12         ;# settled: SETTLE_RUN cycles in a row within this, peak to peak, s
set HOLD_LEAD  2e-9           ;# hold falls this long before the first reference edge reaches the PFD, s
                              ;# (about half a reference period, as the logic drops hold after a reference
                              ;# edge; at 1 ns ff_cold stopped at a time step too small, docs/failures/loop-ff-cold-step.md)
set HOLD_MIN   1e-9           ;# hold stays high this long at least: the operating point and the ring's start, s
set STEP_CYCLES 4             ;# the main run's steps, reference cycles (16 ns)
set TMAX       5e-12          ;# largest time step: 50 steps per 4 GHz cycle (see docs/failures/loop-speed.md)
set CLOCK_ROOT_F 20e-15       ;# the tile's clock root after the kit clock buffer, F

set corner [::avrin::ng::env]
set dir    [dict get $corner dir]
set vdd    [dict get $corner vdd]
set ftarget [expr {2 * $M * $FREF}]
set tref [expr {1.0 / $FREF}]

# ---- 1 and 2: band and preset control voltage on the oscillator fixture ----
set search [::avrin::fixture::band_search $corner $ftarget]
set band [dict get $search band]
set preset [::avrin::fixture::preset_vctrl $corner $band $ftarget [dict get $search vmid] [dict get $search f_hz]]
set vpre [dict get $preset vctrl]
puts "band = $band"
puts "search_vmid = [dict get $search vmid]"
puts "search_count = [dict get $search count]"
puts "note: band search at vmid [format %.4f [dict get $search vmid]] V, counts over [dict get $search window] reference cycles (code count ...): [dict get $search tried]; candidates k_lo [expr {[dict get $search k_lo] eq {} ? {none} : [dict get $search k_lo]}], k_hi [expr {[dict get $search k_hi] eq {} ? {none} : [dict get $search k_hi]}]"
puts "vpre = $vpre"
puts "preset_check_ppm = [expr {([dict get $preset f_check] / $ftarget - 1) * 1e6}]"

# ---- the PLL deck, with the reference's edges given as a list of rising-edge times ----
proc pll_deck {corner band vpre thold rising tstop record rshunt} {
    # RECORD: the file that a batch run writes its waveforms to; "steps" for the main run, which the
    # bench runs in steps and whose .control section then runs nothing itself. THOLD: the time hold
    # falls (the middle of its edge); empty: hold high throughout.
    global root M EDGE RSRC CSRC TMAX CLOCK_ROOT_F tref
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
        "* reference: an edge source, its source resistance and wire, two kit buffers" \
        "vref ref_src 0 PWL([join $pwl { }])" "rref ref_src ref_a $RSRC" "csrc ref_a 0 {$CSRC*cscale}" \
        "xrefb1 0 vdd_b ref_a ref_b BUFx2_ASAP7_75t_R" "xrefb2 0 vdd_b ref_b ref BUFx4_ASAP7_75t_R" \
        "cw_ref_a ref_a 0 {cwire}" "cw_ref_b ref_b 0 {cwire}" "cw_ref ref 0 {cwire}" \
        "* hold from the logic through 1 kOhm: high from the start (band search: vctrl tied to vmid, the PFD" \
        "* held clear), falling with a 25 ps edge" \
        [expr {$thold eq "" ? "vhold hold_src 0 $vdd"
               : "vhold hold_src 0 PWL(0 $vdd [expr {$thold - $EDGE / 1.6}] $vdd [expr {$thold + $EDGE / 1.6}] 0)"}] \
        "rtie_hold hold_src hold 1k" "cw_hold hold 0 {cwire}" \
        "* static inputs held at a rail through 1 kOhm, as the logic would hold them: en high, band, M" \
        [::avrin::fixture::tie en 1 vdd_b]]
    foreach name {b0 b1 b2 b3} bit $bits { lappend lines [::avrin::fixture::tie $name $bit vdd_b] }
    foreach name {m0 m1 m2 m3} bit $mbits { lappend lines [::avrin::fixture::tie $name $bit vdd_b] }
    lappend lines "xpll vdd_pll 0 ref en hold b0 b1 b2 b3 m0 m1 m2 m3 clk_out fb wide pll" \
        "* clk_out drives the tile's clock root through a kit clock buffer; fb and wide go to the logic" \
        "xroot 0 vdd_b clk_out root BUFx12f_ASAP7_75t_R" "croot root 0 {$CLOCK_ROOT_F*cscale}" \
        "xfbl 0 vdd_b fb fb_logic INVx1_ASAP7_75t_R" "xwidel 0 vdd_b wide wide_logic INVx1_ASAP7_75t_R" \
        "cw_clk_out clk_out 0 {cwire}" "cw_fb fb 0 {cwire}" "cw_wide wide 0 {cwire}" "cw_root root 0 {cwire}" \
        "cw_fbl fb_logic 0 {cwire}" "cw_widel wide_logic 0 {cwire}" \
        "* start: the loop filter's nodes at the preset, the ring given a push so that it starts at once;" \
        "* no .ic on the PFD: hold, its clr, holds both flip-flops clear from the operating point on" \
        [::avrin::fixture::loop_filter_ic xpll.xlf $vpre] \
        ".ic v(xpll.outp)={vdd} v(xpll.outn)={vdd-0.3}" \
        "* the reference chain starts low (the source's first value): a first guess for the operating" \
        "* point, without which it failed at ss_hot (docs/failures/loop-op.md)" \
        ".nodeset v(ref_a)=0 v(ref_b)=0 v(ref)=0" \
        ".tran 1p $tstop 0 $TMAX" \
        ".control" {*}[::avrin::fixture::model_control]
    if {$record ne "steps"} {
        lappend lines "run"
        lappend lines "set wr_singlescale" "set wr_vecnames" "option numdgt=12" \
            "wrdata $record v(ref) v(fb) v(clk_out) i(vpll) v(xpll.vctrl) v(xpll.xlf.n1) v(xpll.up) v(xpll.dn)"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# ---- 3: where the divided clock's first edge falls with no reference edge yet ----
# A short run of the whole PLL with the reference held low and hold high throughout gives the divided
# clock's first edges. The reference's first edge is placed PHASE_STEP ahead of the first of them that
# leaves room for hold: high HOLD_MIN at least, falling HOLD_LEAD before that reference edge reaches the
# PFD. Until hold falls the main run is this run, and HOLD_LEAD is under a divided period less the step,
# so the divided edge before it falls within hold and is not compared.
proc pre_run {name vstart} {
    global dir corner band vdd PHASE_STEP EDGE HOLD_LEAD HOLD_MIN path
    set data [file join $dir $name.dat]
    ::avrin::fixture::run_shunted $dir $name [list pll_deck $corner $band $vstart {} {} 12e-9 $data]
    set wave [::avrin::meas::read_wrdata $data]
    set time [dict get $wave time]
    set fb_edges [::avrin::meas::edges $time [dict get $wave v(fb)] [expr {$vdd / 2}] rise]
    if {[llength $fb_edges] == 0} { error "$name: the divided clock gave no edge in the first 12 ns: the ring or the divider did not start" }
    set first ""
    foreach t $fb_edges {
        if {$t - $PHASE_STEP - $HOLD_LEAD >= $HOLD_MIN && $t - $PHASE_STEP - $path > 4 * $EDGE} { set first $t; break }
    }
    if {$first eq ""} { error "$name: no divided-clock edge in the first 12 ns leaves room for hold and the reference's first edge" }
    return [dict create first $first t0 [expr {$first - $PHASE_STEP - $path}] thold [expr {$first - $PHASE_STEP - $HOLD_LEAD}]]
}
set path [::avrin::fixture::reference_path_delay $corner]
set pre [pre_run pll_pre $vpre]
set t0 [dict get $pre t0]
set thold [dict get $pre thold]
# the first reference edge at the PFD's input
set t_pfd [expr {$t0 + $path}]
puts "hold_ns = [expr {$thold * 1e9}]"
puts "first_fb_ns = [expr {[dict get $pre first] * 1e9}]"

# ---- 4: the main run, in steps ----
# The deck holds the longest run: SETTLE_NS and WINDOW + 1 reference cycles more. ngspice runs it in
# steps of STEP_CYCLES reference cycles; after each, the bench reads the reference and divided edges so
# far and ::avrin::meas::run_end decides where the run may end:
#   settled: SETTLE_RUN cycles in a row within SETTLE_TOL peak to peak; the run goes on WINDOW cycles
#            more, and those last WINDOW cycles are judged;
#   lost:    a cycle slip; the run ends there, and the cycles up to the slip (the last WINDOW of them,
#            or all if fewer), which hold it, are judged (from a preset a fraction of a percent off and
#            a 300 ps step, a loop that slips has not held lock: its wander is about a period);
#   neither by SETTLE_NS: the longest run, whose last WINDOW cycles are judged.
# Stopping is all the steps change: ngspice resumes each step from the state it halted in.
set ncycles [expr {int(ceil($SETTLE_NS * 1e-9 / $tref)) + $WINDOW + 1}]
set rising {}
for {set k 0} {$k < $ncycles} {incr k} { lappend rising [expr {$t0 + $k * $tref}] }
set tstop [expr {$t0 + $ncycles * $tref}]
set data [file join $dir pll_main.dat]
set edges_file [file join $dir pll_main_edges.dat]
proc first_step {t deck log mayfail} {
    set h [::avrin::ng::start $deck $log]
    if {[catch {::avrin::ng::advance $h $t} message]} {
        catch {::avrin::ng::finish $h}
        error $message
    }
    return $h
}
# Each reference rising edge with its nearest divided rising edge (phase_errors_nearest), from a
# record of v(ref) and v(fb); reference edges within half a period of the record's end are left out,
# as their divided edge may lie past the end.
proc loop_pairs {time ref fb} {
    global vdd tref
    set ref_edges {}
    foreach t [::avrin::meas::edges $time $ref [expr {$vdd / 2}] rise] {
        if {$t <= [lindex $time end] - $tref / 2} { lappend ref_edges $t }
    }
    return [::avrin::meas::phase_errors_nearest $ref_edges [::avrin::meas::edges $time $fb [expr {$vdd / 2}] rise]]
}
set cpu0 [::avrin::ng::cpu_s]
set t_next [expr {$t0 + $STEP_CYCLES * $tref}]
set h [::avrin::fixture::run_shunted $dir pll_main [list pll_deck $corner $band $vpre $thold $rising $tstop steps] {} \
           [list first_step $t_next]]
::avrin::ng::command $h "set wr_singlescale"
::avrin::ng::command $h "set wr_vecnames"
::avrin::ng::command $h "option numdgt=12"
set verdict [dict create state settling index {} need {}]
set t_end ""
while {1} {
    ::avrin::ng::command $h "wrdata $edges_file v(ref) v(fb)"
    set wave [::avrin::meas::read_wrdata $edges_file]
    set time [dict get $wave time]
    set tlast [lindex $time end]
    if {$t_end ne "" && $tlast >= $t_end} break
    if {$t_end eq "" && ![catch {loop_pairs $time [dict get $wave v(ref)] [dict get $wave v(fb)]} pairs]
        && ![catch {::avrin::meas::run_end $pairs $tlast $WINDOW $SETTLE_TOL $SETTLE_RUN} v]} {
        if {[dict get $v state] ne "settling"} {
            set verdict $v
            # a quarter period past the last needed cycle's end: that cycle's divided edge is in
            set t_end [expr {$t0 + ([dict get $v need] + 1.25) * $tref}]
            if {$tlast >= $t_end} break
        }
    }
    if {$tlast >= $tstop - 1e-15} break
    set t_next [expr {$t_end ne "" ? $t_end : min($tlast + $STEP_CYCLES * $tref, $tstop)}]
    if {![::avrin::ng::advance $h $t_next]} {
        # the deck's end reached: the longest run
        ::avrin::ng::command $h "wrdata $edges_file v(ref) v(fb)"
        break
    }
}
::avrin::ng::command $h "wrdata $data v(ref) v(fb) v(clk_out) i(vpll) v(xpll.vctrl) v(xpll.xlf.n1) v(xpll.up) v(xpll.dn)"
::avrin::ng::finish $h
set cpu_s [expr {[::avrin::ng::cpu_s] - $cpu0}]
puts "run_end = [dict get {settling 0 settled 1 lost 2} [dict get $verdict state]]"

# ---- figures ----
set wave [::avrin::meas::read_wrdata $data]
set time [dict get $wave time]
set half [expr {$vdd / 2}]
# Each reference edge with the nearest divided edge: in lock the same pairs as the strict pairing; out of
# lock the slipping phase's sawtooth, which the lock rows then judge. in_lock says whether the strict
# pairing (one divided edge within half a period of every reference edge) held over the last cycles.
set pairs [loop_pairs $time [dict get $wave v(ref)] [dict get $wave v(fb)]]
set ref_edges {}
foreach pair $pairs { lappend ref_edges [lindex $pair 0] }
set fb_edges  [::avrin::meas::edges $time [dict get $wave v(fb)] $half rise]
set out_rise  [::avrin::meas::edges $time [dict get $wave v(clk_out)] $half rise]
set out_fall  [::avrin::meas::edges $time [dict get $wave v(clk_out)] $half fall]
set in_lock [expr {![catch {::avrin::meas::phase_errors [lrange $ref_edges end-[expr {$WINDOW + 1}] end] $fb_edges} strict]
                   && [llength $strict] == $WINDOW + 2}]
set errors {}
foreach pair $pairs { lappend errors [lindex $pair 1] }
set fh [open [file join $dir loop_phase.csv] w]
puts $fh "t_ref_s,phase_error_s"
foreach pair $pairs { puts $fh [join $pair ,] }
close $fh
# The cycles judged: the last WINDOW; after a slip, where the run ended, all that the run holds if
# fewer (the slip's cycle and those of the step in which it was seen, up to STEP_CYCLES after it).
set judged $WINDOW
if {[dict get $verdict state] eq "lost" && [llength $errors] < $WINDOW} { set judged [llength $errors] }
if {[llength $errors] < $judged || $judged < 2} { error "only [llength $errors] reference cycles were paired; $judged are judged" }
set tw0 [lindex $pairs end-[expr {$judged - 1}] 0]
set tw1 [expr {$tw0 + $judged * $tref}]
if {$tw1 > [lindex $time end]} { set tw1 [lindex $time end] }
puts "in_lock = $in_lock"
# The start, from the main run: up and dn from just after the operating point until the first reference
# edge reaches the PFD (both low: a clear start), and C1 and vctrl there against the preset.
set state 0
foreach node {v(xpll.up) v(xpll.dn)} bit {1 2} {
    foreach t $time v [dict get $wave $node] {
        if {$t >= $t_pfd - 2 * $EDGE} break
        if {$t >= 10 * $EDGE && $v > $half} { incr state $bit; break }
    }
}
puts "pfd_start_state = $state"
puts "start_charge_mv = [expr {([::avrin::meas::sample_at $time [dict get $wave v(xpll.xlf.n1)] $t_pfd] - $vpre) * 1e3}]"
puts "start_vctrl_mv = [expr {([::avrin::meas::sample_at $time [dict get $wave v(xpll.vctrl)] $t_pfd] - $vpre) * 1e3}]"
puts "first_error_ps = [expr {[lindex $pairs 0 1] * 1e12}]"
if {[dict get $verdict state] eq "settled"} {
    puts "settle_ns = [expr {([lindex $pairs [dict get $verdict index] 0] - $t0) * 1e9}]"
} elseif {[dict get $verdict state] eq "lost"} {
    puts "lost_ns = [expr {([lindex $pairs [dict get $verdict index] 0] - $t0) * 1e9}]"
    puts "note: the divided clock slipped a cycle [expr {round(([lindex $pairs [dict get $verdict index] 0] - $t0) * 1e9)}] ns after the step: the loop did not hold lock; the run ended there"
    if {$judged < $WINDOW} { puts "note: the figures are over the $judged reference cycles that the run holds (to the slip and the step it was seen in), not $WINDOW" }
} else {
    puts "note: the phase error never stayed within [expr {$SETTLE_TOL * 1e12}] ps peak to peak for $SETTLE_RUN cycles in $SETTLE_NS ns"
}
puts "judged_cycles = $judged"
puts "wander_ps = [expr {[::avrin::meas::wander $errors $judged] * 1e12}]"
puts "static_phase_ps = [expr {[::avrin::meas::static_phase $errors $judged] * 1e12}]"
puts "fout_ppm = [::avrin::meas::fout_ppm $out_rise $tw0 $tw1 $ftarget]"
puts "spur_dbc = [::avrin::meas::spur_dbc $out_rise $tw0 $tw1 $FREF $ftarget]"
puts "power_mw = [::avrin::meas::mean_power $time [dict get $wave i(vpll)] $vdd $tw0 $tw1]"
puts "duty_error_pct = [::avrin::meas::duty_error_pct $out_rise $out_fall $tw0 $tw1]"
puts "sim_ns = [expr {[lindex $time end] * 1e9}]"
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
# designing, AVRIN_MODEL_PARAMS may name a folder to use instead (never in a sign-off run, which leaves
# it empty); the bench then says so.
proc model_params {corner pdir} {
    global root band preset
    file mkdir $pdir
    if {[info exists ::env(AVRIN_MODEL_PARAMS)] && $::env(AVRIN_MODEL_PARAMS) ne ""} {
        foreach f {blocks.txt osc_curves.csv pump_dc.csv} { file copy -force [file join $::env(AVRIN_MODEL_PARAMS) $f] $pdir }
        puts "note: the model's parameters are the folder AVRIN_MODEL_PARAMS names ($::env(AVRIN_MODEL_PARAMS)), not measured at this corner"
        return
    }
    source [file join $root benches lib vco_ramp.tcl]
    source [file join $root benches lib model_blocks.tcl]
    # the block runs in a folder of their own beside the bench's runs
    set mcorner [dict replace $corner dir [file join [dict get $corner dir] model_blocks]]
    file mkdir [dict get $mcorner dir]
    # the loop's subset: the curve of the band in use (corrected to the fixture's held runs in it: the
    # preset's four), the pump, the PFD, the divider, the filter, vmid
    ::avrin::mblocks::loop_params $root $mcorner $pdir $band [dict get $preset held]
}
set model_failed ""
set cpu_m0 [::avrin::ng::cpu_s]
if {[catch {
    set pdir [file join $dir model_params]
    model_params $corner $pdir
    puts "model_blocks_cpu_s = [expr {[::avrin::ng::cpu_s] - $cpu_m0}]"
    set mp [::avrin::bhv::read_folder $pdir]
    set mb [dict get $mp blocks]
    puts "note: model parameters ([dict get $mb corner]): [join [lmap k {vmid t_pfd_dly t_pfd_rst q_rst t_div r1 c1 c2 r3 c3 r_hold} {string cat $k " " [dict get $mb $k]}] {, }]; tuning curves of bands [lsort -integer [dict keys [dict get $mp curves]]]; pump up [format %.4g [::avrin::bhv::interp [dict get $mp pump v] [dict get $mp pump iup] $vpre]] A at vpre"
    set mrun [::avrin::bhv::step_run $mp [file join $dir model] [dict create band $band m $M vpre $vpre thold $thold \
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
if {$model_failed ne ""} {
    puts "note: the model beside the transistors did not run: [string map {\n { }} $model_failed]"
    # a model run that failed is a simulation that failed
    exit 1
}
