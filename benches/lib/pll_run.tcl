# The whole transistor PLL's run, shared by the loop bench (benches/loop.tcl) and the mismatch bench
# (benches/loop_mc.tcl): the stimulus, the PLL deck, the short run that finds the divided clock's first
# edges, the main run in steps with its verdict (settled, lost or neither), and the cycles it judges.
# Sourced by a bench after ngspice.tcl, measure.tcl and fixture.tcl; the procedures read the bench's
# globals: root, corner, dir, vdd, band, tref, PHASE_STEP, path (the reference path's delay) and the
# stimulus below.

# ---- Stimulus (every number here or in the bench, none in the decks); the bench sets PHASE_STEP ----
set FREF       250e6          ;# reference, Hz
set M          8              ;# counter ratio; N = 2M = 16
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
        {*}[::avrin::fixture::model_includes] [::avrin::fixture::pll_text] [::avrin::fixture::op_options $rshunt] \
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

# ---- where the divided clock's first edge falls with no reference edge yet ----
# A short run of the whole PLL with the reference held low and hold high throughout gives the divided
# clock's first edges. The reference's first edge is placed PHASE_STEP ahead of the first of them that
# leaves room for hold: high HOLD_MIN at least, falling HOLD_LEAD before that reference edge reaches the
# PFD. Until hold falls the main run is this run, and HOLD_LEAD is under a divided period less the step,
# so the divided edge before it falls within hold and is not compared. DECK: the command prefix that
# writes the deck's text, called with pll_deck's arguments (pll_deck itself, or a wrapper of it).
proc pre_run {name vstart {deck pll_deck}} {
    global dir corner band vdd PHASE_STEP EDGE HOLD_LEAD HOLD_MIN path
    set data [file join $dir $name.dat]
    ::avrin::fixture::run_shunted $dir $name [list {*}$deck $corner $band $vstart {} {} 12e-9 $data]
    set wave [::avrin::meas::read_wrdata $data]
    set time [dict get $wave time]
    # (edges refuses a record with no crossing: that is the case named here; its own message is kept, so
    # that a record refused for another reason says so)
    if {[catch {::avrin::meas::edges $time [dict get $wave v(fb)] [expr {$vdd / 2}] rise} fb_edges] || [llength $fb_edges] == 0} {
        error "$name: the divided clock gave no edge in the first 12 ns: the ring or the divider did not start ([expr {[llength $fb_edges] ? $fb_edges : {no edge}}])"
    }
    set first ""
    foreach t $fb_edges {
        if {$t - $PHASE_STEP - $HOLD_LEAD >= $HOLD_MIN && $t - $PHASE_STEP - $path > 4 * $EDGE} { set first $t; break }
    }
    if {$first eq ""} { error "$name: no divided-clock edge in the first 12 ns leaves room for hold and the reference's first edge" }
    return [dict create first $first t0 [expr {$first - $PHASE_STEP - $path}] thold [expr {$first - $PHASE_STEP - $HOLD_LEAD}]]
}

# ---- the main run, in steps ----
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
# The main run from VPRE with the reference's first edge at T0 (at its source) and hold falling at
# THOLD; DECK as for pre_run. It writes pll_main.sp, its log, and the record pll_main.dat (v(ref) v(fb)
# v(clk_out) i(vpll) v(xpll.vctrl) v(xpll.xlf.n1) v(xpll.up) v(xpll.dn)) in the bench's folder. Returns
# {verdict V cpu_s S data FILE}: V as ::avrin::meas::run_end gives it (state settling where the run
# reached its end neither settled nor lost), S the CPU time of the run.
proc main_run {vpre t0 thold {deck pll_deck}} {
    global dir corner band tref SETTLE_NS WINDOW SETTLE_RUN SETTLE_TOL STEP_CYCLES
    set ncycles [expr {int(ceil($SETTLE_NS * 1e-9 / $tref)) + $WINDOW + 1}]
    set rising {}
    for {set k 0} {$k < $ncycles} {incr k} { lappend rising [expr {$t0 + $k * $tref}] }
    set tstop [expr {$t0 + $ncycles * $tref}]
    set data [file join $dir pll_main.dat]
    set edges_file [file join $dir pll_main_edges.dat]
    set cpu0 [::avrin::ng::cpu_s]
    set t_next [expr {$t0 + $STEP_CYCLES * $tref}]
    set h [::avrin::fixture::run_shunted $dir pll_main [list {*}$deck $corner $band $vpre $thold $rising $tstop steps] {} \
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
    return [dict create verdict $verdict cpu_s [expr {[::avrin::ng::cpu_s] - $cpu0}] data $data]
}

# The cycles judged, from the main run's record WAVE (read_wrdata of its data) and VERDICT: each
# reference edge with the nearest divided edge (in lock the same pairs as the strict pairing; out of
# lock the slipping phase's sawtooth, which the lock rows then judge); the last WINDOW cycles, or after
# a slip, where the run ended, all that the run holds if fewer (the slip's cycle and those of the step
# in which it was seen, up to STEP_CYCLES after it). Returns {pairs P errors E judged N tw0 T tw1 T}:
# tw0 .. tw1 spans the judged cycles (cut at the record's end). Fewer than 2 cycles is an error.
proc judged_cycles {wave verdict} {
    global WINDOW tref
    set time [dict get $wave time]
    set pairs [loop_pairs $time [dict get $wave v(ref)] [dict get $wave v(fb)]]
    set errors {}
    foreach pair $pairs { lappend errors [lindex $pair 1] }
    set judged $WINDOW
    if {[dict get $verdict state] eq "lost" && [llength $errors] < $WINDOW} { set judged [llength $errors] }
    if {[llength $errors] < $judged || $judged < 2} { error "only [llength $errors] reference cycles were paired; $judged are judged" }
    set tw0 [lindex $pairs end-[expr {$judged - 1}] 0]
    set tw1 [expr {$tw0 + $judged * $tref}]
    if {$tw1 > [lindex $time end]} { set tw1 [lindex $time end] }
    return [dict create pairs $pairs errors $errors judged $judged tw0 $tw0 tw1 $tw1]
}
