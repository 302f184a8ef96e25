# The whole transistor PLL's run, shared by the loop bench (benches/loop.tcl) and the mismatch bench
# (benches/loop_mc.tcl): the stimulus, the PLL deck, the main run in steps with its verdict (settled,
# lost or neither), the cycles it judges, and the loop's own arithmetic (the start that cancels the slow
# mode, C1's drift, the charge-balance static phase). Sourced by a bench after ngspice.tcl, measure.tcl
# and fixture.tcl; the run's procedures read the bench's globals: root, corner, dir, vdd, band, tref,
# PHASE_STEP, path (the reference path's delay) and the stimulus below.
#
# The loop bench's runs (main_run_found): a pre-run in pipe mode, the main run's own deck with the
# reference low and hold falling early (HOLD_MIN), halted every FIND_STEP until the divided clock's first
# rising edge after hold's fall; then the main run, the same deck from the same start with the
# reference's first edge reaching the PFD PHASE_STEP before that divided edge. The mismatch bench
# (loop_mc) runs each seed so too, with no phase step.
#
# Progress, on stderr (for `make loop` and the CI log; nothing else of the bench on stderr starts with
# "[loop] "): one line after each step of the main run, in this format exactly,
#   [loop] main run: <ns> ns simulated; phase error over the last 4 cycles <e> <e> <e> <e> ps; C1 drift <d> mV/us over the last <n> cycles; <state>
# <ns> with one decimal; each <e> signed with one decimal (fewer when fewer cycles exist, "none" before
# the first); <d> signed with three decimals ("n/a" before 2 cycles), over <n> cycles (SETTLE_RUN, fewer
# at first); <state>: "settling", "settled at <ns> ns, judging to <ns> ns", "lost lock at <ns> ns" or
# "at its longest". Before it, lines "[loop] fixture: ..." (benches/lib/fixture.tcl: the band search's
# and the preset's runs), "[loop] pre-run: <ns> ns simulated; finding the divided clock's first edge
# (...)" after each halt of the pre-runs, "[loop] pre-run: the divided clock's first edge ... at <ns>
# ns: ..." at the first one's end and "[loop] second pre-run: the divided clock's first edge ... at <ns>
# ns: ..." at the second's; after it "[loop] model: ..." (benches/loop.tcl). For example:
#   [loop] main run: 23.1 ns simulated; phase error over the last 4 cycles +100.8 +100.7 +97.4 +92.9 ps; C1 drift +4.174 mV/us over the last 4 cycles; settling

# ---- Stimulus (every number here or in the bench, none in the decks); the bench sets PHASE_STEP ----
set FREF       250e6          ;# reference, Hz
set M          8              ;# counter ratio; N = 2M = 16, the sign-off's loop bench (the loop bench takes
                              ;# another as its parameter: loop.tcl, ::avrin::loopm::ratio_m; loop_mc keeps 16)
set EDGE       25e-12         ;# reference source's edges (10-90 %), s
set RSRC       100            ;# reference source resistance, Ohm
set CSRC       20e-15         ;# the reference's wire at the source, F (times cscale): with RSRC a 2 ps time
                              ;# constant, near the largest step, which damps the trapezoidal rule's ringing
                              ;# on that node (behind 100 Ohm it had a few attofarads of the kit buffer's input:
                              ;# ff_cold's main run stopped there at 231 ns, docs/failures/loop-ff-cold-step.md)
# the longest settling allowed, ns; AVRIN_SETTLE_NS may set another in a design run under `signoff sim`
# alone (benches/lib/overrides.tcl: elsewhere the bench stops)
source [file join [file dirname [file normalize [info script]]] overrides.tcl]
set SETTLE_NS  [::avrin::overrides::value AVRIN_SETTLE_NS 400]
set WINDOW     32             ;# reference cycles judged at the end
set SETTLE_RUN 16             ;# settled: this many cycles in a row within SETTLE_TOL, over which C1 drifts by
                              ;# DRIFT_TOL at most; WINDOW more are judged. Flatness alone judged tails: 8
                              ;# (docs/failures/loop-settle-short.md), then 16 at ff_cold (the flat bottom of a
                              ;# tail, wander 16.5 ps: docs/failures/loop-settle-tail.md), and 32 still left
                              ;# about -10 ps of the 300 ps step's tail in the window at every corner
                              ;# (docs/failures/loop-step-tail.md): C1's drift is the arrival test
set SETTLE_TOL 10e-12         ;# settled: SETTLE_RUN cycles in a row within this, peak to peak, s
set DRIFT_TOL  0.3            ;# settled: C1's drift over those cycles at most this, mV/us (|drift| C1 tref /
                              ;# Icp is the tail's phase still in them: 2.0 ps at 52 uA, 87 pF, 4 ns)
set HOLD_LEAD  2e-9           ;# hold falls at least this long before the first reference edge reaches the PFD, s
                              ;# (at 1 ns ff_cold stopped at a time step too small, docs/failures/loop-ff-cold-step.md)
set HOLD_MIN   0.3e-9         ;# hold falls this early at the soonest (it is high through the operating point, which
                              ;# it starts with the PFD clear), s: it ties vctrl and the pump's node to vmid while C1
                              ;# keeps its preset, so the sooner it falls the less it kicks vctrl (start_vctrl_mv)
set FIND_STEP  0.25e-9        ;# the pre-run halts this often while it looks for the divided clock's first edge, s
set FIND_MAX   12e-9          ;# ... and gives up after this (the ring or the divider did not start), s; at a
                              ;# ratio below 16 ::avrin::loopm::find_max_at's, longer by the slower q2's periods
set HOLD_AFTER 0.1e-9         ;# where the first divided edge comes too soon after hold's fall: hold falls this
                              ;# long after it in the pre-run made again, s
set STEP_CYCLES 4             ;# the main run's steps, reference cycles (16 ns)
set HALT_PHASE 0.25           ;# the main run halts this far (of a reference period) past a reference edge at its
                              ;# source: a quarter period, where the source has no breakpoint (its edges start at
                              ;# t0 + k tref, its falls half a period later) and the divided edges are 0.9 ns away.
                              ;# With halts at the edges themselves (t0 + k 16 ns) ff_cold's main run stopped at the
                              ;# resume after its halt at 39.13 ns ("Timestep too small" on xrefb1.n_m0_s); the same
                              ;# deck went through in one batch run and with halts at those edges in a script of its
                              ;# own, so the halt's place is not shown to be the cause (docs/failures/loop-halt-at-edge.md)
set TMAX       5e-12          ;# largest time step: 50 steps per 4 GHz cycle (see docs/failures/loop-speed.md);
                              ;# at another ratio ::avrin::loopm::tmax_at's (50 steps a cycle at least)
set CLOCK_ROOT_F 20e-15       ;# the tile's clock root after the kit clock buffer, F
# The vectors that the bench reads, the only ones a run keeps (.save): a 424 ns main run kept 1.6 GB with
# every vector, 27 MB with these
set SAVED {v(ref) v(fb) v(clk_out) i(vpll) v(xpll.vctrl) v(xpll.icp) v(xpll.xlf.n1) v(xpll.up) v(xpll.dn)}

# ---- the PLL deck ----
# pll_deck CORNER BAND VSTART THOLD T0 TSTOP RECORD RSHUNT -> the deck's text.
# VSTART: the loop filter's start, {V} (C1, C2, C3 at V) or {V V1} (C1 at V1, C2 and C3 at V), or
# {V V1 SLOW}: and the PLL's nodes of the dict SLOW (NODE -> V: vbn, vcm, the bias's slow outputs) started
# at V (slow_start: where the running ring holds them), not where the operating point puts them.
# THOLD: the time hold falls (the middle of its edge); empty: hold high throughout. T0: the reference
# source's first rising edge (the middle of its ramp), one every reference period from there; empty: the
# reference held low. RECORD: the file that a
# batch run writes its waveforms to; "steps" for a run in steps, whose .control section then runs
# nothing itself. Either way the run keeps only SAVED.
proc pll_deck {corner band vstart thold t0 tstop record rshunt} {
    global root M EDGE RSRC CSRC TMAX CLOCK_ROOT_F tref SAVED
    set vdd [dict get $corner vdd]
    set form "pll_deck: the filter's start is {V} or {V V1}, or {V V1 SLOW} with SLOW a dict of the PLL's nodes and their voltages"
    if {[llength $vstart] ni {1 2 3}} { error "$form: '$vstart'" }
    lassign $vstart vpre vc1 slow
    if {$vc1 eq ""} { set vc1 $vpre }
    set slow_ic {}
    if {[llength $vstart] == 3} {
        if {[catch {dict size $slow} n] || $n == 0} { error "$form: '$vstart'" }
        set parts {}
        dict for {node v} $slow {
            if {![regexp {^[a-z][a-z0-9_]*$} $node]} { error "pll_deck: '$node' is not a node of the PLL" }
            lappend parts "v(xpll.$node)=[::avrin::meas::num $v "the start of $node"]"
        }
        set slow_ic [list "* the bias's slow outputs started so that after the ring's start they sit where the running ring" \
            "* holds them (the preset's last run measured their creep: benches/lib/pll_run.tcl, slow_start)" ".ic [join $parts { }]"]
    }
    set bits [::avrin::fixture::code_bits $band 4]
    set mbits [::avrin::fixture::code_bits $M 4]
    set lines [list "* Avrin loop bench: the whole PLL at [dict get $corner corner], band $band, M = $M" \
        ".include [dict get $corner header]" ".include [dict get $corner netlist]" \
        {*}[::avrin::fixture::model_includes] [::avrin::fixture::pll_text] [::avrin::fixture::op_options $rshunt] \
        "* the PLL's own supply, measured for power; bench drivers and loads on another" \
        "vpll vdd_pll 0 {vdd}" "vbench vdd_b 0 {vdd}" \
        "* reference: an edge source (25 ps ramps between 0 and vdd, a rising edge every reference period" \
        "* from its first, falling half a period later), its source resistance and wire, two kit buffers" \
        "vref ref_src 0 [ref_pulse $vdd $t0]" "rref ref_src ref_a $RSRC" "csrc ref_a 0 {$CSRC*cscale}" \
        "xrefb1 0 vdd_b ref_a ref_b BUFx2_ASAP7_75t_R" "xrefb2 0 vdd_b ref_b ref BUFx4_ASAP7_75t_R" \
        "cw_ref_a ref_a 0 {cwire}" "cw_ref_b ref_b 0 {cwire}" "cw_ref ref 0 {cwire}" \
        "* hold from the logic through 1 kOhm: high from the start (band search: vctrl tied to vmid, the PFD" \
        "* held clear), falling with a 25 ps edge" \
        "vhold hold_src 0 [hold_pwl $vdd $thold]" \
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
        "* start: the loop filter's C2 and C3 at the preset, C1 where the bench puts it (the start that cancels" \
        "* the step's slow mode: benches/lib/pll_run.tcl, slow_mode_start); the ring given a push so that it" \
        "* starts at once; no .ic on the PFD: hold, its clr, holds both flip-flops clear from the operating point on" \
        [::avrin::fixture::loop_filter_ic xpll.xlf $vpre $vc1] \
        ".ic v(xpll.outp)={vdd} v(xpll.outn)={vdd-0.3}" {*}$slow_ic \
        "* the reference chain starts low (the source's first value): a first guess for the operating" \
        "* point, without which it failed at ss_hot (docs/failures/loop-op.md)" \
        ".nodeset v(ref_a)=0 v(ref_b)=0 v(ref)=0" \
        "* only the vectors that the bench reads are kept" \
        ".save [join $SAVED { }]" \
        ".tran 1p $tstop 0 $TMAX" \
        ".control" {*}[::avrin::fixture::model_control]
    if {$record ne "steps"} {
        lappend lines "run"
        lappend lines "set wr_singlescale" "set wr_vecnames" "option numdgt=12" "wrdata $record [join $SAVED { }]"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# The reference source's PULSE(...): 0 to VDD, 25 ps ramps (EDGE, 10-90 %: a ramp of EDGE / 0.8 whose
# middle is the edge's time), the first rising edge's middle at T0 (empty: 1 s away, the reference held
# low), falling half a period after each rise, one period TREF.
proc ref_pulse {vdd t0} {
    global EDGE tref
    set ramp [expr {$EDGE / 0.8}]
    set td [expr {$t0 eq "" ? 1.0 : $t0 - $ramp / 2}]
    return "PULSE([join [list 0 $vdd $td $ramp $ramp [expr {$tref / 2 - $ramp}] $tref] { }])"
}
# Hold's PWL(...): VDD from the start, falling with a 25 ps edge centred at THOLD (empty: high throughout).
proc hold_pwl {vdd thold} {
    global EDGE
    if {$thold eq ""} { return "PWL(0 $vdd 1 $vdd)" }
    return "PWL([join [list 0 $vdd [expr {$thold - $EDGE / 1.6}] $vdd [expr {$thold + $EDGE / 1.6}] 0] { }])"
}

# ---- the main run, in steps ----
# The deck holds the longest run: SETTLE_NS and WINDOW + 1 reference cycles more. ngspice runs it in
# steps of STEP_CYCLES reference cycles; after each, the bench reads the reference and divided edges and
# C1 so far, and decides where the run may end (run_verdict):
#   settled: SETTLE_RUN cycles in a row within SETTLE_TOL peak to peak, C1 drifting by DRIFT_TOL at most
#            over them; the run goes on WINDOW cycles more, and those last WINDOW cycles are judged;
#   lost:    a cycle slip; the run ends there, and the cycles up to the slip (the last WINDOW of them,
#            or all if fewer), which hold it, are judged (a loop that slips has not held lock: its
#            wander is about a period);
#   neither by SETTLE_NS: the longest run, whose last WINDOW cycles are judged.
# Stopping is all the steps change: ngspice resumes each step from the state it halted in. The run ends
# at the end of the last cycle it needs (a quarter period past it), not at the step's end.

# The first halt of a run in steps. Not ::avrin::ng::advance: that clears every breakpoint and save
# (`delete all`) before the run starts, and the deck's .save would then be lost; from the second halt
# on, a save deleted no longer changes what the running analysis keeps.
proc first_step {t deck log mayfail} {
    set h [::avrin::ng::start $deck $log]
    if {[catch {
        ::avrin::ng::command $h "stop when time > $t"
        set out [::avrin::ng::command $h "run"]
        set ::avrin::ng::steps($h,started) 1
        if {![regexp {condition met: stop} $out]} {
            # the deck's end before T: the run ended (as advance returns 0)
            if {![regexp {(?m)^\s*No\. of Data Rows\s*:\s*[1-9]} $out]} { error "the run neither halted at $t s nor reached its end" }
            set ::avrin::ng::steps($h,ended) 1
        }
    } message]} {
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

# The verdict so far, from the record's pairs and C1 sampled at their reference edges (C1S, V, one a
# pair): ::avrin::meas::run_end's (a slip first; settled where SETTLE_RUN cycles lie within SETTLE_TOL),
# and a settled K taken only where C1's drift over cycles K .. K + SETTLE_RUN - 1 is within DRIFT_TOL
# (the first such K at or after run_end's). Returns run_end's dict.
proc run_verdict {pairs c1s tlast} {
    global WINDOW SETTLE_TOL SETTLE_RUN DRIFT_TOL
    set v [::avrin::meas::run_end $pairs $tlast $WINDOW $SETTLE_TOL $SETTLE_RUN]
    if {[dict get $v state] ne "settled"} { return $v }
    set errs {}
    foreach p $pairs { lappend errs [lindex $p 1] }
    # the pairs that run_end kept: those more than half a period before TLAST
    set n [llength $pairs]
    for {set k [dict get $v index]} {$k + $SETTLE_RUN <= $n} {incr k} {
        set last [expr {$k + $SETTLE_RUN - 1}]
        if {[lindex $pairs $last 0] > $tlast - [period_of $pairs] / 2} break
        set w [lrange $errs $k $last]
        if {[tcl::mathfunc::max {*}$w] - [tcl::mathfunc::min {*}$w] > $SETTLE_TOL} continue
        set ts {}; foreach p [lrange $pairs $k $last] { lappend ts [lindex $p 0] }
        set d [::avrin::loopm::drift $ts [lrange $c1s $k $last]]
        if {abs($d) * 1e-3 <= $DRIFT_TOL} {
            return [dict create state settled index $k need [expr {$k + $SETTLE_RUN + $WINDOW - 1}]]
        }
    }
    return [dict create state settling index {} need {}]
}
proc period_of {pairs} {
    set d {}
    foreach a [lrange $pairs 0 end-1] b [lrange $pairs 1 end] { lappend d [expr {[lindex $b 0] - [lindex $a 0]}] }
    return [lindex [lsort -real $d] [expr {[llength $d] / 2}]]
}

# One progress line on stderr (the format: this file's head).
proc progress {tlast pairs c1s state} {
    global SETTLE_RUN
    set last [lrange $pairs end-3 end]
    set es [expr {[llength $last] ? [join [lmap p $last {format %+.1f [expr {[lindex $p 1] * 1e12}]}] { }] : "none"}]
    set n [expr {min($SETTLE_RUN, [llength $pairs])}]
    set d n/a
    if {$n >= 2} {
        set ts {}; foreach p [lrange $pairs end-[expr {$n - 1}] end] { lappend ts [lindex $p 0] }
        if {![catch {::avrin::loopm::drift $ts [lrange $c1s end-[expr {$n - 1}] end]} dv]} { set d [format %+.3f [expr {$dv * 1e-3}]] }
    }
    puts stderr [format {[loop] main run: %.1f ns simulated; phase error over the last 4 cycles %s ps; C1 drift %s mV/us over the last %d cycles; %s} \
        [expr {$tlast * 1e9}] $es $d $n $state]
}
proc progress_state {v t0} {
    global tref
    switch [dict get $v state] {
        settled { return [format "settled at %.1f ns, judging to %.1f ns" [expr {($t0 + [dict get $v index] * $tref) * 1e9}] \
                              [expr {($t0 + ([dict get $v need] + 1) * $tref) * 1e9}]] }
        lost    { return [format "lost lock at %.1f ns" [expr {($t0 + [dict get $v index] * $tref) * 1e9}]] }
        default { return settling }
    }
}

# The steps from the first reference edge on (shared by main_run and main_run_found): H a run halted
# at or after T0's first step; returns the verdict.
proc run_steps {h t0 tstop} {
    global dir tref STEP_CYCLES HALT_PHASE
    set edges_file [file join $dir pll_main_edges.dat]
    set verdict [dict create state settling index {} need {}]
    set t_end ""
    while {1} {
        ::avrin::ng::command $h "wrdata $edges_file v(ref) v(fb) v(xpll.xlf.n1)"
        set wave [::avrin::meas::read_wrdata $edges_file]
        set time [dict get $wave time]
        set tlast [lindex $time end]
        set pairs {}; set c1s {}
        if {![catch {loop_pairs $time [dict get $wave v(ref)] [dict get $wave v(fb)]} pairs]} {
            set c1s [::avrin::loopm::samples $time [dict get $wave v(xpll.xlf.n1)] [lmap p $pairs {lindex $p 0}]]
        } else { set pairs {} }
        if {$t_end ne "" && $tlast >= $t_end} { progress $tlast $pairs $c1s [progress_state $verdict $t0]; break }
        if {$t_end eq "" && [llength $pairs] >= 2 && ![catch {run_verdict $pairs $c1s $tlast} v]} {
            if {[dict get $v state] ne "settling"} {
                set verdict $v
                # a quarter period past the last needed cycle's end: that cycle's divided edge is in
                set t_end [expr {$t0 + ([dict get $v need] + 1.25) * $tref}]
            }
        }
        progress $tlast $pairs $c1s [expr {$tlast >= $tstop - 1e-15 ? "at its longest" : [progress_state $verdict $t0]}]
        if {$t_end ne "" && $tlast >= $t_end} break
        if {$tlast >= $tstop - 1e-15} break
        set t_grid [::avrin::loopm::next_halt $t0 $tlast $tref $STEP_CYCLES $HALT_PHASE]
        set t_next [expr {$t_end ne "" ? min($t_end, $t_grid) : min($t_grid, $tstop)}]
        if {![::avrin::ng::advance $h $t_next]} break
    }
    return $verdict
}

# The main run from VSTART (pll_deck's) with the reference's first edge at T0 (at its source) and hold
# falling at THOLD, after main_run_found's pre-run; DECK: the command prefix that writes the deck's text,
# called with pll_deck's arguments (pll_deck itself, or a wrapper of it, as loop_mc's). It writes
# pll_main.sp, its log, and the record pll_main.dat (SAVED) in the bench's folder. Returns {verdict V
# cpu_s S data FILE}: V as run_verdict gives it (state settling where the run reached its end neither
# settled nor lost), S the CPU time of the run.
proc main_run {vstart t0 thold {deck pll_deck} {tries ""}} {
    global dir corner band tref SETTLE_NS WINDOW STEP_CYCLES HALT_PHASE SAVED
    set ncycles [expr {int(ceil($SETTLE_NS * 1e-9 / $tref)) + $WINDOW + 1}]
    set tstop [expr {$t0 + $ncycles * $tref}]
    set data [file join $dir pll_main.dat]
    set cpu0 [::avrin::ng::cpu_s]
    set h [::avrin::fixture::run_shunted $dir pll_main [list {*}$deck $corner $band $vstart $thold $t0 $tstop steps] {} \
               [list first_step [expr {$t0 + ($STEP_CYCLES + $HALT_PHASE) * $tref}]] $tries]
    ::avrin::ng::command $h "set wr_singlescale"
    ::avrin::ng::command $h "set wr_vecnames"
    ::avrin::ng::command $h "option numdgt=12"
    set verdict [run_steps $h $t0 $tstop]
    ::avrin::ng::command $h "wrdata $data [join $SAVED { }]"
    ::avrin::ng::finish $h
    return [dict create verdict $verdict cpu_s [expr {[::avrin::ng::cpu_s] - $cpu0}] data $data]
}

# The loop bench's pre-run and main run. The pre-run (pipe mode, halting every FIND_STEP) runs the main
# run's own deck with the reference low and hold falling at THOLD (HOLD_MIN at first) until the divided
# clock's first rising edge after hold's fall, E; the main run then starts from the same operating point
# with the same hold and its reference's first edge reaching the PFD at E - PHASE_STEP (at its source
# T0 = that less the path). Up to T0 the two runs are one, so E is the divided edge that the main run
# compares first, from a clear PFD: none comes between hold's fall and that reference edge. Hold falls
# early (HOLD_MIN) because while it is high it ties vctrl and the pump's node to vmid, tens of mV from the
# preset: held until the first divided edge (7.3 ns at tt) it kicked vctrl by -15 / -13 / +4 mV at tt /
# ss_hot / ff_cold. Its third switch ties C1's node n1 to vmid too, and in its HOLD_MIN drags C1 by
# (vmid - vc1) HOLD_MIN / (R_on C1), a few tenths of a mV, which the step's start (C1 within about 0.07
# mV, slow_mode_start) can't take: the pre-run, the same deck from the same start up to the first
# reference edge at the PFD (E - PHASE_STEP), measures C1's move there (hold's drag, and C2's charge
# shared back through R1 after it), and a second pre-run and the main run start C1 that far the other
# way (c1_compensated), so that C1 is at its start when the first reference edge reaches the PFD (the
# bench's start_charge_mv); E is the second pre-run's, whose deck the main run's is up to T0.
# Where E comes too soon after hold's fall (E - PHASE_STEP - path - THOLD under HOLD_LEAD), the pre-run
# is made again with hold falling HOLD_AFTER after E, and the next divided edge found. Returns main_run's
# dict with t0, thold, first (E), pre_cpu_s, pre_ns (the pre-runs' CPU and simulated time), c1_move (C1's
# move in the first pre-run, V) and vc1_main (the second pre-run's and the main run's start of C1, V).
proc main_run_found {vstart {deck pll_deck}} {
    global PHASE_STEP HOLD_LEAD HOLD_MIN HOLD_AFTER path
    set thold $HOLD_MIN
    set cpu0 [::avrin::ng::cpu_s]
    set pre_ns 0.0
    lassign $vstart vpre vc1 slow
    if {$vc1 eq ""} { set vc1 $vpre }
    # Two passes: the first from VSTART measures C1's move; the second, from the start the main run will
    # have (C1 that far the other way), finds the divided edge the main run compares first. The main run
    # must be the second pass's own deck: a start that differs by tens of uV on n1 alone gave the
    # operating point's finding run another state of the divider's counter (its flip-flops at about vdd
    # / 2 in one, resolved in the other), and the main run's first divided edge then came 1.9 ns from the
    # pre-run's (ss_hot, docs/failures/loop-c1-start-divider-state.md).
    set vrun $vstart
    set tries ""
    foreach pass {1 2} {
        for {set try 1} {1} {incr try} {
            lassign [find_first_edge $vrun $thold $deck $tries] e tlast c1wave
            set tries [pre_tries $::avrin::fixture::served $::avrin::fixture::found]
            set pre_ns [expr {$pre_ns + $tlast}]
            if {$e - $PHASE_STEP - $path - $thold >= $HOLD_LEAD} break
            if {$try >= 3} { error "pll_pre: the divided clock's edge after hold's fall came within [expr {$HOLD_LEAD * 1e9}] ns of it in 3 pre-runs" }
            set thold [expr {$e + $HOLD_AFTER}]
        }
        set t0 [expr {$e - $PHASE_STEP - $path}]
        if {$pass == 1} {
            set comp [::avrin::loopm::c1_compensated $vc1 [dict get $c1wave time] [dict get $c1wave v(xpll.xlf.n1)] [expr {$t0 + $path}]]
            set vrun [lreplace [list $vpre $vc1 {*}[expr {[llength $vstart] == 3 ? [list $slow] : {}}]] 1 1 [dict get $comp start]]
            puts stderr [format {[loop] pre-run: the divided clock's first edge after hold's fall (%.3f ns) at %.3f ns: the reference's first edge reaches the PFD at %.3f ns; C1 moved %+.4f mV by then; the second pre-run starts it at %+.4f mV from its start} \
                [expr {$thold * 1e9}] [expr {$e * 1e9}] [expr {($t0 + $path) * 1e9}] [expr {[dict get $comp move] * 1e3}] [expr {([dict get $comp start] - $vc1) * 1e3}]]
        } else {
            set resid [expr {[::avrin::meas::sample_at [dict get $c1wave time] [dict get $c1wave v(xpll.xlf.n1)] [expr {$t0 + $path}]] - $vc1}]
            puts stderr [format {[loop] second pre-run: the divided clock's first edge after hold's fall (%.3f ns) at %.3f ns: the reference's first edge reaches the PFD at %.3f ns, C1 %+.4f mV from its start there} \
                [expr {$thold * 1e9}] [expr {$e * 1e9}] [expr {($t0 + $path) * 1e9}] [expr {$resid * 1e3}]]
        }
    }
    set pre_cpu [expr {[::avrin::ng::cpu_s] - $cpu0}]
    set run [main_run $vrun $t0 $thold $deck [main_tries $::avrin::fixture::served $::avrin::fixture::found [file join $::dir pll_pre.ic.used]]]
    return [dict merge $run [dict create t0 $t0 thold $thold first $e pre_cpu_s $pre_cpu pre_ns $pre_ns \
        c1_move [dict get $comp move] vc1_main [dict get $comp start]]]
}
# The operating point's tries of the pre-runs after the first and of the main run, from the try that
# served the pre-run before (SERVED, FOUND: ::avrin::fixture::served and found after it). A pre-run
# after one that served free takes first the finding runs' shunt that served that one (at ss_hot every
# pre-run's finding run failed at 1 GOhm and served at 10 GOhm: the .ci/run of 9894128): "free R",
# then the default fallbacks; after one that served otherwise, the default tries. The main run, after a
# second pre-run that served free from a finding run (FOUND not empty), starts from that pre-run's start
# (START, its pll_pre.ic.used):
# up to the reference's first edge the two decks are one (the same operating point: in the .ci/run of
# 9894128 the two starts were the same at every node at tt, ss_hot and ff_cold), and the main run must
# be that pre-run's own run (docs/failures/loop-c1-start-divider-state.md); it makes no finding runs
# of its own, then, and falls back to them where that start fails. After a pre-run that served with a
# shunt, the main run takes that shunt first.
proc pre_tries {served found} {
    set rest [lsearch -all -inline -not -exact $::avrin::fixture::tries free]
    if {$served eq "free" && $found ne ""} { return [list [list free $found] {*}$rest] }
    return ""
}
proc main_tries {served found start} {
    if {$served eq "free" && $found ne ""} { return [list [list start $start] {*}$::avrin::fixture::tries] }
    if {[string is double -strict $served]} { return [list $served {*}[lsearch -all -inline -not -exact $::avrin::fixture::tries $served]] }
    return ""
}
# The pre-run with hold falling at THOLD: {E TLAST C1}, E the divided clock's first rising edge after
# THOLD, TLAST where the run halted (E and FIND_STEP at most later), C1 the record of C1's node
# (read_wrdata's dict: time, v(xpll.xlf.n1)) up to there; an error when no edge comes by FIND_MAX.
proc find_first_edge {vstart thold deck {tries ""}} {
    global dir corner band vdd FIND_STEP FIND_MAX
    set fb_file [file join $dir pll_pre_fb.dat]
    set h [::avrin::fixture::run_shunted $dir pll_pre [list {*}$deck $corner $band $vstart $thold {} $FIND_MAX steps] {} \
               [list first_step [expr {$thold + $FIND_STEP}]] $tries]
    ::avrin::ng::command $h "set wr_singlescale"
    ::avrin::ng::command $h "set wr_vecnames"
    ::avrin::ng::command $h "option numdgt=12"
    set e ""
    while {1} {
        ::avrin::ng::command $h "wrdata $fb_file v(fb)"
        set w [::avrin::meas::read_wrdata $fb_file]
        set ts [lindex [dict get $w time] end]
        if {![catch {::avrin::meas::edges [dict get $w time] [dict get $w v(fb)] [expr {$vdd / 2}] rise} rises]} {
            foreach t $rises { if {$t > $thold} { set e $t; break } }
        }
        if {$e ne ""} break
        puts stderr [format {[loop] pre-run: %.2f ns simulated; finding the divided clock's first edge (reference low, hold fell at %.2f ns)} [expr {$ts * 1e9}] [expr {$thold * 1e9}]]
        if {$ts >= $FIND_MAX - 1e-15 || ![::avrin::ng::advance $h [expr {min($ts + $FIND_STEP, $FIND_MAX)}]]} {
            catch {::avrin::ng::finish $h}
            error "pll_pre: the divided clock gave no rising edge from [expr {$thold * 1e9}] to [expr {$FIND_MAX * 1e9}] ns: the ring or the divider did not start"
        }
    }
    set c1_file [file join $dir pll_pre_c1.dat]
    ::avrin::ng::command $h "wrdata $c1_file v(xpll.xlf.n1)"
    ::avrin::ng::finish $h
    return [list $e $ts [::avrin::meas::read_wrdata $c1_file]]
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

# ---- the loop's arithmetic (tests/test_pll_run.tcl) ----
namespace eval ::avrin::loopm {}

# ratio_m ARGV -> M: the counter ratio of the loop bench's run, from its command line (`tclsh
# benches/loop.tcl [N]`): N = 2M, one of the divider's ratios 10, 12, 14, 16, 18 (M = 5..9: the
# specification's 2.5 to 4.5 GHz from 250 MHz); no argument: 16 (M = 8), the sign-off's loop bench.
# Refused: more than one argument, N not an even integer in 10..18 (an error naming it).
proc ::avrin::loopm::ratio_m {argv} {
    if {[llength $argv] == 0} { return 8 }
    if {[llength $argv] != 1} { error "loop bench: one argument at most, the ratio N (10, 12, 14, 16 or 18), not '$argv'" }
    set n [lindex $argv 0]
    if {![string is integer -strict $n] || $n ni {10 12 14 16 18}} { error "loop bench: the ratio N is 10, 12, 14, 16 or 18 (N = 2M, M = 5..9), not '$n'" }
    return [expr {$n / 2}]
}

# find_max_at M -> the pre-run's longest search for the divided clock's first edge at counter ratio M:
# FIND_MAX (12 ns, the N = 16 bench's) at N = 16 and above; below, 15 of q2's periods longer each (the
# counter's first terminal count comes within 15 q2 periods of its start from any state, div_counter.md;
# a q2 period is two of the ring's, 0.8 ns at 2.5 GHz against 0.5 at 4): 16.5 ns at N = 10. At N = 10, tt,
# on 92f3142 (before this) the first edge came at 11.6 ns, 0.4 ns inside the 12 ns.
proc ::avrin::loopm::find_max_at {m} {
    if {![string is integer -strict $m] || $m < 5 || $m > 9} { error "avrin::loopm: find_max_at: M '$m' is not 5..9" }
    if {$m >= 8} { return 12e-9 }
    return [expr {12e-9 + 15 * (2.0 / (2 * $m * 250e6) - 2.0 / 4e9)}]
}

# tmax_at M -> the main run's and the preset's largest time step at counter ratio M: 5 ps (the N = 16
# bench's, 50 steps a 4 GHz cycle) at N = 16 and below, where a cycle is as long or longer (80 steps at
# 2.5 GHz); above, 50 steps a cycle of N x 250 MHz (4.44 ps at 4.5 GHz), so that no ratio's frequency
# is read on fewer steps a cycle than the N = 16 bench's (trap's frequency error moves with the step:
# the fixture's runs at tt read 0.06 to 0.23 % lower at 7 ps than at 5 ps, docs/failures/ci-time.md).
proc ::avrin::loopm::tmax_at {m} {
    if {![string is integer -strict $m] || $m < 5 || $m > 9} { error "avrin::loopm: tmax_at: M '$m' is not 5..9" }
    if {$m <= 8} { return 5e-12 }
    return [expr {1.0 / (50 * 2 * $m * 250e6)}]
}

# next_halt T0 TLAST TREF STEP PHASE -> the main run's next halt: the first time of the grid T0 + (k STEP +
# PHASE) TREF past TLAST (where the run halted last; its last time point lies a little past the halt
# asked for). Halts taken TLAST + STEP TREF on drift by that little each step (0.5 ps at ff_cold on
# 2c67a29), off the quarter period HALT_PHASE keeps them at; with them ff_cold's main run stopped at
# 63.2 ns (Timestep too small on ref_a), with the grid's it went on (docs/failures/loop-halt-at-edge.md).
# Refused: a value not a number, TREF or STEP not positive.
proc ::avrin::loopm::next_halt {t0 tlast tref step phase} {
    foreach {name x} [list T0 $t0 TLAST $tlast TREF $tref STEP $step PHASE $phase] { ::avrin::meas::num $x $name }
    if {!($tref > 0) || !($step > 0)} { error "avrin::loopm: next_halt: TREF and STEP must be positive ($tref, $step)" }
    set k [expr {int(floor((($tlast - $t0) / $tref - $phase) / $step + 1e-6)) + 1}]
    return [expr {$t0 + ($k * $step + $phase) * $tref}]
}

# c1_compensated VC1 TIMES N1 T -> dict move (V: C1's node N1 at T, sampled from the pre-run's record
# TIMES, N1, less its start VC1) and start (VC1 - move: where the main run starts C1, so that the same
# move brings it to VC1 at T). Refused: a garbled VC1 or sample, T outside the record.
proc ::avrin::loopm::c1_compensated {vc1 times n1 t} {
    set vc1 [::avrin::meas::num $vc1 VC1]
    set move [expr {[::avrin::meas::sample_at $times $n1 $t] - $vc1}]
    return [dict create move $move start [expr {$vc1 - $move}]]
}

# samples TIMES VALUES TS -> the waveform's value at each time of TS (ascending), linear between the
# samples either side, in one walk. Refused: TS not ascending, a time outside the samples, lists of
# unequal length or fewer than 2, anything not a number.
proc ::avrin::loopm::samples {times values ts} {
    ::avrin::meas::ascending $times 2 TIMES
    if {[llength $values] != [llength $times]} { error "avrin::loopm: TIMES and VALUES differ in length" }
    if {[llength $ts] == 0} { return {} }
    ::avrin::meas::ascending $ts 1 TS
    set n [llength $times]
    if {[lindex $ts 0] < [lindex $times 0] || [lindex $ts end] > [lindex $times end]} { error "avrin::loopm: a time of TS lies outside the samples" }
    set out {}
    set i 1
    foreach t $ts {
        while {$i < $n - 1 && [lindex $times $i] < $t} { incr i }
        set t0 [lindex $times [expr {$i - 1}]]; set t1 [lindex $times $i]
        set v0 [::avrin::meas::num [lindex $values [expr {$i - 1}]] VALUES]; set v1 [::avrin::meas::num [lindex $values $i] VALUES]
        lappend out [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
    }
    return $out
}

# drift TS VS -> V/s: the least-squares slope of VS against TS (C1 sampled once a reference cycle, at
# the same point of each cycle, so that the cycle's own ripple drops out). At least 2 points, TS
# ascending; refused otherwise or on anything not a number.
proc ::avrin::loopm::drift {ts vs} {
    ::avrin::meas::ascending $ts 2 TS
    if {[llength $vs] != [llength $ts]} { error "avrin::loopm: drift: TS and VS differ in length" }
    set n [llength $ts]
    set st 0.0; set sv 0.0
    foreach t $ts v $vs { set st [expr {$st + $t}]; set sv [expr {$sv + [::avrin::meas::num $v VS]}] }
    set tm [expr {$st / $n}]; set vm [expr {$sv / $n}]
    set num 0.0; set den 0.0
    foreach t $ts v $vs { set num [expr {$num + ($t - $tm) * ($v - $vm)}]; set den [expr {$den + ($t - $tm) ** 2}] }
    return [expr {$num / $den}]
}

# balance_phase ERRORS TS C1S INS VCTRLS FILTER ICP TREF -> dict: the charge-balance static phase over
# one window of cycles. ERRORS: the phase error of each cycle (s); TS their reference edges; C1S, INS,
# VCTRLS: C1 (n1), the pump's node (C2) and vctrl (C3) sampled at those edges (V); FILTER: a dict with
# c1 c2 c3 (F); ICP: the pump's current (A). The filter's charge grows by Q' = C1 v1' + C2 vin' + C3
# vctrl' (each slope by drift): beyond what the leaks draw, that is the pump's net charge, Q' TREF a
# cycle. In lock the pump's net charge a cycle is ICP times the phase error less its balance point (the
# error at which the pump delivers just the leaks' charge), so the window's mean error e holds
# Q' TREF / ICP of the loop still moving; the settled static phase is e - Q' TREF / ICP. Returns mean_s
# (e), balance_s (the settled static phase, signed), charge_per_cycle_c (Q' TREF), c1_drift (v1', V/s).
proc ::avrin::loopm::balance_phase {errors ts c1s ins vctrls filter icp tref} {
    set icp [::avrin::meas::num $icp ICP]
    set tref [::avrin::meas::num $tref TREF]
    if {!($icp > 0)} { error "avrin::loopm: the pump's current '$icp' is not positive" }
    if {!($tref > 0)} { error "avrin::loopm: the reference period '$tref' is not positive" }
    foreach k {c1 c2 c3} {
        if {[catch {dict get $filter $k} c]} { error "avrin::loopm: the filter has no $k" }
        if {!([::avrin::meas::num $c $k] > 0)} { error "avrin::loopm: the filter's $k is not positive" }
    }
    if {[llength $errors] != [llength $ts]} { error "avrin::loopm: ERRORS and TS differ in length" }
    set n [llength $errors]
    if {$n < 2} { error "avrin::loopm: fewer than 2 cycles" }
    set sum 0.0
    foreach e $errors { set sum [expr {$sum + [::avrin::meas::num $e error]}] }
    set mean [expr {$sum / $n}]
    set d1 [drift $ts $c1s]
    set qdot [expr {[dict get $filter c1] * $d1 + [dict get $filter c2] * [drift $ts $ins] + [dict get $filter c3] * [drift $ts $vctrls]}]
    set q [expr {$qdot * $tref}]
    return [dict create mean_s $mean balance_s [expr {$mean - $q / $icp}] charge_per_cycle_c $q c1_drift $d1]
}

# slow_mode_start FILTER ICP KVCO FTARGET TREF STEP -> dict: where C1 starts, against the lock point, so
# that a reference phase step STEP (s; the reference ahead of the divided clock) leaves no slow mode.
# FILTER: r1 c1 c2 r3 c3 (Ohm, F; c3 with what else loads vctrl); ICP the pump's current (A), KVCO the
# oscillator's gain at the lock point (Hz/V), FTARGET its frequency there (N x FREF), TREF the reference
# period.
#
# The loop, averaged over a reference cycle (e the phase error in s, the divided clock late when
# positive; v1, vin, vc: C1, the pump's node and vctrl against the lock point; g = ICP / TREF, the
# pump's current per s of error; k = KVCO / FTARGET):
#   e'  = -k vc                                   (the divided clock catches up as the ring runs fast)
#   C2 vin' = g e - (vin - v1) / R1 - (vin - vc) / R3
#   C1 v1'  = (vin - v1) / R1,   C3 vc' = (vin - vc) / R3
# The step starts it at e = STEP with the filter at the lock point. The divided clock must gain STEP
# back, so the integral of k vc is STEP, and the pump delivers the charge for it: most of vc's excess is
# the proportional part R1 times the pump's current, so the charge is about Q = STEP / (k R1). At the end
# every capacitor is back at the lock point; C2 and C3 start and end there, so the whole of Q ends in
# C1, which it raises by about Q / C1 = STEP / (k R1 C1). Started at the lock point, C1 must give that
# back through R1 at the slow rate (the real pole near 1 / (R1 C1)): the step's tail. Started Q / C1
# below the lock point, the pump's charge brings it there, and the tail is gone.
#
# Exactly: the response is a sum of the four modes of the matrix above; the start x0 = (STEP, v1_0, 0, 0)
# leaves none of the slow one (eigenvalue s, the real root nearest zero) where its left eigenvector w
# (w A = s w) has w . x0 = 0. With w_in = 1, the rows of A give w_e = g / (C2 s) and w_1 = 1 / (R1 C2 (s +
# 1/(R1 C1))), so v1_0 = -w_e STEP / w_1 = -g R1 STEP (1 + 1 / (R1 C1 s)), and s is the root of the
# characteristic equation (w's third row):
#   a1 / (R1 C2 (s + a1)) - (1/R1 + 1/R3) / C2 + a3 (s / (R3 C2) - k g / C2) / (s (s + a3)) = s,
# a1 = 1 / (R1 C1), a3 = 1 / (R3 C3), cleared of its denominators (a quartic), bracketed beyond -a1 and
# halved to 1e-12. The first-order form above, -STEP / (k R1 C1), is what this gives as C2, C3 -> 0 and
# the loop's bandwidth grows beside 1 / (R1 C1).
# Returns v1 (V, to add to the lock point: negative for a positive step), s_slow (1/s), tau_slow (s),
# q_c (the charge that ends in C1, C), first_order (V).
proc ::avrin::loopm::slow_mode_start {filter icp kvco ftarget tref step} {
    foreach k {r1 c1 c2 r3 c3} {
        if {[catch {dict get $filter $k} x]} { error "avrin::loopm: the filter has no $k" }
        if {!([::avrin::meas::num $x $k] > 0)} { error "avrin::loopm: the filter's $k is not positive" }
        set $k [expr {double($x)}]
    }
    foreach {name x} [list ICP $icp KVCO $kvco FTARGET $ftarget TREF $tref] {
        if {!([::avrin::meas::num $x $name] > 0)} { error "avrin::loopm: $name '$x' is not positive" }
    }
    set step [::avrin::meas::num $step STEP]
    set g [expr {double($icp) / $tref}]
    set k [expr {double($kvco) / $ftarget}]
    set a1 [expr {1.0 / ($r1 * $c1)}]
    set a3 [expr {1.0 / ($r3 * $c3)}]
    set g2 [expr {(1.0 / $r1 + 1.0 / $r3) / $c2}]
    set p [list apply {{s a1 a3 g2 r1 r3 c2 k g} {
        expr {$a1 / ($r1 * $c2) * $s * ($s + $a3) - ($g2 + $s) * $s * ($s + $a1) * ($s + $a3)
              + $a3 * ($s / ($r3 * $c2) - $k * $g / $c2) * ($s + $a1)}
    }}]
    set args [list $a1 $a3 $g2 $r1 $r3 $c2 $k $g]
    # the slow root: the first sign change beyond -a1 on a grid of ratios 1 .. 1e4
    set lo [expr {-$a1 * (1 + 1e-9)}]
    set plo [{*}$p $lo {*}$args]
    set hi ""
    for {set i 1} {$i <= 4000} {incr i} {
        set s [expr {-$a1 * 10 ** ($i / 1000.0)}]
        set ps [{*}$p $s {*}$args]
        if {($ps < 0) != ($plo < 0)} { set hi $s; break }
        set lo $s; set plo $ps
    }
    if {$hi eq ""} { error "avrin::loopm: no real mode within 1e4 times 1 / (R1 C1): the loop is not overdamped enough for a slow real mode" }
    for {set i 0} {$i < 200 && abs($hi - $lo) > 1e-12 * abs($lo)} {incr i} {
        set mid [expr {($lo + $hi) / 2}]
        set pm [{*}$p $mid {*}$args]
        if {($pm < 0) == ($plo < 0)} { set lo $mid; set plo $pm } else { set hi $mid }
    }
    set s [expr {($lo + $hi) / 2}]
    set v1 [expr {-$g * $r1 * $step * (1 + $a1 / $s)}]
    return [dict create v1 $v1 s_slow $s tau_slow [expr {-1.0 / $s}] q_c [expr {-$v1 * $c1}] \
        first_order [expr {-$step / ($k * $r1 * $c1)}]]
}

# ---- the bias's slow outputs, started where the running ring holds them ----
# bias_cgm's outputs vbn and vcm each sit behind an RC of their own: vbn behind RF (from the follower's vc)
# with CF to vss, vcm across RV and CV from vdd (the replica's output resistance beside RV), 361 and 37 ns
# at ff_cold, far slower than the loop. The operating point puts them where the circuit standing still
# holds them, and the running ring holds them within a few uV of there (vbn 0.1 uV and vcm 0.3 uV from
# it, the fixture at ff_cold, band 7); but the ring's start (its .ic push) kicks them within a few
# hundred ps (vbn 42 uV down, vcm 85 uV down), and each creeps back at its own time constant (vcm also
# follows vbn through the replica's tail), moving the ring's frequency, which the loop
# then tracks for hundreds of ns (docs/failures/loop-ff-cold-vbn-creep.md). Measured on a fixture run
# (its creep over two windows after the ring has started: fixture.tcl's corner key slow), each is
# started so far above where the run started it (NODE_0) that after the kick it sits where the running
# ring holds it: the kick is a charge, the same from either start (the fixture from the start so found:
# vbn within 0.1 uV of its held level from 0.5 to 40 ns).

# slow_taus NETLIST RSCALE CSCALE -> dict vbn TAU vcm TAU (s): the subcircuit bias_cgm in NETLIST, on each
# of its ports vbn and vcm the one resistor and the one capacitor that end there (wire loads, {cwire},
# left out), TAU their product; values written {VALUE*rscale} / {VALUE*cscale}, multiplied out.
# Refused: a missing file or subcircuit, no or two elements of a kind on a port, a value of another form.
proc ::avrin::loopm::slow_taus {netlist rscale cscale} {
    set sub [::avrin::mblocks::subckt_rc $netlist bias_cgm $rscale $cscale "avrin::loopm"]
    set ports [dict get $sub ports]
    if {[llength $ports] != 7} { error "avrin::loopm: bias_cgm's ports are not en vbn vbp vmid vcm vdd vss: $ports" }
    lassign $ports - p_vbn - - p_vcm - -
    set out [dict create]
    foreach port [list $p_vbn $p_vcm] key {vbn vcm} {
        set tau 1.0
        foreach kind {r c} {
            set hit {}
            foreach e [dict get $sub rc] {
                lassign $e - k nodes v
                if {$k eq $kind && $port in $nodes} { lappend hit $v }
            }
            if {[llength $hit] != 1} { error "avrin::loopm: bias_cgm: [llength $hit] [expr {$kind eq "r" ? "resistors" : "capacitors"}] on $key, one expected" }
            set tau [expr {$tau * [lindex $hit 0]}]
        }
        dict set out $key $tau
    }
    return $out
}

# slow_start FIGURES NODE TAU A L -> dict: where NODE starts so that after the ring's kick it sits where the
# running ring holds it, from one fixture run's creep measures (FIGURES: NODE_0, NODE_a, NODE_b, NODE_d,
# fixture.tcl's oscillator_deck; its windows of L from A and A + L, s). The node relaxes at TAU (s)
# from just after the kick: v(t) = eq - g exp(-t / TAU), g the gap just after the kick (t = 0+). Over the
# windows the means are m_a = eq - g (TAU / L) e^(-A/TAU) (1 - q) and m_b = m_a + NODE_d, q = e^(-L/TAU),
# NODE_d = g (TAU / L) e^(-A/TAU) (1 - q)^2, so
#   eq = m_a + NODE_d / (1 - q),   g = NODE_d L e^(A/TAU) / (TAU (1 - q)^2),
# and the start NODE_0 + g leaves no gap (the kick, a charge, is the same from either start). Returns
# eq (V), gap (g, V), start (V), x0 (NODE_0). Refused: a measure missing or not a number, TAU, L not
# positive, A negative.
proc ::avrin::loopm::slow_start {figures node tau a l} {
    set tau [::avrin::meas::num $tau TAU]; set a [::avrin::meas::num $a A]; set l [::avrin::meas::num $l L]
    if {!($tau > 0) || !($l > 0) || $a < 0} { error "avrin::loopm: slow_start: TAU and L must be positive, A not negative ($tau, $l, $a)" }
    foreach k {0 a d} {
        if {![dict exists $figures ${node}_$k]} { error "avrin::loopm: slow_start: the run has no ${node}_$k" }
        set m($k) [::avrin::meas::num [dict get $figures ${node}_$k] ${node}_$k]
    }
    set q [expr {exp(-$l / $tau)}]
    set eq [expr {$m(a) + $m(d) / (1 - $q)}]
    set g [expr {$m(d) * $l * exp($a / $tau) / ($tau * (1 - $q) ** 2)}]
    return [dict create eq $eq gap $g start [expr {$m(0) + $g}] x0 $m(0)]
}

# slow_start_at TAUS RUNS V -> dict NODE -> V: the start of each node of TAUS (slow_taus) for a fixture
# run at control V, from earlier runs (RUNS: {{v figures} ...}, each one's slow_start start, fixture.tcl's
# windows): one run's start itself; two runs' linear in vctrl between them (beyond them, the same line):
# the preset's root run from its first two, its last run from the root's.
proc ::avrin::loopm::slow_start_at {taus runs v} {
    if {[llength $runs] ni {1 2}} { error "avrin::loopm: slow_start_at: one or two runs, not [llength $runs]" }
    set v [::avrin::meas::num $v V]
    set vs {}
    foreach run $runs { lappend vs [::avrin::meas::num [lindex $run 0] vctrl] }
    if {[llength $runs] == 2 && [lindex $vs 0] == [lindex $vs 1]} { error "avrin::loopm: slow_start_at: the two runs are at one vctrl" }
    set out [dict create]
    dict for {node tau} $taus {
        set st {}
        foreach run $runs { lappend st [dict get [slow_start [lindex $run 1] $node $tau $::avrin::fixture::SLOW_A $::avrin::fixture::SLOW_L] start] }
        if {[llength $runs] == 1} { dict set out $node [lindex $st 0]; continue }
        lassign $vs va vb; lassign $st sa sb
        dict set out $node [expr {$sa + ($sb - $sa) * ($v - $va) / ($vb - $va)}]
    }
    return $out
}
