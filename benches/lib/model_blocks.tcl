# The model's block runs: the blocks measured at this corner through the sign-off's header and netlist
# ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, as ::avrin::ng::env gives them), each run short, and the parameter
# folder written from them (blocks.txt, osc_curves.csv, pump_dc.csv, vmid_iv.csv; the format: write_params
# below).
# Sourced by the model bench (benches/model.tcl):
#
#   ::avrin::mblocks::measure_all ROOT CORNER FOLDER  -> runs every block, two ngspice runs at a time,
#                                                       writes FOLDER, returns the blocks.txt dict
#
# The runs (decks and settings below; all transistors, the schematic with its wire loads):
#   osc      each band that can hold N x 250 MHz (N = 10, 12, 14, 16, 18, the ratios of the divider,
#            N = 2M): the oscillator bench's fixture and run (benches/lib/vco_ramp.tcl) without its
#            supply steps, recording i(vctl), the control source's current: the tuning curve (both
#            passes of the ramp averaged) and the capacitance that the vco presents on vctrl (each
#            period's charge over its change of vctrl). Two short probes (bands 7 and 8) plan the first
#            runs; then one stream of runs goes down (7, 6, ...) until a band's top lies below
#            10 x 250 MHz, one up (8, 9, ...) until a band's bottom lies above 18 x 250 MHz.
#   steps    the band that the logic's search picks at N = 16 (fixture.tcl's band_choice on the curves
#            at vmid): vctrl at mid control, vdd -1 % then +1 %: the pushing.
#   vmid     bias_cgm's vmid (fixture.tcl's bias_vmid).
#   pump_dc  the charge pump with bias_cgm, up held in one copy, dn in another, out swept (DC).
#   pfd      PFD and pump with bias_cgm, ref and fb aligned at 250 MHz, out held at vmid: the PFD's
#            delay, its reset pulse and the net charge of one reset pulse.
#   pfd_loop the loop bench's subset only (loop_params): the PFD and pump as the loop drives them (ref
#            through the loop bench's reference chain, fb from the divider, the pin at the lock control,
#            the loop bench's largest step), cycles either side of e = 0: the same three figures where
#            the loop runs (job_pfd_loop).
#   wide     PFD and pump, ref leading fb by offsets growing cycle by cycle (a coarse run, then a fine
#            one over the coarse step where wide first sets): the wide flag's threshold.
#   divider  out_buffer and divider (M = 8) on a 4 GHz pair of sines: its delay (the loop bench at another
#            ratio: M_DIV at F_DIV = N x 250 MHz, set_ratio).
#   filter   the loop filter's values parsed from the netlist, times rscale and cscale; one AC run of the
#            cell (its transimpedance must agree within 1 %) and an operating point with hold high (the
#            switch's on resistance).
# The measurement arithmetic is in procedures with tests (tests/test_model_blocks.tcl).
namespace eval ::avrin::mblocks {
    variable FREF   250e6          ;# reference, Hz
    variable RATIOS {10 12 14 16 18} ;# N = 2M, M = 5..9: the targets N x FREF
    # Osc: the oscillator bench's settings (benches/lib/vco_ramp.tcl), its hold and ramp only, shorter by
    # OSC_SHORT so that every band of a corner fits in 400 CPU-s (ff_cold's 15 bands took 550 s with the
    # bench's own: signoff sim, 2026-12-19): the ring's settling 2 ns from its warm start (vco_ramp.tcl's
    # T_SETTLE; the plans refuse less than the clamp's 1.55 ns), which the curves, the supply pair and the
    # held pairs all take (the held pair's chord and the pushing against held runs of 14 ns:
    # docs/failures/model-held-odd-periods.md); holds of 2 periods
    # (f_lo and f_hi, the curve's ends, to about 1e-4); passes of 8 periods, 2.4 ns at least (the lag that
    # the two passes' average cancels grows as 1 / periods; about 14 to 20 points a band). A 2-period hold's
    # halves are single periods: their drift check is held to 1e-3 (ff_cold's f_hi holds drifted up to
    # 2.5e-4 between halves, the turn's relaxation; the curve's ends need no more).
    variable OSC_SHORT {T_SETTLE 2.0e-9 N_HOLD 2 N_RAMP 8 T_RAMP 2.4e-9 HOLD_TOL 1e-3}
    # The two first bands are planned from probes: the hold at v_lo, a fast step to v_hi and a hold there
    # (PROBE_HOLD each, from the ring's start, the bias not yet settled: its error is up to 1.6 % in the
    # first 3 ns, docs/failures/vco-bench-settling.md), so they are planned with PROBE_MARGIN to spare.
    variable PROBE_BANDS  {7 8}
    variable PROBE_HOLD   1.6e-9   ;# 2 whole periods at 1.25 GHz, below every band's low end seen (1.36 GHz)
    variable PROBE_MARGIN 0.1      ;# planned holds 10 % below the probe, the top 10 % above it
    variable PROBE_SKIP   0.03     ;# a probed band is not run when it misses every target by 3 % (its error 1.6 %)
    variable F_UP    1.2           ;# a band's top within 1.2 times the band below's (1.17 seen, benches/vco.tcl)
    variable F_DOWN  1.2           ;# a band's holds planned 1.2 times below the band above's (the same bound)
    variable STEP_REPLAN 0.9       ;# a band whose top gave under 0.9 x STEPS time steps a period is run again
    # Pump (as benches/unit/cp_dc.sp): out swept from V_SWEEP0 to vdd - V_SWEEP0 in V_STEP.
    variable V_SWEEP0 0.10         ;# beyond the control range (0.15 .. vdd - 0.15) by 50 mV each side
    variable V_STEP   0.01         ;# 10 mV: the currents move by 1 % in 50 mV at most (charge_pump.md)
    # PFD: ref and fb edges as benches/unit/pfd.sp drives them (a CMOS gate's output resistance).
    variable R_SRC    500          ;# source resistance of ref and fb, Ohm, times rscale
    variable T_EDGE   20e-12       ;# 10-90 % edges of ref and fb
    variable C_WIDE   1f           ;# wide's load: the logic's input and wire, times cscale
    variable PFD_TMAX 2e-12        ;# largest time step: 20 in the 45 ps reset pulse (against 1 ps: the widths
                                   ;# within 0.2 ps, q_rst within 0.4 %, tt)
    variable PFD_CYCLES 2          ;# aligned cycles; the last is measured (the first clears the start)
    # Wide: ref leading fb by offsets from 0 to WIDE_MAX in WIDE_COARSE, one a cycle, then the coarse step
    # where wide first set in WIDE_FINE (a second run). A cycle lasts the run's longest offset and WIDE_GAP
    # more (the reset pulse, 45 to 61 ps, and wide's clear 60 to 100 ps after the next ref edge, pfd.md,
    # fit in it), so the flag is cleared after each ref edge and every pulse ends before the next. A cycle
    # sets wide when wide stands above vdd/2 WIDE_SAMPLE before the next ref edge (the logic samples it on
    # that edge, before its clear).
    variable WIDE_MAX    440e-12   ;# the threshold spread 100 to 260 ps over corners (pfd.md)
    variable WIDE_COARSE 40e-12
    variable WIDE_FINE   4e-12     ;# the threshold to 2 ps, 1 to 2 % of it
    variable WIDE_GAP    350e-12
    variable WIDE_SAMPLE 20e-12
    variable WIDE_TMAX   2e-12     ;# largest time step: the widths are read by interpolation at vdd/2
    # Divider (as benches/unit/divider.sp): the ring's outputs as two antiphase sines through R_RING,
    # common mode vdd - DIV_DROP, amplitude DIV_AMP (the ring at tt: vdd - 0.198 V, 277 mV peak to peak a
    # side with bias_cgm, ring_stage.md); t_div is from the buffer's output, which the sines only shape.
    # F_DIV and M_DIV: the model bench's N = 16 (4 GHz, M = 8); the loop bench at another ratio sets both
    # by set_ratio (below) for its own model runs and its pump rows
    variable F_DIV    4e9
    variable M_DIV    8
    variable R_RING   750          ;# the ring's load resistors, Ohm, times rscale
    variable DIV_DROP 0.2
    variable DIV_AMP  0.14
    variable C_FB     1f           ;# the divided output's load: a PFD input and wire, times cscale
    # The counter's state is only a hint to the operating point (.nodeset; an .ic of it made the operating
    # point's gmin stepping pass singular points at ss_hot, which fails a run: docs/failures/model-divider-op.md);
    # it starts itself from any state (div_counter.md), its first terminal count within 15 of q2's periods.
    variable DIV_T0   2.5e-9       ;# divided edges after this are measured (each from its own clock edge)
    variable DIV_SPAN 17           ;# the run lasts DIV_T0 and this many q2 periods more than M: two edges in it
    variable DIV_STEPS 50          ;# time steps in a clock period (as the oscillator's runs), and
    variable DIV_TMAX 5e-12        ;# ... no step longer than this, the loop bench's (50 a 4 GHz period): at 2.5
                                   ;# GHz (N = 10) 50 steps a period are 8 ps, and at ff_cold the deck's
                                   ;# transient stopped from the finding run's start (Timestep too small on
                                   ;# xb.sn), its operating point failed without a shunt and at 1 GOhm, and it
                                   ;# ran at 10 GOhm; at 5 ps it ran at once, t_div 43.75 ps against 45.54
                                   ;# (docs/failures/model-divider-step-ratio.md)
    # Filter: the AC run from AC_F0 to AC_F1 (the loop's range: 4 to 20 MHz bandwidth, the third pole
    # near 100 to 170 MHz with the varactors); within AC_TOL of the values' transimpedance.
    variable AC_F0  1e5
    variable AC_F1  3e8
    variable AC_TOL 0.01
    variable V_HOLD 1e-3           ;# vctrl and in held this far above vmid with hold high: the switch's resistance
    variable SLOTS  2              ;# ngspice runs side by side
}

# set_ratio M: the counter ratio of the runs that follow (M_DIV; N = 2M, M = 5..9) and the divider's
# clock there, F_DIV = 2 M FREF: the ring's frequency in lock at that ratio, so that a divided period is
# a reference period, as job_pfd_loop's cycles and pfd_cycles's pairing need. The loop bench calls it with
# its ratio (benches/loop.tcl), in its own process and in the child that runs job_pump (whose rows are
# keyed by M_DIV); at M = 8 it gives the defaults above (4 GHz). Refused: M not an integer 5..9.
proc ::avrin::mblocks::set_ratio {m} {
    variable FREF
    variable M_DIV
    variable F_DIV
    if {![string is integer -strict $m] || $m < 5 || $m > 9} { error "avrin::mblocks: set_ratio: M '$m' is not 5..9" }
    set M_DIV $m
    set F_DIV [expr {$m == 8 ? 4e9 : 2.0 * $m * $FREF}]
    return $F_DIV
}

# ---- helpers ------------------------------------------------------------------------------------

# A finite number, or an error naming WHAT; a list of at least MIN numbers, strictly ascending, or an
# error: benches/lib/measure.tcl's.
interp alias {} ::avrin::mblocks::num {} ::avrin::meas::num
interp alias {} ::avrin::mblocks::ascending {} ::avrin::meas::ascending

# The value of the waveform VALUES (at ascending TIMES) at T, linear between samples; J is the name of a
# variable holding a sample index at or before T, moved forward (so that a walk of rising T is one
# pass). An error when T lies outside the samples.
proc ::avrin::mblocks::walk_at {times values t jvar} {
    upvar 1 $jvar j
    set n [llength $times]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} { error "avrin::mblocks: no sample around $t s" }
    if {$j < 0} { set j 0 }
    while {$j < $n - 2 && [lindex $times [expr {$j + 1}]] < $t} { incr j }
    set t0 [lindex $times $j]; set t1 [lindex $times [expr {$j + 1}]]
    set v0 [lindex $values $j]; set v1 [lindex $values [expr {$j + 1}]]
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Check a waveform: TIMES strictly ascending, VALUES as many finite numbers.
proc ::avrin::mblocks::waveform {times values what} {
    ascending $times 2 "$what's times"
    if {[catch {llength $values} n] || $n != [llength $times]} { error "avrin::mblocks: $what: times and values differ in length" }
    foreach v $values { num $v $what }
}

# cumulative TIMES VALUES -> the trapezoid integral of VALUES from the first sample to each sample.
proc ::avrin::mblocks::cumulative {times values} {
    set out {0.0}
    set q 0.0
    foreach ta [lrange $times 0 end-1] tb [lrange $times 1 end] va [lrange $values 0 end-1] vb [lrange $values 1 end] {
        set q [expr {$q + 0.5 * ($va + $vb) * ($tb - $ta)}]
        lappend out $q
    }
    return $out
}

# integral TIMES VALUES T0 T1 -> the integral of the waveform (linear between samples) from T0 to T1.
# Refused: T1 <= T0, a window outside the samples, a garbled waveform.
proc ::avrin::mblocks::integral {times values t0 t1} {
    waveform $times $values integral
    set t0 [num $t0 T0]; set t1 [num $t1 T1]
    if {!($t1 > $t0)} { error "avrin::mblocks: integral needs T1 > T0" }
    set cum [cumulative $times $values]
    set j 0
    set a [cum_at $times $values $cum $t0 j]
    set b [cum_at $times $values $cum $t1 j]
    return [expr {$b - $a}]
}

# The cumulative integral at T (between samples: the trapezoid up to T), the walk's index in JVAR.
proc ::avrin::mblocks::cum_at {times values cum t jvar} {
    upvar 1 $jvar j
    set v [walk_at $times $values $t j]
    set tj [lindex $times $j]
    return [expr {[lindex $cum $j] + 0.5 * ([lindex $values $j] + $v) * ($t - $tj)}]
}

# ---- oscillator: tuning curve and the capacitance on vctrl --------------------------------------

# period_charge EDGES TIMES VCTRL ICTL -> one {q dv} a period between consecutive EDGES: q the integral
# of the control source's current ICTL over the period (C), dv the change of VCTRL across it (V). The
# capacitance that the vco presents on vctrl is q / dv over a period of the ramp (its current's
# oscillation averages out over whole periods). Refused: fewer than 2 edges, garbled waveforms, an edge
# outside the samples.
proc ::avrin::mblocks::period_charge {edges times vctrl ictl} {
    ascending $edges 2 EDGES
    waveform $times $vctrl VCTRL
    waveform $times $ictl ICTL
    set cum [cumulative $times $ictl]
    set out {}
    set j 0; set k 0
    set qa [cum_at $times $ictl $cum [lindex $edges 0] j]
    set va [walk_at $times $vctrl [lindex $edges 0] k]
    foreach e [lrange $edges 1 end] {
        set qb [cum_at $times $ictl $cum $e j]
        set vb [walk_at $times $vctrl $e k]
        lappend out [list [expr {$qb - $qa}] [expr {$vb - $va}]]
        set qa $qb; set va $vb
    }
    return $out
}

# cap_points PERIODS CHARGES -> {t C c} a period: PERIODS the {t f c} points of period_points, CHARGES
# their {q dv} (period_charge), C = q / dv. Only for periods of the ramp: a period with |dv| under 1e-4 V
# is refused (a hold, where q / dv means nothing), as are lists of unequal length.
proc ::avrin::mblocks::cap_points {periods charges} {
    if {[catch {llength $periods} n] || [catch {llength $charges} m] || $n != $m || $n < 1} {
        error "avrin::mblocks: cap_points needs as many charges as periods, at least one"
    }
    set out {}
    foreach p $periods qd $charges {
        lassign $p t f c
        lassign $qd q dv
        num $q charge; num $dv dv
        if {abs($dv) < 1e-4} { error "avrin::mblocks: cap_points: a period at $t s moves vctrl by $dv V only (not the ramp)" }
        lappend out [list $t [expr {$q / $dv}] $c]
    }
    return $out
}

# osc_rows BAND FCURVE CCURVE -> the band's rows {vctrl f cvar} for osc_curves.csv, ascending from v_lo to
# v_hi: f_lo at v_lo, the ramp's points strictly between, f_hi at v_hi. BAND: the band dict of run_band
# (v_lo v_hi f_lo f_hi). FCURVE: the averaged ramp {c f d}; CCURVE: the averaged capacitance {c C d} at
# the same controls. At the held ends the capacitance is the nearest ramp point's. Refused: curves of
# other controls, no point strictly inside, a capacitance that is not positive (the current's sign, which
# the up and down passes both show: their average is positive only when each pass is).
proc ::avrin::mblocks::osc_rows {band fcurve ccurve} {
    foreach k {v_lo v_hi f_lo f_hi} {
        if {![dict exists $band $k]} { error "avrin::mblocks: osc_rows: the band has no $k" }
        num [dict get $band $k] $k
    }
    set v_lo [dict get $band v_lo]; set v_hi [dict get $band v_hi]
    if {[llength $fcurve] != [llength $ccurve]} { error "avrin::mblocks: osc_rows: the frequency and capacitance curves differ in length" }
    set inner {}
    foreach a $fcurve b $ccurve {
        lassign $a c f; lassign $b cc cap
        num $c vctrl; num $f frequency; num $cap capacitance
        if {$c != $cc} { error "avrin::mblocks: osc_rows: the curves' controls differ ($c, $cc)" }
        if {!($cap > 0)} { error "avrin::mblocks: osc_rows: the capacitance on vctrl at $c V is $cap F, not positive: the control current's sign or the passes are wrong" }
        if {!($f > 0)} { error "avrin::mblocks: osc_rows: frequency $f at $c V is not positive" }
        if {$c > $v_lo && $c < $v_hi} { lappend inner [list $c $f $cap] }
    }
    if {[llength $inner] == 0} { error "avrin::mblocks: osc_rows: no point of the ramp lies inside $v_lo .. $v_hi V" }
    set inner [merge_close [lsort -real -index 0 $inner]]
    return [list [list $v_lo [dict get $band f_lo] [lindex $inner 0 2]] {*}$inner \
                [list $v_hi [dict get $band f_hi] [lindex $inner end 2]]]
}

# merge_close ROWS -> ROWS: rows {c f cap} in ascending c, each run of rows whose controls lie within
# OSC_MERGE_V of the run's first merged into one, the mean of their fields. The curve holds the up pass's
# points and the down pass's (vcoramp::both_ways), and an up and a down point can fall within a
# microvolt of each other: osc_curves.csv prints the control to 10 uV (%.5f), so two such points printed
# as one control twice, which model/small_signal.py refuses as a curve that does not rise (the model
# bench at ss_hot, band 14, in the CI run of 8e51046). Twice the print's step keeps printed controls apart.
namespace eval ::avrin::mblocks { variable OSC_MERGE_V 2e-5 }
proc ::avrin::mblocks::merge_close {rows} {
    variable OSC_MERGE_V
    set out {}
    set group {}
    foreach r $rows {
        if {[llength $group] && [lindex $r 0] - [lindex $group 0 0] >= $OSC_MERGE_V} {
            lappend out [row_mean $group]
            set group {}
        }
        lappend group $r
    }
    if {[llength $group]} { lappend out [row_mean $group] }
    return $out
}
proc ::avrin::mblocks::row_mean {group} {
    set n [llength $group]
    set sum [lrepeat [llength [lindex $group 0]] 0.0]
    foreach r $group {
        set s {}
        foreach a $sum x $r { lappend s [expr {$a + $x}] }
        set sum $s
    }
    return [lmap a $sum {expr {$a / $n}}]
}

# osc_measure CFG P W EDGES -> {fcurve ccurve}: the averaged ramp of frequency and of capacitance from a
# run's waveforms W (with v(vctrl) and i(vctl)) and ring edges, plan P.
proc ::avrin::mblocks::osc_measure {p w edges} {
    set t [dict get $w time]
    set periods [::avrin::meas::period_points $edges $t [dict get $w v(vctrl)]]
    set charges [period_charge $edges $t [dict get $w v(vctrl)] [dict get $w i(vctl)]]
    lassign [::avrin::vcoramp::passes $p $edges $periods] fup fdown
    lassign [::avrin::vcoramp::passes $p $edges $charges] qup qdown
    # the same periods: each charge beside its period's point
    set cup [cap_points $fup $qup]
    set cdown [cap_points $fdown $qdown]
    return [list [::avrin::vcoramp::both_ways $fup $fdown] [::avrin::vcoramp::both_ways $cup $cdown]]
}

# The targets N x FREF.
proc ::avrin::mblocks::targets {} {
    variable FREF
    variable RATIOS
    set out {}
    foreach n $RATIOS { lappend out [expr {$n * $FREF}] }
    return $out
}

# holds_any FMIN FMAX ?MARGIN? -> 1 when some target N x FREF lies within [FMIN (1 - MARGIN), FMAX (1 +
# MARGIN)]: a band with that range can hold it.
proc ::avrin::mblocks::holds_any {fmin fmax {margin 0}} {
    set fmin [num $fmin FMIN]; set fmax [num $fmax FMAX]
    foreach ft [targets] {
        if {$ft >= $fmin * (1 - $margin) && $ft <= $fmax * (1 + $margin)} { return 1 }
    }
    return 0
}

# next_band DIRECTION CODE FMIN FMAX -> the next band code of a stream after band CODE measured over
# [FMIN, FMAX], or "" where the stream ends: down ends below code 0 or once a band's top lies below the
# lowest target (every band below is lower still); up ends above code 15 or once a band's bottom lies
# above the highest target.
proc ::avrin::mblocks::next_band {direction code fmin fmax} {
    set ts [targets]
    set lo [tcl::mathfunc::min {*}$ts]; set hi [tcl::mathfunc::max {*}$ts]
    num $fmin FMIN; num $fmax FMAX
    switch -- $direction {
        down { return [expr {$code <= 0 || $fmax < $lo ? "" : $code - 1}] }
        up   { return [expr {$code >= 15 || $fmin > $hi ? "" : $code + 1}] }
        default { error "avrin::mblocks: next_band: direction '$direction' is not down or up" }
    }
}

# ---- the logic's band search on the measured curves ----------------------------------------------

# curve_f CURVE V -> the frequency of a band's rows {vctrl f cvar} at V (linear between rows).
proc ::avrin::mblocks::curve_f {rows v} { return [::avrin::meas::curve_hz $rows $v] }

# search_band CURVES VMID FTARGET PARAMS -> band_choice's dict (fixture.tcl: the logic's rule and numbers
# PARAMS) with the counts from the curves at VMID. CURVES: a dict band -> rows. A code that was not
# measured lies below the lowest measured band or above the highest (the bands are in order of
# frequency); its count stands in as that band's, which is right for the search's test (slow or not)
# when that band is itself slow (below) or fast (above); otherwise, or when the pick or a candidate is
# not measured, an error.
proc ::avrin::mblocks::search_band {curves vmid ftarget params} {
    if {[dict size $curves] == 0} { error "avrin::mblocks: search_band: no band measured" }
    set codes [lsort -integer [dict keys $curves]]
    set w [dict get $params SEARCH_WINDOW]
    set count [list apply {{curves codes vmid ftarget w code} {
        set lo [lindex $codes 0]; set hi [lindex $codes end]
        if {[dict exists $curves $code]} {
            return [::avrin::fixture::search_count [::avrin::mblocks::curve_f [dict get $curves $code] $vmid] $ftarget $w]
        }
        if {$code > $lo && $code < $hi} { error "avrin::mblocks: search_band: band $code lies between measured bands but was not measured" }
        set edge [expr {$code < $lo ? $lo : $hi}]
        set c [::avrin::fixture::search_count [::avrin::mblocks::curve_f [dict get $curves $edge] $vmid] $ftarget $w]
        if {($code < $lo && $c >= $w) || ($code > $hi && $c < $w)} {
            error "avrin::mblocks: search_band: band $code was not measured and band $edge does not bound it (count $c of $w)"
        }
        return $c
    }} $curves $codes $vmid $ftarget $w]
    set r [::avrin::fixture::band_choice $count $params]
    foreach k {band k_lo k_hi} {
        set b [dict get $r $k]
        if {$b ne "" && ![dict exists $curves $b]} { error "avrin::mblocks: search_band: the search's $k, band $b, was not measured" }
    }
    return $r
}

# ---- pump, PFD, divider --------------------------------------------------------------------------

# pump_rows WAVES VLO VHI ?SUFFIX? -> rows {vout i_up i_dn} of the DC sweep (WAVES: read_wrdata of the
# sweep v-sweep and the ammeters i(vauSUFFIX), i(vadSUFFIX), placed as benches/unit/cp_dc.sp places
# them: i_up = -i(vau), i_dn = -i(vad)), ascending, covering VLO..VHI. Refused: a missing column, a
# current that is not positive, a sweep that does not cover the range.
proc ::avrin::mblocks::pump_rows {waves vlo vhi {suffix ""}} {
    set au "i(vau$suffix)"; set ad "i(vad$suffix)"
    foreach k [list v-sweep $au $ad] {
        if {![dict exists $waves $k]} { error "avrin::mblocks: pump_rows: no column $k" }
    }
    set vs [dict get $waves v-sweep]
    ascending $vs 2 "the pump's sweep"
    set rows {}
    foreach v $vs a [dict get $waves $au] b [dict get $waves $ad] {
        set iu [expr {-[num $a i(vau)]}]; set id [expr {-[num $b i(vad)]}]
        if {!($iu > 0) || !($id > 0)} { error "avrin::mblocks: pump_rows: at $v V the up or dn current is not positive ($iu, $id A)" }
        lappend rows [list $v $iu $id]
    }
    if {[lindex $vs 0] > $vlo + 1e-9 || [lindex $vs end] < $vhi - 1e-9} { error "avrin::mblocks: pump_rows: the sweep [lindex $vs 0] .. [lindex $vs end] V does not cover $vlo .. $vhi V" }
    return $rows
}

# first_after EDGES T -> the first of EDGES at or after T, or an error.
proc ::avrin::mblocks::first_after {edges t} {
    foreach e $edges { if {$e >= $t} { return $e } }
    error "avrin::mblocks: no edge after $t s"
}

# last_before EDGES T -> the last of EDGES before T, or an error.
proc ::avrin::mblocks::last_before {edges t} {
    set out ""
    foreach e $edges { if {$e < $t} { set out $e } else break }
    if {$out eq ""} { error "avrin::mblocks: no edge before $t s" }
    return $out
}

# pulse EDGES_RISE EDGES_FALL T0 T1 -> {rise fall}: the first rising edge within [T0, T1] and the falling
# edge after it (which must come before T1). Refused otherwise.
proc ::avrin::mblocks::pulse {rise fall t0 t1} {
    set r [first_after $rise $t0]
    if {$r > $t1} { error "avrin::mblocks: no rising edge in \[$t0, $t1\]" }
    set f [first_after $fall $r]
    if {$f > $t1} { error "avrin::mblocks: the pulse from $r s has not fallen by $t1 s" }
    return [list $r $f]
}

# pfd_timing REF_RISE UP_RISE UP_FALL DN_RISE DN_FALL T0 T1 -> dict t_pfd_dly (ref's rising edge to up's)
# t_pfd_rst (up's width) t_pfd_rst_dn (dn's width), from the pulse of the aligned cycle in [T0, T1].
proc ::avrin::mblocks::pfd_timing {ref_rise up_rise up_fall dn_rise dn_fall t0 t1} {
    set r [first_after $ref_rise $t0]
    lassign [pulse $up_rise $up_fall $r $t1] ur uf
    lassign [pulse $dn_rise $dn_fall $r $t1] dr df
    return [dict create t_pfd_dly [expr {$ur - $r}] t_pfd_rst [expr {$uf - $ur}] t_pfd_rst_dn [expr {$df - $dr}]]
}

# wide_cycles REF_RISE UP_RISE UP_FALL TIMES WIDE VTH SAMPLE -> one {width set} a reference cycle but the
# last: up's width in the cycle (its first rising edge after the cycle's ref edge and the fall after it,
# before the next ref edge), and whether wide stands above VTH SAMPLE before the next ref edge.
proc ::avrin::mblocks::wide_cycles {ref_rise up_rise up_fall times wide vth sample} {
    ascending $ref_rise 2 "the reference edges"
    waveform $times $wide WIDE
    set out {}
    set j 0
    foreach a [lrange $ref_rise 0 end-1] b [lrange $ref_rise 1 end] {
        lassign [pulse $up_rise $up_fall $a $b] ur uf
        set v [walk_at $times $wide [expr {$b - $sample}] j]
        lappend out [list [expr {$uf - $ur}] [expr {$v > $vth}]]
    }
    return $out
}

# wide_threshold CYCLES -> {threshold below above}: the wide flag's threshold from {width set} pairs, the
# mean of the longest width that did not set it (below) and the shortest that did (above). Refused: no
# width on either side, or a width that set it below one that did not (no single threshold).
proc ::avrin::mblocks::wide_threshold {cycles} {
    set below -Inf; set above Inf
    if {[catch {llength $cycles} n] || $n < 2} { error "avrin::mblocks: wide_threshold needs at least 2 cycles" }
    foreach c $cycles {
        if {[llength $c] != 2} { error "avrin::mblocks: wide_threshold: a cycle is not {width set}: '$c'" }
        lassign $c w s
        set w [num $w width]
        if {$s ni {0 1}} { error "avrin::mblocks: wide_threshold: set is not 0 or 1: '$s'" }
        if {$s} { set above [expr {min($above, $w)}] } else { set below [expr {max($below, $w)}] }
    }
    if {$below == -Inf} { error "avrin::mblocks: wide_threshold: every pulse set wide: the threshold is below the shortest" }
    if {$above == Inf} { error "avrin::mblocks: wide_threshold: no pulse set wide: the threshold is above the longest" }
    if {$above <= $below} { error "avrin::mblocks: wide_threshold: a pulse of $above s set wide and one of $below s did not: no single threshold" }
    return [list [expr {($below + $above) / 2}] $below $above]
}

# div_delay CLK_RISE Q2_RISE OUT_RISE T0 -> {t_div spread}: for each divided rising edge after T0, the time
# from the clock's rising edge that set the divide-by-2's output (the last clock edge before q2's last
# rising edge before the divided edge) to the divided edge; their mean, and the largest minus the least.
# At least 2 divided edges; refused otherwise.
proc ::avrin::mblocks::div_delay {clk q2 out t0} {
    foreach {name e} [list CLK $clk Q2 $q2 OUT $out] { ascending $e 2 $name }
    set ds {}
    foreach o $out {
        if {$o < $t0} continue
        set q [last_before $q2 $o]
        set c [last_before $clk $q]
        lappend ds [expr {$o - $c}]
    }
    if {[llength $ds] < 2} { error "avrin::mblocks: div_delay: fewer than 2 divided edges after $t0 s" }
    set mean [expr {[tcl::mathop::+ {*}$ds] / [llength $ds]}]
    return [list $mean [expr {[tcl::mathfunc::max {*}$ds] - [tcl::mathfunc::min {*}$ds]}]]
}

# ---- loop filter ---------------------------------------------------------------------------------

# spice_number TEXT -> the value of a SPICE number with its scale suffix (f p n u m k meg g t; mil is
# not used here), e.g. 4.0k -> 4000, 62p -> 6.2e-11, 100meg -> 1e8. Refused: anything else.
proc ::avrin::mblocks::spice_number {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?$} $text -> x s]} {
        error "avrin::mblocks: '$text' is not a SPICE number"
    }
    set scale [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12} [string tolower $s]]
    return [expr {double($x) * $scale}]
}

# subckt_rc NETLIST NAME RSCALE CSCALE WHO -> dict ports (the subcircuit NAME's ports, lower case) and rc
# (its resistors and capacitors, each {element kind {node node} value}: kind r or c, the nodes in lower
# case and sorted, the value in Ohm or F), read from the lines after `.subckt NAME` up to the first
# `.ends` (a regexp would be greedy as a whole, in Tcl, and reach the last `.ends` of the netlist: a kit
# cell's capacitors after it); wire loads ({cwire}) left out; every value written {VALUE*rscale} or
# {VALUE*cscale}, which is multiplied out. WHO begins each error. Refused: a missing file or subcircuit,
# no .ends, an element that does not parse, a value of another form, a garbled RSCALE or CSCALE.
proc ::avrin::mblocks::subckt_rc {netlist name rscale cscale who} {
    if {![file readable $netlist]} { error "$who: the netlist $netlist can't be read" }
    set rscale [num $rscale RSCALE]; set cscale [num $cscale CSCALE]
    set fh [open $netlist]; set text [read $fh]; close $fh
    set ports {}; set body {}; set inside 0
    foreach line [split $text \n] {
        set t [string trim $line]
        if {!$inside} {
            if {[regexp -nocase "^\\.subckt\\s+$name\\s+(.*)\$" $t -> ports]} { set inside 1 }
            continue
        }
        if {[regexp -nocase {^\.ends} $t]} { set inside 2; break }
        lappend body $t
    }
    if {$inside == 0} { error "$who: $netlist has no subcircuit $name" }
    if {$inside != 2} { error "$who: $netlist: $name's subcircuit has no .ends" }
    set rc {}
    foreach line $body {
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set kind [string tolower [string index $line 0]]
        if {$kind ni {r c}} continue
        set f [regexp -all -inline {\S+} $line]
        if {[llength $f] < 4} { error "$who: $name: an element that does not parse: $line" }
        lassign $f el a b value
        if {[string match -nocase {*cwire*} $value]} continue
        set unit [expr {$kind eq "r" ? "rscale" : "cscale"}]
        if {![regexp -nocase "^\\{\\s*(\[^*\\s\]+)\\s*\\*\\s*$unit\\s*\\}\$" $value -> v]} {
            error "$who: $name: $el is not written {VALUE*$unit}: $value"
        }
        set v [expr {[spice_number $v] * ($kind eq "r" ? $rscale : $cscale)}]
        lappend rc [list $el $kind [lsort [list [string tolower $a] [string tolower $b]]] $v]
    }
    return [dict create ports [string tolower [string trim $ports]] rc $rc]
}

# filter_values NETLIST RSCALE CSCALE -> dict r1 c1 c2 r3 c3 r4 (Ohm, F), the loop filter as built: the
# subcircuit loop_filter in the file NETLIST (subckt_rc), its elements found by their nodes (names may be
# changed): R1 from in to n, C1 from n to vdd (n a node of its own); C2 from in to vdd; R3 from in to
# vctrl; C3 from vctrl to vdd; R4 from vctrl to vmid. Refused: as subckt_rc, and an element missing or
# found twice.
proc ::avrin::mblocks::filter_values {netlist rscale cscale} {
    set sub [subckt_rc $netlist loop_filter $rscale $cscale "avrin::mblocks"]
    set ports [dict get $sub ports]
    if {[llength $ports] != 6} { error "avrin::mblocks: loop_filter's ports are not in vctrl hold vmid vdd vss: $ports" }
    lassign $ports p_in p_vctrl p_hold p_vmid p_vdd p_vss
    set rs {}; set cs {}
    foreach e [dict get $sub rc] {
        lassign $e el kind nodes v
        lappend [expr {$kind eq "r" ? "rs" : "cs"}] [list $el $nodes $v]
    }
    set found [dict create]
    set pick [list apply {{list nodes what found} {
        upvar 1 $found f
        set hit {}
        foreach e $list { if {[lindex $e 1] eq [lsort $nodes]} { lappend hit $e } }
        if {[llength $hit] != 1} { error "avrin::mblocks: loop_filter: [llength $hit] elements for $what between [join $nodes { and }], one expected" }
        dict set f $what [lindex $hit 0 2]
        return [lindex $hit 0]
    }}]
    {*}$pick $cs [list $p_in $p_vdd] c2 found
    {*}$pick $rs [list $p_in $p_vctrl] r3 found
    {*}$pick $cs [list $p_vctrl $p_vdd] c3 found
    {*}$pick $rs [list $p_vctrl $p_vmid] r4 found
    # R1 from in to a node of its own, C1 from there to vdd
    set r1 {}
    foreach e $rs {
        set nodes [lindex $e 1]
        if {$p_in ni $nodes} continue
        set other [lindex $nodes [expr {[lindex $nodes 0] eq $p_in}]]
        if {$other in $ports} continue
        lappend r1 [list $e $other]
    }
    if {[llength $r1] != 1} { error "avrin::mblocks: loop_filter: [llength $r1] resistors from in to an inner node (R1), one expected" }
    dict set found r1 [lindex $r1 0 0 2]
    {*}$pick $cs [list [lindex $r1 0 1] $p_vdd] c1 found
    return [dict create r1 [dict get $found r1] c1 [dict get $found c1] c2 [dict get $found c2] \
                r3 [dict get $found r3] c3 [dict get $found c3] r4 [dict get $found r4]]
}

# Complex numbers as {re im}.
proc ::avrin::mblocks::cadd {a b} { return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]] }
proc ::avrin::mblocks::cmul {a b} {
    lassign $a ar ai; lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}
proc ::avrin::mblocks::cdiv {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

# filter_z VALUES F -> {re im}: the transimpedance from in to vctrl (Ohm) at F (Hz) of the filter VALUES
# (r1 c1 c2 r3 c3): Z = 1 / (Y (1 + s R3 C3)), Y = s C2 + s C1 / (1 + s R1 C1) + s C3 / (1 + s R3 C3)
# (model/loop_design.py's Z(s), in its other form).
proc ::avrin::mblocks::filter_z {vals f} {
    foreach k {r1 c1 c2 r3 c3} { set $k [num [dict get $vals $k] $k] }
    set w [expr {2 * acos(-1) * [num $f F]}]
    set s [list 0.0 $w]
    set one {1.0 0.0}
    set a [cadd $one [cmul $s [list [expr {$r1 * $c1}] 0.0]]]
    set b [cadd $one [cmul $s [list [expr {$r3 * $c3}] 0.0]]]
    set y [cmul $s [list $c2 0.0]]
    set y [cadd $y [cdiv [cmul $s [list $c1 0.0]] $a]]
    set y [cadd $y [cdiv [cmul $s [list $c3 0.0]] $b]]
    return [cdiv $one [cmul $y $b]]
}

# ac_error VALUES ROWS -> the largest |Z_run - Z_values| / |Z_values| over ROWS {f re im} of an AC run.
# Refused: no rows, a garbled row.
proc ::avrin::mblocks::ac_error {vals rows} {
    if {[catch {llength $rows} n] || $n < 1} { error "avrin::mblocks: ac_error needs at least one row" }
    set worst 0.0
    foreach r $rows {
        if {[llength $r] != 3} { error "avrin::mblocks: ac_error: a row is not {f re im}: '$r'" }
        lassign $r f re im
        lassign [filter_z $vals $f] zr zi
        set e [expr {hypot([num $re re] - $zr, [num $im im] - $zi) / hypot($zr, $zi)}]
        set worst [expr {max($worst, $e)}]
    }
    return $worst
}

# ---- the parameter folder ------------------------------------------------------------------------
# The interface between the block runs and the model's users (the small-signal figures, the behavioural
# loop, the noise budget): three files, SI units, '#' starting a comment line.
#   blocks.txt      `key = value` lines, one number each (corner is a name): corner, vdd; vmid (bias_cgm's,
#                   where hold presets vctrl); v_lo, v_hi (the pump's control range, 0.15 and vdd - 0.15);
#                   t_pfd_dly (ref's rising edge to up's, at vdd/2); t_pfd_rst (up's width with ref and fb
#                   aligned); t_wide (the least up width that sets wide); q_rst (the net charge into the
#                   pump's output over one aligned cycle, out held at vmid; positive into the filter);
#                   t_div (the divider's clock edge at its out_buffer's output to the divided rising edge);
#                   r1 c1 c2 r3 c3 (the filter as built: the netlist's values times rscale, cscale);
#                   r_hold (the hold switch's on resistance, vctrl's and in's each); r_hold_n1 (C1's node
#                   n1's hold switch to vmid, its on resistance); pushing_pct (the push band's df/f over
#                   dvdd/vdd at mid control, %/%); push_band. More keys may follow (readers fail on a key
#                   they need that is missing and ignore others); the model bench adds search_band, the
#                   band that the logic's search picks at N = 16.
#   osc_curves.csv  `band,vctrl,f_hz,cvar_f`: for each band measured, rows in ascending vctrl from v_lo to
#                   v_hi: the ring's frequency at nominal vdd and the capacitance that the vco presents on
#                   vctrl (all four varactors and vctrl's wire).
#   pump_dc.csv     `vout,i_up,i_dn`: ascending vout over v_lo..v_hi at least; the up current (sourced into
#                   out) and the dn current (sunk from out), both positive. The pump has no ratio input: its
#                   current is the same at every N (the oscillator's gain over f holds the loop gain).
namespace eval ::avrin::mblocks {
    # The keys of blocks.txt that every reader needs, in the order written (corner is a name).
    variable KEYS {corner vdd vmid v_lo v_hi t_pfd_dly t_pfd_rst t_wide q_rst t_div r1 c1 c2 r3 c3 r_hold
                   r_hold_n1 pushing_pct push_band}
}

# write_kvsteps FOLDER RESULTS -> FOLDER/kvco_steps.csv (`n,band,vctrl,v_a,v_b,f_a,f_b,kvco`), one row a
# job_kvsteps result; refused: none, a gain not positive, a pair not around its control.
proc ::avrin::mblocks::write_kvsteps {folder results} {
    if {![llength $results]} { error "avrin::mblocks: write_kvsteps: no held steps" }
    set lines [list "n,band,vctrl,v_a,v_b,f_a,f_b,kvco"]
    foreach r $results {
        foreach k {n band vctrl v_a v_b f_a f_b kvco} {
            if {![dict exists $r $k]} { error "avrin::mblocks: write_kvsteps: a result has no $k" }
            num [dict get $r $k] $k
        }
        dict with r {}
        if {!($kvco > 0) || !($v_b > $v_a) || !($f_b > $f_a)} { error "avrin::mblocks: write_kvsteps: N $n, band $band: not a rising pair" }
        if {$vctrl < $v_a - 1e-9 || $vctrl > $v_b + 1e-9} { error "avrin::mblocks: write_kvsteps: N $n, band $band: the pair $v_a .. $v_b V is not around $vctrl V" }
        lappend lines [format "%d,%d,%.5f,%.5f,%.5f,%.7e,%.7e,%.6e" $n $band $vctrl $v_a $v_b $f_a $f_b $kvco]
    }
    file mkdir $folder
    set fh [open [file join $folder kvco_steps.csv] w]; puts $fh [join $lines \n]; close $fh
}

# write_kac FOLDER ROWS -> FOLDER/kvco_ac.csv (`band,vctrl,w_cm,f_hz,d_re,d_im`), job_kac's rows.
proc ::avrin::mblocks::write_kac {folder rows} {
    if {![llength $rows]} { error "avrin::mblocks: write_kac: no rows" }
    set lines [list "band,vctrl,w_cm,f_hz,d_re,d_im"]
    foreach r $rows {
        if {[llength $r] != 6} { error "avrin::mblocks: write_kac: a row of [llength $r] fields, not 6" }
        foreach x $r { num $x "a kvco_ac value" }
        lappend lines [format "%d,%.5f,%.5f,%.6e,%.7f,%.7f" {*}$r]
    }
    file mkdir $folder
    set fh [open [file join $folder kvco_ac.csv] w]; puts $fh [join $lines \n]; close $fh
}

# write_params FOLDER BLOCKS CURVES PUMP ?COMMENTS? ?KEYS? ?VMID_IV? -> writes FOLDER/blocks.txt (BLOCKS: a dict with
# every key of KEYS, or of the list KEYS where given, and any more, written after them), FOLDER/osc_curves.csv (CURVES: a dict band -> rows
# {vctrl f cvar}), FOLDER/pump_dc.csv (PUMP: a dict M -> rows {vout i_up i_dn}, M = 8 among them; M = 8's
# rows are written). COMMENTS: lines for the head of blocks.txt. Refused: a missing key, a value that is not a
# number (corner aside), rows that are not ascending or not finite, a non-positive frequency,
# capacitance or current, no M = 8. VMID_IV (rows {v i_out}, vmid_rows), where given: FOLDER/vmid_iv.csv.
proc ::avrin::mblocks::write_params {folder blocks curves pump {comments {}} {keys ""} {vmid_iv {}}} {
    variable KEYS
    variable M_DIV
    if {$keys eq ""} { set keys $KEYS }
    foreach k $keys {
        if {![dict exists $blocks $k]} { error "avrin::mblocks: write_params: blocks has no $k" }
    }
    dict for {k v} $blocks {
        if {$k ne "corner"} { num $v $k }
        if {![regexp {^[a-z_][a-z0-9_]*$} $k]} { error "avrin::mblocks: write_params: key '$k' is not a name" }
    }
    if {[dict size $curves] == 0} { error "avrin::mblocks: write_params: no band's curve" }
    dict for {band rows} $curves {
        set vs {}
        foreach r $rows {
            lassign $r v f c
            lappend vs $v
            if {!([num $f f_hz] > 0) || !([num $c cvar_f] > 0)} { error "avrin::mblocks: write_params: band $band: f or cvar not positive at $v V" }
        }
        ascending $vs 2 "band $band's vctrl"
    }
    if {[catch {dict exists $pump $M_DIV} has] || !$has} { error "avrin::mblocks: write_params: no pump rows at M = $M_DIV" }
    dict for {m rows} $pump {
        if {![string is integer -strict $m]} { error "avrin::mblocks: write_params: pump ratio '$m' is not an integer" }
        set vs {}
        foreach r $rows {
            lassign $r v a b
            lappend vs $v
            if {!([num $a i_up] > 0) || !([num $b i_dn] > 0)} { error "avrin::mblocks: write_params: pump current not positive at $v V, M = $m" }
        }
        ascending $vs 2 "the pump's vout at M = $m"
    }
    file mkdir $folder
    set fh [open [file join $folder blocks.txt] w]
    foreach line $comments { puts $fh "# $line" }
    foreach k [concat $keys [dict keys $blocks]] {
        if {[info exists done($k)]} continue
        set done($k) 1
        set v [dict get $blocks $k]
        puts $fh "$k = [expr {$k eq "corner" ? $v : [format %.10g $v]}]"
    }
    close $fh
    set fh [open [file join $folder osc_curves.csv] w]
    puts $fh "band,vctrl,f_hz,cvar_f"
    foreach band [lsort -integer [dict keys $curves]] {
        foreach r [dict get $curves $band] { puts $fh [format "%d,%.5f,%.7e,%.5e" $band {*}$r] }
    }
    close $fh
    set fh [open [file join $folder pump_dc.csv] w]
    puts $fh "vout,i_up,i_dn"
    foreach r [dict get $pump $M_DIV] { puts $fh [format "%.4f,%.6e,%.6e" {*}$r] }
    close $fh
    if {[llength $vmid_iv]} {
        set fh [open [file join $folder vmid_iv.csv] w]
        puts $fh "v,i_out"
        foreach r $vmid_iv { puts $fh [format "%.4f,%.6e" {*}$r] }
        close $fh
    }
}

# ---- decks ---------------------------------------------------------------------------------------
# Each deck DECK_* returns the text of one ngspice run at CORNER (::avrin::ng::env's dict), with node
# shunts of RSHUNT Ohm (fixture.tcl's run_shunted supplies it), writing its waveforms to DATA.

# The head of every deck: title, the corner's header and netlist, the options.
proc ::avrin::mblocks::head {corner title rshunt {more {}}} {
    return [list "* Avrin model bench, [dict get $corner corner]: $title" \
        ".include [dict get $corner header]" ".include [dict get $corner netlist]" {*}$more \
        [::avrin::fixture::op_options $rshunt]]
}

# A PWL of 0-to-vdd pulses: each rising edge at a time of RISE (its middle), falling HIGH later; edges
# of T_EDGE (10-90 %, so the ramp is T_EDGE / 0.8 long).
proc ::avrin::mblocks::pulses_pwl {rise high vdd} {
    variable T_EDGE
    set h [expr {$T_EDGE / 1.6}]
    set pts [list 0 0]
    foreach t $rise {
        set tf [expr {$t + $high}]
        lappend pts [expr {$t - $h}] 0 [expr {$t + $h}] $vdd [expr {$tf - $h}] $vdd [expr {$tf + $h}] 0
    }
    set out {}
    foreach {t v} $pts { lappend out [format "%.6g %.6g" $t $v] }
    return "PWL([join $out { }])"
}

# The bias's vmid port at DC: bias_cgm alone (en high through 1 kOhm), vmid held by a source swept over
# the pump's sweep range; writes the source's current.
proc ::avrin::mblocks::deck_vmid_iv {corner data rshunt} {
    variable V_SWEEP0
    variable V_STEP
    set vdd [dict get $corner vdd]
    set lines [head $corner "the bias's vmid port at DC, swept" $rshunt]
    lappend lines "vsup vdd 0 {vdd}" "rten vdd en 1k" "xb en vbn vbp vmid vcm vdd 0 bias_cgm" \
        "cw1 vbn 0 {cwire}" "cw2 vbp 0 {cwire}" "vt vmid 0 0.35" \
        [format ".dc vt %.4f %.4f %.4f" $V_SWEEP0 [expr {$vdd - $V_SWEEP0 + $V_STEP / 2}] $V_STEP] \
        ".control" "set wr_singlescale" "set wr_vecnames" "set numdgt=12" "run" \
        "wrdata $data i(vt)" ".endc" ".end"
    return [join $lines \n]
}

# The pump's DC sweep (as benches/unit/cp_dc.sp): a copy XU with up held and XD with dn held, both outputs
# on the swept source Vo through 0 V ammeters VAU, VAD; vbn, vbp from one bias_cgm (en high), which only
# their gates load.
proc ::avrin::mblocks::deck_pump {corner data rshunt} {
    variable V_SWEEP0
    variable V_STEP
    set vdd [dict get $corner vdd]
    set lines [head $corner "charge pump DC: up or dn held, out swept" $rshunt]
    lappend lines "vsup vdd 0 {vdd}" "xb vdd vbn vbp vmid vcm vdd 0 bias_cgm" \
        "vhi hi 0 {vdd}" "vlo lo 0 0" "vo o 0 0.35" \
        "cw1 vbn 0 {cwire}" "cw2 vbp 0 {cwire}" "cw3 vmid 0 {cwire}" \
        "* up held: up=1 upb=0 dn=0 dnb=1; dn held: up=0 upb=1 dn=1 dnb=0" \
        "xu hi lo lo hi vbn vbp ou vdd 0 charge_pump" \
        "xd lo hi hi lo vbn vbp od vdd 0 charge_pump" \
        "vau o ou 0" "vad od o 0"
    lappend lines [format ".dc vo %.4f %.4f %.4f" $V_SWEEP0 [expr {$vdd - $V_SWEEP0 + $V_STEP / 2}] $V_STEP] \
        ".control" "set wr_singlescale" "set wr_vecnames" "set numdgt=12" "run" \
        "wrdata $data i(vau) i(vad)" ".endc" ".end"
    return [join $lines \n]
}

# The counter ratios M = N / 2 of RATIOS.
proc ::avrin::mblocks::ratios_m {} {
    variable RATIOS
    set out {}
    foreach n $RATIOS { lappend out [expr {$n / 2}] }
    return $out
}

# PFD and pump: ref and fb edges at the times REF and FB (lists of rising edges, each high HIGH), the
# PFD's clr low, its out held at VOUT by a source (its
# current, i(vout), positive into the source: the charge that the filter would take). vbn, vbp from a
# bias_cgm (en high).
proc ::avrin::mblocks::deck_pfd {corner ref fb high vout tstop tmax data rshunt} {
    variable R_SRC
    variable C_WIDE
    set vdd [dict get $corner vdd]
    set lines [head $corner "PFD and pump, out held at [format %.4f $vout] V" $rshunt]
    lappend lines "vsup vdd 0 {vdd}" "xb vdd vbn vbp vmid vcm vdd 0 bias_cgm" \
        "* ref and fb: edge sources through a gate's output resistance" \
        "vref refs 0 [pulses_pwl $ref $high $vdd]" "rref refs ref {$R_SRC*rscale}" \
        "vfb fbs 0 [pulses_pwl $fb $high $vdd]" "rfb fbs fb {$R_SRC*rscale}" \
        "rclr clr 0 {1k*rscale}" \
        "xpfd ref fb clr up upb dn dnb wide vdd 0 pfd"
    # the pin held through 1 Ohm (a wire's; under 0.1 mV at the pump's current): held by the source alone,
    # ngspice stopped at ss_hot on the pump of ef6be5b at the inputs' last falling edge, "Timestep too
    # small ... vout#branch" (the model bench in the .ci/run of 25961a6); the charge at tt and ff_cold
    # moved by 0.05 and 0.19 % with the resistor (docs/failures/model-pfd-held-pin.md)
    lappend lines "xcp up upb dn dnb vbn vbp out vdd 0 charge_pump" \
        [format "vout outs 0 %.6g" $vout] "rout out outs 1" \
        "cwide wide 0 {$C_WIDE*cscale}" \
        "cw1 ref 0 {cwire}" "cw2 fb 0 {cwire}" "cw3 clr 0 {cwire}" "cw4 up 0 {cwire}" "cw5 upb 0 {cwire}" \
        "cw6 dn 0 {cwire}" "cw7 dnb 0 {cwire}" "cw8 wide 0 {cwire}" "cw9 vbn 0 {cwire}" "cw10 vbp 0 {cwire}" \
        "cw11 vmid 0 {cwire}" \
        [format ".tran %g %g 0 %g" $tmax $tstop $tmax] \
        ".control" "set wr_singlescale" "set wr_vecnames" "set numdgt=12" "run" \
        "wrdata $data v(ref) v(fb) v(up) v(dn) v(wide) i(vout)" ".endc" ".end"
    return [join $lines \n]
}

# div_drive CORNER -> {LINES NODESET}: the divider's clock, an out_buffer (its output clk, vbn from the
# deck's bias) on two antiphase sines at F_DIV through R_RING (the ring's outputs), and the ratio pins
# m3..m0 tied for M_DIV; NODESET, the counter's state M_DIV (xdiv.x2's flip-flops) as .nodeset terms.
proc ::avrin::mblocks::div_drive {corner} {
    variable F_DIV
    variable M_DIV
    variable R_RING
    variable DIV_DROP
    variable DIV_AMP
    set vcm [expr {[dict get $corner vdd] - $DIV_DROP}]
    set lines [list [format "vsp sp 0 sin(%.6g %.6g %.6g 0 0 90)" $vcm $DIV_AMP $F_DIV] \
        [format "vsn sn 0 sin(%.6g %.6g %.6g 0 0 270)" $vcm $DIV_AMP $F_DIV] \
        "rp sp inp {$R_RING*rscale}" "rn sn inn {$R_RING*rscale}" \
        "xbd inp inn clk vbn vdd 0 out_buffer"]
    set bits [::avrin::fixture::code_bits $M_DIV 4]
    foreach name {m0 m1 m2 m3} bit $bits { lappend lines [::avrin::fixture::tie $name $bit vdd] }
    set ic {}
    foreach i {0 1 2 3} bit $bits {
        lappend ic "v(xdiv.x2.c$i)=[expr {$bit ? {{vdd}} : 0}]" "v(xdiv.x2.c${i}b)=[expr {$bit ? 0 : {{vdd}}}]"
    }
    return [list $lines $ic]
}

# The divider behind its out_buffer, M = M_DIV, on two antiphase sines at F_DIV (the ring's outputs),
# vbn from a bias_cgm; state M_DIV as the counter's hint (.nodeset).
proc ::avrin::mblocks::deck_div {corner data rshunt} {
    variable root
    variable F_DIV
    variable M_DIV
    variable C_FB
    variable DIV_T0
    variable DIV_SPAN
    variable DIV_STEPS
    variable DIV_TMAX
    set tstop [expr {$DIV_T0 + ($DIV_SPAN + $M_DIV) * 2 / $F_DIV}]
    set tmax [expr {min(1.0 / ($DIV_STEPS * $F_DIV), $DIV_TMAX)}]
    set lines [head $corner "out_buffer and divider, M = $M_DIV, [expr {$F_DIV / 1e9}] GHz" $rshunt \
        [list ".include $root/spice/divider.spice"]]
    lassign [div_drive $corner] drive ic
    lappend lines "vsup vdd 0 {vdd}" "xb vdd vbn vbp vmid vcm vdd 0 bias_cgm" {*}$drive
    lappend lines "xdiv clk m0 m1 m2 m3 out vdd 0 divider" "cfb out 0 {$C_FB*cscale}" \
        "cw1 inp 0 {cwire}" "cw2 inn 0 {cwire}" "cw3 clk 0 {cwire}" "cw4 out 0 {cwire}" "cw5 vbn 0 {cwire}" \
        "cw6 vbp 0 {cwire}" "cw7 vmid 0 {cwire}" \
        "* a start state for the counter's flip-flops, a hint to the operating point" \
        ".nodeset [join $ic { }]" \
        [format ".tran %g %g 0 %g" $tmax $tstop $tmax] \
        ".control" "set wr_singlescale" "set wr_vecnames" "set numdgt=12" "run" \
        "wrdata $data v(clk) v(xdiv.q2) v(out)" ".endc" ".end"
    return [join $lines \n]
}

# The loop filter: copy XA with hold low and a 1 A AC current into in (its transimpedance is v(va));
# copy XH with hold high, vmid at VMID and both in and vctrl held V_HOLD above it by sources (the current
# of vctrl's source, less R4's, through the switch; C1's node n1, tied to vmid by a switch of its own
# and to in through R1, sits between them: n1_hold_v and in_hold_v, the two above vmid, give that
# switch's resistance, n1_switch_r).
proc ::avrin::mblocks::deck_filter {corner vmid data rshunt} {
    variable AC_F0
    variable AC_F1
    variable V_HOLD
    set lines [head $corner "loop filter: AC transimpedance, hold switch" $rshunt]
    lappend lines "vsup vdd 0 {vdd}" [format "vm vm 0 %.6g" $vmid] \
        "xa ia va 0 vm vdd 0 loop_filter" "ia vdd ia dc 0 ac 1" "rdc ia vm 1e12" \
        "xh ih vh vdd vm vdd 0 loop_filter" \
        [format "vhv vh 0 %.6g" [expr {$vmid + $V_HOLD}]] [format "vhi ih 0 %.6g" [expr {$vmid + $V_HOLD}]] \
        ".control" "set wr_singlescale" "set wr_vecnames" "set numdgt=12" "op" \
        "let i_hold = -i(vhv)" "echo \"i_hold_a = \$&i_hold\"" \
        "let dn1 = v(xh.n1) - v(vm)" "echo \"n1_hold_v = \$&dn1\"" "let din = v(ih) - v(vm)" "echo \"in_hold_v = \$&din\"" \
        [format "ac dec 10 %g %g" $AC_F0 $AC_F1] \
        "let zr = real(v(va))" "let zi = imag(v(va))" "wrdata $data zr zi" ".endc" ".end"
    return [join $lines \n]
}

# ---- the runs, each a job (run in a child tclsh by the pool below; each returns a dict) ------------

# Run the deck that MAKE (a command prefix, called with the data file and the shunt) writes as
# DIR/NAME.sp, and return its waveforms (read_wrdata; a transient's through rising_rows) and its printed
# figures.
proc ::avrin::mblocks::simulate {corner name make} {
    set dir [dict get $corner dir]
    set data [file join $dir $name.txt]
    file delete -force $data
    set figures [::avrin::fixture::run_shunted $dir $name [list apply {{make data rshunt} { {*}$make $data $rshunt }} $make $data]]
    if {![file readable $data]} { error "$name wrote no waveforms ($data)" }
    set w [::avrin::meas::read_wrdata $data]
    # a transient's rows whose time does not rise (a breakpoint's) left out
    if {[dict exists $w time]} { set w [::avrin::meas::rising_rows $w] }
    return [list $w $figures]
}

# The oscillator's settings at CORNER (benches/lib/vco_ramp.tcl's, with OSC_SHORT).
proc ::avrin::mblocks::osc_cfg {corner} {
    variable root
    variable OSC_SHORT
    return [dict merge [::avrin::vcoramp::settings $root [dict get $corner dir] $corner] $OSC_SHORT]
}

# A probe of band CODE: {f_lo f_hi}, the mean frequency over PROBE_HOLD at v_lo from the ring's start
# and over PROBE_HOLD at v_hi after a fast step (not settled: for planning only).
proc ::avrin::mblocks::job_probe {corner code} {
    variable PROBE_HOLD
    set cfg [osc_cfg $corner]
    set p [dict create tmax [dict get $cfg T_CAP] lo0 0.4e-9]
    dict set p lo1 [expr {0.4e-9 + $PROBE_HOLD}]
    dict set p up1 [expr {[dict get $p lo1] + 0.2e-9}]
    dict set p hi0 [expr {[dict get $p up1] + 0.2e-9}]
    dict set p hi1 [expr {[dict get $p hi0] + $PROBE_HOLD}]
    dict set p dn1 [expr {[dict get $p hi1] + 0.1e-9}]
    dict set p end [dict get $p dn1]
    set w [::avrin::vcoramp::simulate $cfg $code $p [format "m_probe_b%02d" $code] "probe: v_lo, then v_hi (planning)"]
    set e [::avrin::vcoramp::ring_edges $w]
    set out [dict create]
    foreach {key t0 t1} {f_lo lo0 lo1 f_hi hi0 hi1} {
        if {[catch {::avrin::meas::hold_hz $e [dict get $p $t0] [dict get $p $t1] 2 1.0} f]} { error "probe of band $code, $key: $f" }
        dict set out $key $f
    }
    return $out
}

# One band's tuning curve and capacitance: the oscillator bench's hold and ramp (no supply steps) on the
# plan from FLO FHI FTOP, recording i(vctl). Returns dict band (run_band's band dict), rows (osc_rows),
# checks (run_band's, with steps_per_period at the band's top and the runs made). A hold with too few
# periods (the band lower than planned) is run again planned 1.5 times lower; a band whose top got under
# STEP_REPLAN x STEPS time steps a period is run again planned for its top.
proc ::avrin::mblocks::job_osc {corner code flo fhi ftop} {
    variable STEP_REPLAN
    set cfg [osc_cfg $corner]
    set name [format "m_osc_b%02d" $code]
    set tries 0
    while {1} {
        incr tries
        if {$tries > 3} { error "band $code: no plan served in 3 runs" }
        set p [::avrin::vcoramp::plan $cfg $flo $fhi $fhi $ftop 0]
        if {[catch {::avrin::vcoramp::run_band $cfg $code $p $name "hold and ramp, recording the control current" {i(vctl)}} r]} {
            if {[regexp {whole periods in .*, fewer than} $r]} {
                set flo [expr {$flo / 1.5}]; set fhi [expr {$fhi / 1.5}]
                continue
            }
            error $r
        }
        set b [dict get $r band]
        set top [expr {max([dict get $b f_lo], [dict get $b f_hi])}]
        set steps [expr {1.0 / ([dict get $p tmax] * $top)}]
        if {$steps < $STEP_REPLAN * [dict get $cfg STEPS]} {
            set ftop [expr {1.05 * $top}]
            continue
        }
        break
    }
    lassign [osc_measure $p [dict get $r waves] [dict get $r edges]] fcurve ccurve
    set checks [dict get $r checks]
    dict set checks steps_per_period $steps
    dict set checks runs $tries
    return [dict create band $b rows [osc_rows $b $fcurve $ccurve] checks $checks]
}

# The supply holds alone in band CODE at mid control (or at VC), each in a run of its own from its own
# operating point (vco_ramp.tcl's plan_level: a step inside a run reaches the bias's slow nodes only
# later), STEPS_N periods from STEPS_SETTLE, both on one try of the operating point (held_runs): f_mid_vlo, f_mid_vhi (vdd -1 %, +1 %),
# f_mid (their mean) and pushing_pct, (f_mid_vhi - f_mid_vlo) / f_mid / (2 PUSH): df/f over dvdd/vdd,
# each f over an even count of whole periods (hold_even).
namespace eval ::avrin::mblocks {
    # The supply pair's settle and hold: its figure is a difference of 2.4e-4 of f at tt and 1.0e-4 at
    # ff_cold over the two runs, where the held pairs' chords are 0.8 to 1.3 %. Read on runs of the
    # pair's decks held 14 ns (427bb39's, tt band 11 and ff_cold band 7, at the lock point of N = 16;
    # against the means over the whole periods from 6 ns): from 2 ns over 4 periods -3.5 % and +24 %
    # (ff_cold's vdd +1 % run still 3.6e-5 of f low at 2 ns, the banks' floating nodes charging), from
    # 3 ns over 8 periods -2.6 % and +4.3 %, from 4.5 ns over 16 -0.6 % and -8.0 % (the held means
    # themselves wander by about 1e-5 of f: ff_cold's pushing is known to some 10 %).
    variable STEPS_SETTLE 3e-9
    variable STEPS_N      8
}
proc ::avrin::mblocks::job_steps {corner code fmid ftop {vc ""}} {
    variable STEPS_SETTLE
    variable STEPS_N
    set cfg [dict replace [osc_cfg $corner] T_SETTLE $STEPS_SETTLE N_PUSH $STEPS_N]
    set what [expr {$vc eq "" ? "mid control" : [format "the lock point of N = 16, vctrl %.4f V" $vc]}]
    set runs {}
    foreach level {lo hi} pct {-1 +1} {
        lappend runs [list v$level [::avrin::vcoramp::plan_level $cfg $fmid $ftop $level $vc] "$what, vdd $pct % from the start"]
    }
    set h [held_runs $cfg $code [format "m_steps_b%02d" $code] $runs]
    set lo [dict get $h vlo f]; set hi [dict get $h vhi f]
    set mid [expr {($lo + $hi) / 2}]
    return [dict create f_mid_vlo $lo f_mid_vhi $hi f_mid $mid \
        pushing_pct [expr {($hi - $lo) / $mid / (2 * [dict get $cfg PUSH])}] \
        checks [dict create drift_f_mid_vlo [dict get $h vlo drift] drift_f_mid_vhi [dict get $h vhi drift] \
            periods_vlo [dict get $h vlo np] periods_vhi [dict get $h vhi np]] setting [dict get $h setting]]
}

# ---- held runs: the supply pair and the held pairs of the gain ----------------------------------
# A hold's frequency over an even count of the ring's periods: the divider's input stage (div2_tspc)
# loads the buffer differently in its two phases, so the ring's periods alternate (tt, band 11 at the
# lock point of N = 16, vdd -1 %, from 4.5 ns: 249.876, 249.942, 249.868, 249.949 ps ..., the two
# differing by 2.6e-4 of the period, the difference swelling and fading over some 30 periods). A hold
# of 4.5 to 5.5 planned periods holds 4 or 5 whole ones, by the phase of its first edge, and an odd
# count carries half a difference over 5, up to 3.5e-5 of f: in the .ci/run of 9894128 and on 427bb39
# that was as large as a pair's whole settling error (the pushing 2.6e-4 of f, a held pair's chord
# about 1 % of f). An even count cancels the alternation to the difference's change across the hold.
# hold_even EDGES T0 T1 NMIN TOL -> {f drift np}: the mean frequency over the whole periods within
# T0 .. T1, the last left out when their count is odd (np, at least NMIN, even), and the drift
# (f2 - f1) / f between its halves, np / 2 periods each, at most TOL. Refused: fewer periods, a drift
# beyond TOL, T1 not above T0, edges not ascending.
proc ::avrin::mblocks::hold_even {edges t0 t1 nmin tol} {
    set t0 [num $t0 T0]; set t1 [num $t1 T1]; set tol [num $tol TOL]
    if {!($t1 > $t0)} { error "avrin::mblocks: hold_even: a hold needs T1 > T0" }
    if {![string is integer -strict $nmin] || $nmin < 2 || $nmin % 2} { error "avrin::mblocks: hold_even: NMIN must be an even integer >= 2: '$nmin'" }
    ascending $edges 2 EDGES
    set w [::avrin::meas::window $edges $t0 $t1]
    if {[llength $w] % 2 == 0} { set w [lrange $w 0 end-1] }
    set np [expr {[llength $w] - 1}]
    if {$np < $nmin} { error "avrin::mblocks: hold_even: $np whole periods (an even count) in \[$t0, $t1\], fewer than $nmin" }
    set h [expr {$np / 2}]
    set f  [expr {$np / ([lindex $w end] - [lindex $w 0])}]
    set fa [expr {$h / ([lindex $w $h] - [lindex $w 0])}]
    set fb [expr {$h / ([lindex $w end] - [lindex $w $h])}]
    set drift [expr {($fb - $fa) / $f}]
    if {abs($drift) > $tol} { error [format "avrin::mblocks: hold_even: not settled in \[%g, %g\]: the halves differ by %.2e of the frequency (at most %.2e)" $t0 $t1 $drift $tol] }
    return [list $f $drift $np]
}

# held_runs CFG CODE NAME RUNS -> dict: for each TAG of RUNS (a list of {TAG PLAN TITLE}, PLAN one supply
# level's, vco_ramp.tcl's plan_level) f, drift and np (hold_even over the plan's hold, N_PUSH periods at
# least, HOLD_TOL), and setting. Each run is band CODE on its plan from its own operating point
# (run_band; its files NAME_TAG); all on one try of the fixture's (::avrin::fixture::tries in turn: a
# run whose operating point fails there, error code AVRIN OP, sends all to the next; any other failure
# is raised; none serving all is an error): the figures are their differences, and a shunt's current
# that differs between runs would be read in them (vco_ramp.tcl's run_push, the same rule).
proc ::avrin::mblocks::held_runs {cfg code name runs} {
    set last ""
    foreach try $::avrin::fixture::tries {
        set out [dict create]
        set ok 1
        foreach run $runs {
            lassign $run tag p title
            if {[catch {::avrin::vcoramp::run_band $cfg $code $p ${name}_$tag $title {} $try} r opts]} {
                if {[dict get $opts -errorcode] ne {AVRIN OP}} { return -options $opts $r }
                set ok 0; set last $r
                break
            }
            set lv [dict get $p level]
            if {[catch {hold_even [dict get $r edges] [dict get $p v${lv}0] [dict get $p v${lv}1] [dict get $cfg N_PUSH] [dict get $cfg HOLD_TOL]} h]} { error "${name}_$tag: $h" }
            lassign $h f drift np
            dict set out $tag [dict create f $f drift $drift np $np]
        }
        if {$ok} { dict set out setting $try; return $out }
    }
    error "$name: no one try of $::avrin::fixture::tries served every run: $last"
}

proc ::avrin::mblocks::job_vmid {corner} {
    set vmid [::avrin::fixture::bias_vmid $corner]
    lassign [simulate $corner m_vmid_iv [list ::avrin::mblocks::deck_vmid_iv $corner]] w
    return [dict create vmid $vmid iv [vmid_rows $w $vmid]]
}

# vmid_rows WAVES VMID -> {{v i_out} ...}: the bias's vmid port against its voltage, i_out the current it
# gives into the node (positive: sourcing), from the sweep's i(vt) (ngspice's source current, positive
# into the source's + node from the circuit, that is the bias's current into the node). The port must
# cross zero at VMID within 2 mV and its current must fall as v rises (a source of finite resistance),
# or it is an error.
proc ::avrin::mblocks::vmid_rows {waves vmid} {
    foreach k {v-sweep i(vt)} { if {![dict exists $waves $k]} { error "avrin::mblocks: vmid_rows: no column $k" } }
    set vs [dict get $waves v-sweep]
    ascending $vs 2 "the vmid port's sweep"
    set rows {}
    foreach v $vs i [dict get $waves i(vt)] { lappend rows [list $v [num $i i(vt)]] }
    for {set k 1} {$k < [llength $rows]} {incr k} {
        if {[lindex $rows $k 1] >= [lindex $rows $k-1 1]} { error "avrin::mblocks: vmid_rows: the port's current does not fall from [lindex $rows $k-1 0] to [lindex $rows $k 0] V" }
    }
    # where the current crosses zero, against vmid
    set vz ""
    for {set k 1} {$k < [llength $rows]} {incr k} {
        lassign [lindex $rows $k-1] v0 i0; lassign [lindex $rows $k] v1 i1
        if {$i0 >= 0 && $i1 < 0} { set vz [expr {$v0 + $i0 * ($v1 - $v0) / ($i0 - $i1)}]; break }
    }
    if {$vz eq "" || abs($vz - $vmid) > 2e-3} { error "avrin::mblocks: vmid_rows: the port's current crosses zero at '$vz' V, not at vmid $vmid V" }
    return $rows
}

proc ::avrin::mblocks::job_pump {corner} {
    set vdd [dict get $corner vdd]
    set cfg [osc_cfg $corner]
    lassign [simulate $corner m_pump_dc [list ::avrin::mblocks::deck_pump $corner]] w
    set v_lo [dict get $cfg V_END]
    variable M_DIV
    return [dict create rows [dict create $M_DIV [pump_rows $w $v_lo [expr {$vdd - $v_lo}]]]]
}

# The aligned cycles: t_pfd_dly, t_pfd_rst, t_pfd_rst_dn from the last cycle, and q_rst, the charge into
# out over that cycle's whole period (from a quarter period before its edge).
proc ::avrin::mblocks::job_pfd {corner vmid} {
    variable FREF
    variable PFD_CYCLES
    variable PFD_TMAX
    set vdd [dict get $corner vdd]
    set tref [expr {1.0 / $FREF}]
    set edges {}
    for {set k 0} {$k < $PFD_CYCLES} {incr k} { lappend edges [expr {1e-9 + $k * $tref}] }
    set t0 [expr {[lindex $edges end] - $tref / 4}]
    set t1 [expr {$t0 + $tref}]
    lassign [simulate $corner m_pfd [list ::avrin::mblocks::deck_pfd $corner $edges $edges [expr {$tref / 2}] $vmid $t1 $PFD_TMAX]] w
    set t [dict get $w time]
    set h [expr {$vdd / 2}]
    set tim [pfd_timing [::avrin::meas::edges $t [dict get $w v(ref)] $h rise] \
        [::avrin::meas::edges $t [dict get $w v(up)] $h rise] [::avrin::meas::edges $t [dict get $w v(up)] $h fall] \
        [::avrin::meas::edges $t [dict get $w v(dn)] $h rise] [::avrin::meas::edges $t [dict get $w v(dn)] $h fall] $t0 $t1]
    dict set tim q_rst [integral $t [dict get $w i(vout)] $t0 [expr {min($t1, [lindex $t end])}]]
    return $tim
}

# Ref leading fb by OFFSETS, one a cycle of the longest offset and WIDE_GAP, after an aligned cycle that
# clears the PFD's state from the operating point (not judged) and with one cycle more (whose ref edge
# ends the last): the {width set} pairs of OFFSETS.
proc ::avrin::mblocks::job_wide {corner vmid name offsets} {
    variable WIDE_GAP
    variable WIDE_SAMPLE
    variable WIDE_TMAX
    set vdd [dict get $corner vdd]
    set period [expr {[tcl::mathfunc::max {*}$offsets] + $WIDE_GAP}]
    set ref {}; set fb {}
    set k 0
    foreach off [concat 0 $offsets 0] {
        set t [expr {0.5e-9 + $k * $period}]
        lappend ref $t; lappend fb [expr {$t + $off}]
        incr k
    }
    set tstop [expr {[lindex $ref end] + $period / 2}]
    lassign [simulate $corner $name [list ::avrin::mblocks::deck_pfd $corner $ref $fb [expr {$period / 4}] $vmid $tstop $WIDE_TMAX]] w
    set t [dict get $w time]
    set h [expr {$vdd / 2}]
    set cycles [wide_cycles [::avrin::meas::edges $t [dict get $w v(ref)] $h rise] \
        [::avrin::meas::edges $t [dict get $w v(up)] $h rise] [::avrin::meas::edges $t [dict get $w v(up)] $h fall] \
        $t [dict get $w v(wide)] $h $WIDE_SAMPLE]
    if {[llength $cycles] != [llength $offsets] + 1} { error "$name: [llength $cycles] cycles measured, [expr {[llength $offsets] + 1}] run" }
    return [dict create cycles [lrange $cycles 1 end] offsets $offsets]
}

proc ::avrin::mblocks::job_div {corner} {
    variable DIV_T0
    set vdd [dict get $corner vdd]
    lassign [simulate $corner m_div [list ::avrin::mblocks::deck_div $corner]] w
    set t [dict get $w time]
    set h [expr {$vdd / 2}]
    lassign [div_delay [::avrin::meas::edges $t [dict get $w v(clk)] $h rise] \
        [::avrin::meas::edges $t [dict get $w v(xdiv.q2)] $h rise] [::avrin::meas::edges $t [dict get $w v(out)] $h rise] $DIV_T0] d spread
    return [dict create t_div $d t_div_spread $spread]
}

# n1_switch_r R1 V DN1 -> the resistance of the hold switch from C1's node n1 to vmid, from the filter
# run's copy XH: in held V above vmid, n1 DN1 above it, between R1 (from in) and the switch (to vmid),
# which carry the same current: R1 DN1 / (V - DN1). Refused: a value not a number, R1 or V not positive,
# DN1 not within (0, V) (n1 not between in and vmid: no switch, or not the circuit described).
proc ::avrin::mblocks::n1_switch_r {r1 v dn1} {
    set r1 [num $r1 R1]; set v [num $v in_hold_v]; set dn1 [num $dn1 n1_hold_v]
    if {!($r1 > 0) || !($v > 0)} { error "avrin::mblocks: n1_switch_r: R1 and V must be positive ($r1, $v)" }
    if {!($dn1 > 0 && $dn1 < $v)} { error "avrin::mblocks: n1_switch_r: n1 sits $dn1 V above vmid, not between vmid and in ($v V above it): no hold switch on n1" }
    return [expr {$r1 * $dn1 / ($v - $dn1)}]
}

# The filter as built (the netlist's values) and its check: the AC run's transimpedance within AC_TOL of
# the values', or an error; r_hold (vctrl's hold switch, as in's) and r_hold_n1 (n1's) from the
# operating point with hold high.
proc ::avrin::mblocks::job_filter {corner vmid rscale cscale} {
    variable AC_TOL
    variable V_HOLD
    set vals [filter_values [dict get $corner netlist] $rscale $cscale]
    lassign [simulate $corner m_filter [list ::avrin::mblocks::deck_filter $corner $vmid]] w fig
    foreach k {i_hold_a n1_hold_v in_hold_v} { if {![dict exists $fig $k]} { error "the filter run printed no $k" } }
    foreach k {frequency zr zi} { if {![dict exists $w $k]} { error "the filter run wrote no column $k" } }
    set rows {}
    foreach f [dict get $w frequency] a [dict get $w zr] b [dict get $w zi] { lappend rows [list $f $a $b] }
    set err [ac_error $vals $rows]
    if {$err > $AC_TOL} {
        error [format "the loop filter's AC run differs from its parsed values by %.2f %% (at most %.0f %%): the values read from the netlist are not the circuit's" [expr {100 * $err}] [expr {100 * $AC_TOL}]]
    }
    # the current through the switch: the source's, less R4's (vctrl to vmid, in parallel with it)
    set i [expr {[dict get $fig i_hold_a] - $V_HOLD / [dict get $vals r4]}]
    if {!($i > 0)} { error "the hold switch carries no current from vctrl to vmid ($i A)" }
    return [dict create values $vals ac_error $err r_hold [expr {$V_HOLD / $i}] \
        r_hold_n1 [n1_switch_r [dict get $vals r1] [dict get $fig in_hold_v] [dict get $fig n1_hold_v]]]
}

# ---- Kvco at each lock point by held steps ---------------------------------------------------------
# The curves' local slope (a parabola through the ramp's rows within 30 mV) depends on the window where
# a lock point sits near an end of the range or where the curve bends (ss_hot, N = 16, band 14, 20 mV
# above v_lo: a chord of +-15 mV gave 2.210 GHz/V, of +-30 mV 2.038). So at each case (N, band: the
# lowest control where the band's curve rises through N x 250 MHz, model/small_signal.py's rule) the
# oscillator is held at vctrl - KVS_DV and vctrl + KVS_DV (moved inside v_lo .. v_hi where one falls
# outside), nominal vdd, each in a run of its own from its own operating point (vco_ramp.tcl's
# plan_level with no supply step: every slow node of the bias settled, T_SETTLE, then KVS_N periods),
# one try of the operating point serving both (held_runs), each f over an even count of whole periods
# (hold_even: the ring's periods alternate with the divider stage's phase, and a chord of 20 mV spans
# only 0.8 to 1.3 % of f): kvco = (f_b - f_a) / (v_b - v_a).
namespace eval ::avrin::mblocks {
    variable KVS_DV 0.01           ;# V each way: the chord's curvature error (f'' dv^2 / 6) under 0.5 % of
                                   ;# kvco on the curves seen (f'' up to about 40 GHz/V^2)
    variable KVS_N  8              ;# periods of each hold (N_PUSH in the pair's plans): in held runs of 14 ns
                                   ;# (tt, N = 18 band 13 and N = 14 band 10) the means of 4 periods wandered
                                   ;# about their settled value by 2.2 to 2.5e-5 rms, of 8 by 5 to 6e-6: 0.3
                                   ;# against 0.07 % of kvco on a chord of 1.2 % of f
}

# lock_points CURVES RATIOS FREF -> list of {n band vctrl}: for each N of RATIOS and each band of CURVES
# (band -> rows {vctrl f cvar}, vctrl ascending) whose curve rises through N x FREF, the lowest control
# where it does (linear between rows); in order of N, then band.
proc ::avrin::mblocks::lock_points {curves ratios fref} {
    set out {}
    foreach n $ratios {
        set ft [expr {$n * $fref}]
        foreach band [lsort -integer [dict keys $curves]] {
            set rows [dict get $curves $band]
            for {set i 0} {$i < [llength $rows] - 1} {incr i} {
                lassign [lindex $rows $i] v0 f0
                lassign [lindex $rows [expr {$i + 1}]] v1 f1
                if {$f0 <= $ft && $ft <= $f1 && $f1 > $f0} {
                    lappend out [list $n $band [expr {$v0 + ($ft - $f0) * ($v1 - $v0) / ($f1 - $f0)}]]
                    break
                }
            }
        }
    }
    return $out
}

# kvs_levels VC VLO VHI DV -> {v_a v_b}: VC - DV and VC + DV, moved as a pair inside VLO .. VHI.
proc ::avrin::mblocks::kvs_levels {vc vlo vhi dv} {
    foreach x {vc vlo vhi dv} { num [set $x] $x }
    if {!($dv > 0) || 2 * $dv > $vhi - $vlo} { error "avrin::mblocks: kvs_levels: a step of $dv V does not fit in $vlo .. $vhi V" }
    if {$vc < $vlo || $vc > $vhi} { error "avrin::mblocks: kvs_levels: control $vc V outside $vlo .. $vhi V" }
    set a [expr {$vc - $dv}]; set b [expr {$vc + $dv}]
    if {$a < $vlo} { set a $vlo; set b [expr {$vlo + 2 * $dv}] }
    if {$b > $vhi} { set b $vhi; set a [expr {$vhi - 2 * $dv}] }
    return [list $a $b]
}

# job_kvsteps CORNER N CODE VC FMIN FTOP -> dict n band vctrl v_a v_b f_a f_b kvco checks setting: the held
# pair at the case's lock point VC in band CODE. FMIN at or below the band's frequency at v_a (the holds'
# length), FTOP at or above it at v_b (the time step).
proc ::avrin::mblocks::job_kvsteps {corner n code vc fmin ftop} {
    variable KVS_DV
    variable KVS_N
    set cfg [dict replace [osc_cfg $corner] PUSH 0.0 N_PUSH $KVS_N]
    set vdd [dict get $cfg vdd]
    lassign [kvs_levels $vc [dict get $cfg V_END] [expr {$vdd - [dict get $cfg V_END]}] $KVS_DV] va vb
    set name [format "m_kvs_n%02d_b%02d" $n $code]
    set runs {}
    foreach lv {a b} v [list $va $vb] {
        lappend runs [list $lv [::avrin::vcoramp::plan_level $cfg $fmin $ftop lo $v] [format "N %d's lock point, vctrl held at %.4f V" $n $v]]
    }
    set h [held_runs $cfg $code $name $runs]
    set setting [dict get $h setting]
    foreach lv {a b} {
        set f($lv) [dict get $h $lv f]
        set drift($lv) [dict get $h $lv drift]
        set np($lv) [dict get $h $lv np]
    }
    set kv [expr {($f(b) - $f(a)) / ($vb - $va)}]
    if {!($kv > 0)} { error [format "%s: the held pair gives a gain of %.4g Hz/V, not positive (f %.6g at %.4f V, %.6g at %.4f V)" $name $kv $f(a) $va $f(b) $vb] }
    return [dict create n $n band $code vctrl $vc v_a $va v_b $vb f_a $f(a) f_b $f(b) kvco $kv setting $setting \
        checks [dict create drift_a $drift(a) drift_b $drift(b) periods_a $np(a) periods_b $np(b)]]
}

# ---- the control path's lag: Kvco(s) / Kvco(0) from .ac of the varactor and cap_bank cells ---------
# The varactor's cm-biased slices take their gates' DC from bias_cgm's vcm (a replica level held to vdd
# by 10 pF: cells/varactor.md); before, from a node cm 2 x 200 kOhm from the stage's outputs, which vctrl
# reached through the channels' capacitance (a doublet near 10 to 30 MHz, inside the loop's range). Now
# every slice's gate lags only near 0.3 to 1 GHz; the measurement below still tells the two groups apart. One stage's varactor and cap_bank on ideal sources at the
# outputs' DC (a ring_stage's balanced level with bias_cgm, vdd - I R / 2, which the ring's outputs
# average to), the band's bits set, at each vctrl of a grid over the control range:
#   T_fast(f), T_cm(f)  the gates' Vgs over vctrl's (an AC source of 1 on vctrl; Vgs = v(g) - 1), over
#                       its DC value -1: the mean of the vdd-biased gates (gp1..gp4) and of the cm ones (gp5, gp6)
#   w_cm                the cm slices' share of the capacitance's change: the outputs' differential
#                       admittance at KAC_FOSC with the outputs' DC raised by KAC_SHIFT (the cm slices' Vgs
#                       alone moves: the others' gates hold their DC through their resistors) over that
#                       with vctrl lowered by KAC_SHIFT (every slice's Vgs moves)
#   D(f) = (1 - w_cm) T_fast(f) + w_cm T_cm(f): the gain's transfer, 1 at DC; the model multiplies the
#   loop gain by it (model/small_signal.py). Small-signal at the operating point, not averaged over the
#   ring's swing (an estimate of the weight; the transfers are the cells').
namespace eval ::avrin::mblocks {
    variable KAC_DV    0.025       ;# the vctrl grid's step, V (the cm slices' C-V steps are about 0.1 V wide)
    variable KAC_F0    1e5         ;# the transfer from here (1.0000 of DC at every gate)
    variable KAC_F1    1e9         ;# to here (past the loop's third pole) D is kept; the sweep goes on to KAC_FOSC
    variable KAC_PTS   10          ;# points a decade
    variable KAC_FOSC  4e9         ;# the weight's test frequency: the oscillator's
    variable KAC_SHIFT 5e-3        ;# V
    variable KAC_FAST  {gp1 gp2 gp3 gp4}
    variable KAC_CM    {gp5 gp6}
}

# kac_grid VLO VHI -> the vctrl grid: VLO, then every KAC_DV, and VHI.
proc ::avrin::mblocks::kac_grid {vlo vhi} {
    variable KAC_DV
    set vlo [num $vlo v_lo]; set vhi [num $vhi v_hi]
    if {!($vhi > $vlo)} { error "avrin::mblocks: kac_grid: v_hi $vhi is not above v_lo $vlo" }
    set out {}
    set n [expr {int(ceil(($vhi - $vlo) / $KAC_DV - 1e-9))}]
    for {set k 0} {$k < $n} {incr k} { lappend out [format %.5f [expr {$vlo + $k * $KAC_DV}]] }
    lappend out [format %.5f $vhi]
    return $out
}

# The outputs' DC: a ring_stage with its inputs on its own outputs (each side a diode), bias_cgm's vbn;
# and bias_cgm's vcm there (the cm-biased slices' gate level), which the control path's deck holds.
proc ::avrin::mblocks::deck_kac_vo {corner rshunt} {
    set lines [head $corner "control path: the ring's outputs' balanced DC level" $rshunt]
    lappend lines "vsup vdd 0 {vdd}" "ren vdd en {1k*rscale}" "xbias en vbn vbp vmid vcm vdd 0 bias_cgm" \
        "xs sa sb sb sa vbn vdd 0 ring_stage" "cwa sa 0 {cwire}" "cwb sb 0 {cwire}" \
        ".control" "op" "let vo = v(sa)" "let vo2 = v(sb)" "let vcmo = v(vcm)" "echo \"kac_vo = \$&vo\"" "echo \"kac_vo2 = \$&vo2\"" \
        "echo \"kac_vcm = \$&vcmo\"" ".endc" ".end"
    return [join $lines \n]
}

proc ::avrin::mblocks::deck_kac {corner vo vcm points datastem rshunt} {
    variable KAC_F0
    variable KAC_F1
    variable KAC_PTS
    variable KAC_FOSC
    variable KAC_SHIFT
    variable KAC_FAST
    variable KAC_CM
    set vdd [dict get $corner vdd]
    set vo [num $vo "the outputs' DC"]
    set vcm [num $vcm "bias_cgm's vcm"]
    set vs [expr {$vo + $KAC_SHIFT}]
    set lines [head $corner "control path: the varactor's and cap_bank's gates over vctrl (AC)" $rshunt]
    # each point's operating point straight by gmin stepping: ngspice's first Newton try failed at every
    # point and met a singular matrix at a bank switch's node at some (tt, on 5a5886f's cells); without it
    # the same results to 3e-13, three times faster
    lappend lines ".options noopiter" "vsup vdd 0 {vdd}" \
        "* the cm-biased slices' gate level vcm, held at bias_cgm's DC level at this corner (the level run's):" \
        "* at AC a source, as the cell's CV (10 pF across RV) holds it to vdd; the bias itself in this deck" \
        "* made every point's operating point a long gmin stepping at ff_cold (the model bench of 8a63c92)" \
        "vvcm vcm 0 dc $vcm" \
        "* A: the gates' transfer, vctrl AC 1" \
        "vca vca 0 dc 0.3 ac 1" "vopa opa 0 dc $vo" "vona ona 0 dc $vo" \
        "xva opa ona vca vcm vdd 0 varactor" "xba opa ona b0 b1 b2 b3 vca vdd 0 cap_bank" \
        "* B, C, D: the outputs' differential admittance; C with the outputs' DC up, D with vctrl down" \
        "vcb vcb 0 dc 0.3" "vopb opb 0 dc $vo ac 0.5" "vonb onb 0 dc $vo ac 0.5 180" \
        "xvb opb onb vcb vcm vdd 0 varactor" "xbb opb onb b0 b1 b2 b3 vcb vdd 0 cap_bank" \
        "vcc vcc 0 dc 0.3" "vopc opc 0 dc $vs ac 0.5" "vonc onc 0 dc $vs ac 0.5 180" \
        "xvc opc onc vcc vcm vdd 0 varactor" "xbc opc onc b0 b1 b2 b3 vcc vdd 0 cap_bank" \
        "vcd vcd 0 dc 0.3" "vopd opd 0 dc $vo ac 0.5" "vond ond 0 dc $vo ac 0.5 180" \
        "xvd opd ond vcd vcm vdd 0 varactor" "xbd opd ond b0 b1 b2 b3 vcd vdd 0 cap_bank" \
        "vb0 b0 0 0" "vb1 b1 0 0" "vb2 b2 0 0" "vb3 b3 0 0" \
        ".control" "set wr_singlescale" "set wr_vecnames" "set numdgt=12"
    set k 0
    foreach pt $points {
        lassign $pt band v
        for {set i 0} {$i < 4} {incr i} { lappend lines [format "alter vb%d dc = %.6g" $i [expr {($band >> $i) & 1 ? $vdd : 0.0}]] }
        foreach s {a b c} { lappend lines [format "alter vc%s dc = %.6g" $s $v] }
        # one AC run: copy A's gates (vctrl excited) and copies B, C, D's admittances (outputs excited) at
        # once, the circuits apart; the admittances read at the sweep's last point, near KAC_FOSC
        lappend lines [format "alter vcd dc = %.6g" [expr {$v - $KAC_SHIFT}]] \
            [format "ac dec %d %g %g" $KAC_PTS $KAC_F0 $KAC_FOSC] \
            "let yb = imag(i(vopb))" "let yc = imag(i(vopc))" "let yd = imag(i(vopd))"
        set vecs {yb yc yd}
        foreach g [concat $KAC_FAST $KAC_CM] { lappend vecs "${g}_re ${g}_im" ; lappend lines "let ${g}_re = real(1 - v(xva.$g))" "let ${g}_im = imag(-v(xva.$g))" }
        lappend lines "wrdata ${datastem}_$k.txt [join $vecs { }]"
        incr k
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# kac_compose WAVE YB YC YD -> {w_cm rows}: rows {f d_re d_im} of D(f) = (1 - w_cm) T_fast + w_cm T_cm from
# one point's wrdata (frequency and each gate's T as _re, _im columns) and its three admittances (the
# imaginary parts at KAC_FOSC: B as it is, C with the outputs' DC up, D with vctrl down). An error on a
# missing column, a weight outside 0..1 (beyond 0.02 either side) or no change of capacitance.
proc ::avrin::mblocks::kac_compose {w yb yc yd} {
    variable KAC_FAST
    variable KAC_CM
    foreach y {yb yc yd} { num [set $y] $y }
    set dall [expr {$yd - $yb}]
    if {$dall == 0.0} { error "avrin::mblocks: kac_compose: vctrl's shift moved no capacitance" }
    set wcm [expr {($yc - $yb) / $dall}]
    if {$wcm < -0.02 || $wcm > 1.02} { error [format "avrin::mblocks: kac_compose: the cm slices' share %.4f is not within 0..1" $wcm] }
    set wcm [expr {min(1.0, max(0.0, $wcm))}]
    if {![dict exists $w frequency]} { error "avrin::mblocks: kac_compose: no frequency column" }
    foreach g [concat $KAC_FAST $KAC_CM] {
        foreach part {re im} { if {![dict exists $w ${g}_$part]} { error "avrin::mblocks: kac_compose: no column ${g}_$part" } }
    }
    set rows {}
    set n [llength [dict get $w frequency]]
    for {set i 0} {$i < $n} {incr i} {
        set f [lindex [dict get $w frequency] $i]
        foreach grp {fast cm} names [list $KAC_FAST $KAC_CM] {
            set re 0.0; set im 0.0
            foreach g $names { set re [expr {$re + [lindex [dict get $w ${g}_re] $i]}]; set im [expr {$im + [lindex [dict get $w ${g}_im] $i]}] }
            set t${grp}_re [expr {$re / [llength $names]}]; set t${grp}_im [expr {$im / [llength $names]}]
        }
        lappend rows [list $f [expr {(1 - $wcm) * $tfast_re + $wcm * $tcm_re}] [expr {(1 - $wcm) * $tfast_im + $wcm * $tcm_im}]]
    }
    return [list $wcm $rows]
}

# kac_bands CURVES -> the measured bands (CURVES: band -> rows, as `curves` gives), ascending; an error on
# none or on a key that is not a band code 0..15.
proc ::avrin::mblocks::kac_bands {curves} {
    set out {}
    foreach b [dict keys $curves] {
        if {![string is integer -strict $b] || $b < 0 || $b > 15} { error "avrin::mblocks: kac_bands: '$b' is not a band code 0..15" }
        lappend out $b
    }
    if {![llength $out]} { error "avrin::mblocks: kac_bands: no measured band" }
    return [lsort -integer -unique $out]
}

# job_kac CORNER BANDS -> dict: rows {band vctrl w_cm f d_re d_im} over every band of BANDS (the bands
# whose curves were measured) and the grid v_lo .. v_hi (kac_grid), one ngspice run; vo, the outputs' DC.
# An error on no band.
proc ::avrin::mblocks::job_kac {corner bands} {
    set cfg [osc_cfg $corner]
    set vdd [dict get $corner vdd]
    set grid [kac_grid [dict get $cfg V_END] [expr {$vdd - [dict get $cfg V_END]}]]
    if {![llength $bands]} { error "the control path's run was given no band" }
    set points {}
    foreach b $bands { foreach v $grid { lappend points [list $b $v] } }
    set dir [dict get $corner dir]
    set stem [file join $dir m_kac_pt]
    foreach f [glob -nocomplain ${stem}_*.txt] { file delete $f }
    set fv [::avrin::fixture::run_shunted $dir m_kac_vo [list ::avrin::mblocks::deck_kac_vo $corner]]
    if {![dict exists $fv kac_vo] || ![dict exists $fv kac_vo2] || abs([dict get $fv kac_vo] - [dict get $fv kac_vo2]) > 1e-3} {
        error "the control path's output level run gave no balanced level (kac_vo, kac_vo2)"
    }
    set vo [dict get $fv kac_vo]
    if {![dict exists $fv kac_vcm]} { error "the control path's output level run gave no vcm (kac_vcm)" }
    set vcm [dict get $fv kac_vcm]
    set fig [::avrin::fixture::run_shunted $dir m_kac [list apply {{corner vo vcm points stem rshunt} {
        ::avrin::mblocks::deck_kac $corner $vo $vcm $points $stem $rshunt }} $corner $vo $vcm $points $stem]]
    variable KAC_F1
    set rows {}
    set k 0
    foreach pt $points {
        lassign $pt band v
        set w [::avrin::meas::read_wrdata ${stem}_$k.txt]
        foreach y {yb yc yd} { if {![dict exists $w $y]} { error "the control path's run wrote no $y at point $k" } }
        set fs [dict get $w frequency]
        if {[lindex $fs end] < 0.9 * $::avrin::mblocks::KAC_FOSC} { error "the control path's sweep ends at [lindex $fs end] Hz, below the weight's frequency" }
        lassign [kac_compose $w [lindex [dict get $w yb] end] [lindex [dict get $w yc] end] [lindex [dict get $w yd] end]] wcm drows
        foreach r $drows { if {[lindex $r 0] <= $KAC_F1 * 1.0001} { lappend rows [list $band $v $wcm {*}$r] } }
        incr k
    }
    return [dict create rows $rows vo $vo]
}

# ---- the pool: jobs in child tclsh processes, SLOTS at a time --------------------------------------
# A job is a script evaluated in a child (`tclsh model_blocks.tcl job RESULT ROOT SCRIPT`), which sources
# the benches' libraries, runs it (its ngspice runs one at a time) and writes its result to RESULT. The
# parent waits on the children's pipes; what a child prints (its ngspice runs' complaints) is kept for
# its error. CPU time: each child is reaped by the parent, so its own and its ngspice runs' CPU count in
# the parent's children's time (::avrin::ng::cpu_s).
namespace eval ::avrin::mblocks {
    variable self [file normalize [info script]]
    variable results [dict create]
}

# The pool's job for {NAME SCRIPT}: the child `tclsh model_blocks.tcl job RESULT ROOT SCRIPT`, its
# output captured with its errors.
proc ::avrin::mblocks::job_cmd {name script} {
    variable self
    variable root
    variable dir
    set result [file join $dir $name.result]
    file delete -force $result
    return [dict create name $name cmd [list tclsh $self job $result $root $script]]
}

# The pool's DONE: the child's result file read into results; a child that failed or wrote no result
# is the pool's failure, with what it printed.
proc ::avrin::mblocks::job_done {name output status} {
    variable results
    variable dir
    set result [file join $dir $name.result]
    set output [string trim $output]
    if {$status eq "" && [file readable $result]} {
        set fh [open $result]; dict set results $name [read $fh]; close $fh
        return
    }
    error [expr {$output ne {} ? $output : $status}]
}

# Run jobs until NEXT (a command prefix returning {name script} for a job that can start now, or "" for
# none) has nothing more and none is running, SLOTS at once (never more than the machine's cores:
# ::avrin::ng::pool). A failed job: the others running are waited for, then an error naming every
# failure.
proc ::avrin::mblocks::pool {next} {
    variable SLOTS
    if {[catch {::avrin::ng::pool [list ::avrin::mblocks::pool_next $next] ::avrin::mblocks::job_done [::avrin::ng::workers $SLOTS]} message]} {
        error "model block runs failed:\n$message"
    }
}
proc ::avrin::mblocks::pool_next {next} {
    set job [{*}$next]
    if {$job eq ""} { return "" }
    return [job_cmd {*}$job]
}

# ---- the plan of the block runs --------------------------------------------------------------------
# The state: started (names), results (name -> dict), and one stream of oscillator runs each way.

proc ::avrin::mblocks::result {name} {
    variable results
    return [dict get $results $name]
}
proc ::avrin::mblocks::have {name} {
    variable results
    return [dict exists $results $name]
}

# predict_miss DIRECTION BAND LAST -> 1 when the next band of the stream (below BAND going down, above it
# going up) is predicted to miss every target by more than PROBE_SKIP: its edge (top going down, bottom
# going up) extrapolated by the ratio of BAND's to LAST's (the band before BAND in the stream; "" for
# none: no prediction, 0). BAND and LAST: dicts with f_lo and f_hi.
proc ::avrin::mblocks::predict_miss {direction band last} {
    variable PROBE_SKIP
    if {$last eq ""} { return 0 }
    set ts [targets]
    set key [expr {$direction eq "down" ? "f_hi" : "f_lo"}]
    set a [num [dict get $band $key] $key]; set b [num [dict get $last $key] $key]
    set next [expr {$a * $a / $b}]
    if {$direction eq "down"} { return [expr {$next < [tcl::mathfunc::min {*}$ts] * (1 - $PROBE_SKIP)}] }
    return [expr {$next > [tcl::mathfunc::max {*}$ts] * (1 + $PROBE_SKIP)}]
}

# The next job of the oscillator stream DIRECTION (down or up), or "".
proc ::avrin::mblocks::stream_next {direction} {
    variable streams
    variable started
    variable corner
    variable PROBE_MARGIN
    variable PROBE_SKIP
    variable F_UP
    variable F_DOWN
    set s [dict get $streams $direction]
    set code [dict get $s code]
    if {$code eq "" || [dict get $s busy] ne ""} {
        # ended, or waiting for its job
        if {$code eq "" || ![have [dict get $s busy]]} { return "" }
        # its job is done: the band (or its probe) decides what follows
        set done [dict get $s busy]
        set r [result $done]
        dict set s busy ""
        if {[string match m_probe_* $done]} {
            set lo [dict get $r f_lo]; set hi [dict get $r f_hi]
            set fmin [expr {min($lo, $hi)}]; set fmax [expr {max($lo, $hi)}]
            if {[holds_any $fmin $fmax $PROBE_SKIP]} {
                # run this band, planned from its probe
                dict set s plan [list [expr {(1 - $PROBE_MARGIN) * $lo}] [expr {(1 - $PROBE_MARGIN) * $hi}] [expr {(1 + $PROBE_MARGIN) * $fmax}]]
                dict set streams $direction $s
                return [stream_next $direction]
            }
            # the probed band holds no target: go on from it (or end)
            set b [dict create f_lo $lo f_hi $hi]
        } else {
            set b [dict get $r band]
        }
        set fmin [expr {min([dict get $b f_lo], [dict get $b f_hi])}]
        set fmax [expr {max([dict get $b f_lo], [dict get $b f_hi])}]
        set code [next_band $direction $code $fmin $fmax]
        dict set s code $code
        # a band that the last two predict to miss every target is probed first (its run is then
        # left out when the probe agrees)
        dict set s probe [expr {$code ne "" && [predict_miss $direction $b [dict get $s last]]}]
        dict set s last $b
        if {$code ne ""} {
            dict set s plan [expr {$direction eq "up"
                ? [list [dict get $b f_lo] [dict get $b f_hi] [expr {$F_UP * $fmax}]]
                : [list [expr {[dict get $b f_lo] / $F_DOWN}] [expr {[dict get $b f_hi] / $F_DOWN}] $fmax]}]
        }
        dict set streams $direction $s
        if {$code eq ""} { return "" }
    }
    # the stream's next job: its band's probe, or its band
    if {[dict get $s probe]} {
        set name [format "m_probe_b%02d" $code]
        set script [list ::avrin::mblocks::job_probe $corner $code]
        dict set s probe 0
    } else {
        set name [format "m_osc_b%02d" $code]
        set script [list ::avrin::mblocks::job_osc $corner $code {*}[dict get $s plan]]
        dict set s plan {}
    }
    dict set s busy $name
    dict set streams $direction $s
    lappend started $name
    return [list $name $script]
}

# The next job of the whole plan, or "".
proc ::avrin::mblocks::next_job {} {
    variable started
    variable corner
    variable streams
    variable rscale
    variable cscale
    variable WIDE_MAX
    variable WIDE_COARSE
    variable WIDE_FINE
    variable FREF
    variable params
    # the oscillator streams first: they are most of the time, and the steps wait for them
    foreach d {down up} {
        set job [stream_next $d]
        if {$job ne ""} { return $job }
    }
    set vm [expr {[have m_vmid] ? [dict get [result m_vmid] vmid] : ""}]
    set jobs [list m_vmid [list ::avrin::mblocks::job_vmid $corner] \
        m_pump [list ::avrin::mblocks::job_pump $corner] \
        m_div [list ::avrin::mblocks::job_div $corner]]
    if {$vm ne ""} {
        set coarse {}
        for {set o 0.0} {$o <= $WIDE_MAX + 1e-15} {set o [expr {$o + $WIDE_COARSE}]} { lappend coarse $o }
        lappend jobs m_pfd [list ::avrin::mblocks::job_pfd $corner $vm] \
            m_filter [list ::avrin::mblocks::job_filter $corner $vm $rscale $cscale] \
            m_wide_coarse [list ::avrin::mblocks::job_wide $corner $vm m_wide_coarse $coarse]
    }
    if {[have m_wide_coarse]} {
        # the fine run over the coarse offsets either side of the first that set wide
        set r [result m_wide_coarse]
        set lo ""; set hi ""
        foreach o [dict get $r offsets] c [dict get $r cycles] {
            if {[lindex $c 1]} { if {$hi eq ""} { set hi $o } } elseif {$hi eq ""} { set lo $o }
        }
        if {$lo eq "" || $hi eq ""} { error "the wide flag's coarse run did not bracket its threshold (offsets [dict get $r offsets], cycles [dict get $r cycles])" }
        set fine {}
        for {set o $lo} {$o <= $hi + 1e-15} {set o [expr {$o + $WIDE_FINE}]} { lappend fine $o }
        lappend jobs m_wide_fine [list ::avrin::mblocks::job_wide $corner $vm m_wide_fine $fine]
    }
    foreach {name script} $jobs {
        if {$name ni $started} { lappend started $name; return [list $name $script] }
    }
    # once every band is measured: the control path's AC run over the measured bands (the model reads
    # its transfer at the lock points, which lie in them; the .ci/run of 9894128 ran all 16, 4 to 7 of
    # them unmeasured), then the held steps at every lock point
    if {[dict get $streams down code] eq "" && [dict get $streams up code] eq ""
            && [dict get $streams down busy] eq "" && [dict get $streams up busy] eq ""} {
        set cv [curves]
        if {"m_kac" ni $started} {
            lappend started m_kac
            return [list m_kac [list ::avrin::mblocks::job_kac $corner [kac_bands $cv]]]
        }
        variable RATIOS
        foreach lp [lock_points $cv $RATIOS $FREF] {
            lassign $lp n band vc
            set name [format "m_kvs_n%02d_b%02d" $n $band]
            if {$name in $started} continue
            set fs {}
            foreach r [dict get $cv $band] { lappend fs [lindex $r 1] }
            lappend started $name
            return [list $name [list ::avrin::mblocks::job_kvsteps $corner $n $band $vc \
                [expr {0.97 * $n * $FREF}] [expr {1.05 * $n * $FREF}]]]
        }
    }
    # the supply steps: in the band that the search picks at N = 16, once every band is measured
    if {"m_steps" ni $started && $vm ne "" && [dict get $streams down code] eq "" && [dict get $streams up code] eq ""
            && [dict get $streams down busy] eq "" && [dict get $streams up busy] eq ""} {
        set pick [search_band [curves] $vm [expr {16 * $FREF}] $params]
        set band [dict get $pick band]
        set rows [dict get [curves] $band]
        set fs {}
        foreach r $rows { lappend fs [lindex $r 1] }
        # at the lock point of N = 16 in that band (where the loop holds 4 GHz), not at mid control
        set lp [lock_points [dict create $band $rows] {16} $FREF]
        if {[llength $lp] != 1} { error "the searched band $band's curve does not hold 16 x 250 MHz: no lock point for the pushing" }
        set vc [lindex $lp 0 2]
        lappend started m_steps
        variable search $pick
        variable push_vctrl $vc
        return [list m_steps [list ::avrin::mblocks::job_steps $corner $band [expr {0.97 * 16 * $FREF}] [expr {1.05 * 16 * $FREF}] $vc]]
    }
    return ""
}

# The measured bands' rows: a dict band -> rows.
proc ::avrin::mblocks::curves {} {
    variable results
    set out [dict create]
    foreach name [lsort [dict keys $results m_osc_b*]] {
        set r [dict get $results $name]
        dict set out [dict get $r band band] [dict get $r rows]
    }
    return $out
}

# ---- everything: the runs, then the folder ------------------------------------------------------
# measure_all ROOT CORNER FOLDER -> the blocks.txt dict; FOLDER gets the three files. CORNER: the dict
# of ::avrin::ng::env; the runs' files go to its dir. The logic's numbers: ROOT/rtl/avrin_params.svh.
proc ::avrin::mblocks::measure_all {root_ corner_ folder} {
    variable root $root_
    variable corner $corner_
    variable dir [dict get $corner_ dir]
    variable rscale
    variable cscale
    variable streams
    variable started {}
    variable results [dict create]
    variable params [::avrin::fixture::read_params [file join $root_ rtl avrin_params.svh]]
    variable PROBE_BANDS
    variable FREF
    foreach {v name} {rscale SIGNOFF_RSCALE cscale SIGNOFF_CSCALE} {
        if {![info exists ::env($name)]} { error "$name is not set: run this bench through the sign-off" }
        set $v [num $::env($name) $name]
    }
    file mkdir $dir
    lassign $PROBE_BANDS bd bu
    set streams [dict create down [dict create code $bd probe 1 busy "" plan {} last ""] up [dict create code $bu probe 1 busy "" plan {} last ""]]
    pool ::avrin::mblocks::next_job
    foreach name {m_vmid m_pump m_pfd m_wide_fine m_div m_filter m_steps} {
        if {![have $name]} { error "the block run $name was not made" }
    }
    set cfg [osc_cfg $corner]
    set vdd [dict get $corner vdd]
    set curves [curves]
    set vmid [dict get [result m_vmid] vmid]
    variable search
    set pfd [result m_pfd]
    set wide [wide_threshold [concat [dict get [result m_wide_coarse] cycles] [dict get [result m_wide_fine] cycles]]]
    set filt [result m_filter]
    set steps [result m_steps]
    set blocks [dict create corner [dict get $corner corner] vdd $vdd vmid $vmid \
        v_lo [dict get $cfg V_END] v_hi [expr {$vdd - [dict get $cfg V_END]}] \
        t_pfd_dly [dict get $pfd t_pfd_dly] t_pfd_rst [dict get $pfd t_pfd_rst] t_wide [lindex $wide 0] \
        q_rst [dict get $pfd q_rst] t_div [dict get [result m_div] t_div]]
    dict for {k v} [dict get $filt values] { if {$k ne "r4"} { dict set blocks $k $v } }
    dict set blocks r_hold [dict get $filt r_hold]
    dict set blocks r_hold_n1 [dict get $filt r_hold_n1]
    dict set blocks pushing_pct [dict get $steps pushing_pct]
    dict set blocks push_band [dict get $search band]
    # more keys (readers ignore those they do not need)
    dict set blocks search_band [dict get $search band]
    dict set blocks search_count [dict get $search count]
    dict set blocks search_window [dict get $params SEARCH_WINDOW]
    dict set blocks rscale $rscale
    dict set blocks cscale $cscale
    dict set blocks r4 [dict get $filt values r4]
    dict set blocks t_pfd_rst_dn [dict get $pfd t_pfd_rst_dn]
    dict set blocks t_wide_below [lindex $wide 1]
    dict set blocks t_wide_above [lindex $wide 2]
    dict set blocks filter_ac_error [dict get $filt ac_error]
    dict set blocks f_push_mid [dict get $steps f_mid]
    variable push_vctrl
    dict set blocks push_vctrl $push_vctrl
    set comments [list "Model parameters measured at [dict get $corner corner] by the model bench's block runs (benches/lib/model_blocks.tcl;" \
        "transistors, the schematic with its wire loads). SI units. Keys after push_band are extra:" \
        "  search_band: the band that the logic's search picks at N = 16, vctrl at vmid (fixture.tcl's band_choice" \
        "  on osc_curves.csv, counts over search_window reference cycles); search_count its count" \
        "  r4: the filter's bleed, vctrl to vmid; t_pfd_rst_dn: dn's width; t_wide_below/above: the longest" \
        "  up pulse that did not set wide and the shortest that did; filter_ac_error: the AC run against the" \
        "  values; f_push_mid: the push band's frequency at push_vctrl, the lock point of N = 16 where the" \
        "  supply steps are made, nominal vdd (the steps' mean)" \
        "kvco_steps.csv: the gain at every lock point by held steps (job_kvsteps); kvco_ac.csv: the control" \
        "  path's transfer D(f) = Kvco(f) / Kvco(0) on a vctrl grid (job_kac)" \
        "search counts (code count ...): [dict get $search tried]; candidates k_lo [dict get $search k_lo], k_hi [dict get $search k_hi]"]
    write_params $folder $blocks $curves [dict get [result m_pump] rows] $comments "" [dict get [result m_vmid] iv]
    # the held steps at every lock point, and the control path's transfer
    variable RATIOS
    variable FREF
    set kvs {}
    foreach lp [lock_points $curves $RATIOS $FREF] {
        lassign $lp n band vc
        set name [format "m_kvs_n%02d_b%02d" $n $band]
        if {![have $name]} { error "the held steps $name were not made" }
        lappend kvs [result $name]
    }
    write_kvsteps $folder $kvs
    if {![have m_kac]} { error "the block run m_kac was not made" }
    write_kac $folder [dict get [result m_kac] rows]
    # the runs' checks, beside the folder
    set fh [open [file join $folder checks.txt] w]
    puts $fh "# checks of the block runs (not read by the model)"
    foreach name [lsort [dict keys $results m_osc_b*]] { puts $fh "$name [dict get [result $name] checks]" }
    puts $fh "m_steps [dict get $steps checks]"
    foreach r $kvs { puts $fh [format "m_kvs_n%02d_b%02d %s setting %s" [dict get $r n] [dict get $r band] [dict get $r checks] [dict get $r setting]] }
    puts $fh "m_kac vo [dict get [result m_kac] vo]"
    puts $fh "m_div t_div_spread [dict get [result m_div] t_div_spread]"
    foreach name [lsort [dict keys $results m_probe_b*]] { puts $fh "$name [result $name]" }
    close $fh
    # CPU seconds by kind of run: the oscillator's curves (probes and bands), the rest
    variable cpu [dict create]
    dict for {name r} $results {
        set kind [expr {[regexp {^m_(osc|probe)_} $name] ? "curves" : [string range $name 2 end]}]
        set before [expr {[dict exists $cpu $kind] ? [dict get $cpu $kind] : 0.0}]
        dict set cpu $kind [expr {$before + [dict get $r cpu_s]}]
    }
    variable runs [dict size $results]
    return $blocks
}

# ---- a job in a child process: tclsh model_blocks.tcl job RESULT ROOT SCRIPT ------------------------
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]] && [lindex $::argv 0] eq "job"} {
    lassign $::argv - result root script
    set ::avrin::mblocks::root $root
    foreach lib {ngspice measure fixture vco_ramp} { source [file join $root benches lib $lib.tcl] }
    set out [eval $script]
    # the job's CPU time with its ngspice runs
    dict set out cpu_s [::avrin::ng::cpu_s]
    set fh [open $result.part w]; puts -nonewline $fh $out; close $fh
    file rename -force $result.part $result
    exit 0
}

# ---- The loop bench's subset ---------------------------------------------------------------------

# held_correction ROWS HELD -> ROWS with each frequency times r(vctrl): r is f_held / f_ramp at each held
# point of HELD ({vctrl f_hz} pairs: runs that hold vctrl still, after the ring has settled), linear
# between the held points and flat beyond them; f_ramp is ROWS' own curve there (linear between its
# points). The ramp's up and down passes cancel the ring's lag to first order only: at ff_cold the
# averaged curve lay 0.57 % under the held point at mid control in band 8 (the oscillator bench's
# vco_ramp_check.csv), and a model run on it settled 5.4 mV from where the transistors did. ROWS:
# {vctrl f cvar} ascending; cvar is kept. An error on a held point outside ROWS' span, or a garbled one.
proc ::avrin::mblocks::held_correction {rows held} {
    if {[llength $held] < 1} { error "avrin::mblocks: held_correction: no held point" }
    set vs {}; set fs {}
    foreach r $rows { lappend vs [num [lindex $r 0] vctrl]; lappend fs [num [lindex $r 1] f] }
    ascending $vs 2 "the curve's vctrl"
    set pts {}
    foreach h [lsort -real -index 0 $held] {
        lassign $h v f
        set v [num $v "held vctrl"]; set f [num $f "held f"]
        if {$v < [lindex $vs 0] || $v > [lindex $vs end]} { error "avrin::mblocks: held_correction: held point at $v V outside the curve's [lindex $vs 0] .. [lindex $vs end] V" }
        if {!($f > 0)} { error "avrin::mblocks: held_correction: held frequency $f at $v V is not positive" }
        lappend pts [list $v [expr {$f / [::avrin::meas::sample_at $vs $fs $v]}]]
    }
    set hv {}; set hr {}
    foreach pt $pts { lappend hv [lindex $pt 0]; lappend hr [lindex $pt 1] }
    set out {}
    foreach r $rows {
        lassign $r v f c
        # flat beyond the held points: the ratio at the nearest one
        set k [expr {[llength $hv] == 1 ? [lindex $hr 0]
                     : [::avrin::meas::sample_at $hv $hr [expr {min(max($v, [lindex $hv 0]), [lindex $hv end])}]]}]
        lappend out [list $v [expr {$f * $k}] $c]
    }
    return $out
}

# held_insert ROWS HELD -> ROWS (held_correction's, {vctrl f cvar} ascending) with every held point of
# HELD ({vctrl f_hz} pairs) put in as a row of its own, its frequency the held one and its capacitance
# ROWS' there (linear between rows), and the rows within HELD_NEAR of a held point left out: the curve
# then passes through every held run. held_correction alone leaves the curve's level right at the held
# points only up to ROWS' own shape between its points, which are 10 to 25 mV apart: at ff_cold (the
# loop bench on 7c4bcf3, band 7) the corrected curve lay 180 ppm under the preset's last held run at
# 0.40397 V, 0.25 mV of vctrl, and the model's slow mode took that charge through R1 C1.
# Held points closer than HELD_MERGE to one another are one point (their means: two reads of the same
# control, which a secant over a few uV would turn into noise).
# Near the lock point the curve's slope is the oscillator's gain, and the ramp's rows set it poorly
# there: they lie within about 40 ppm of the held runs, which over a segment of 3 mV between a row and a
# held point is a slope 6 % off. On the loop bench at ss_hot (band 13, the ramp of commit ed2abe2) a row
# at 0.30032 V between the held points at 0.29654 and 0.30349 V gave 1.577 and 1.682 GHz/V either side
# of it where their secant is 1.624, and the model's step response moved 0.6 % of the step (2.24 % from
# 1.64 %) with nothing but the rows' places changed. So two held points no more than HELD_SWING apart
# (the loop's swing on its step) give the curve between them, their secant (ramp rows between them
# give way), and that secant goes on HELD_SWING beyond each end of such a run of held points (the rows
# there give way to one point on it at that distance, put in as a held point is), unless the curve's end
# row or another held point lies within HELD_SWING beyond that point (then the rows up to it give way,
# and no point is put in). The held runs' frequencies come in steps of 10 kHz, so their secant over 1
# to 7 mV holds the gain within 0.35 to 0.1 %; the curve's bend (2.0 GHz/V^2 at ss_hot, the preset's
# three runs 0.1 V apart) moves the true gain from the secant's by 0.25 % a mV from the secant's middle.
# An error on a held point outside ROWS' span, a garbled one, or none.
namespace eval ::avrin::mblocks {
    variable HELD_MERGE 0.5e-3     ;# V: the preset's own rule (its secant only over 0.5 mV or more)
    variable HELD_NEAR  1e-3       ;# V: a ramp row this near a held point gives way to it
    variable HELD_SWING 10e-3      ;# V: the transistor loop's vctrl on its 100 ps step spanned -0.07 .. +5.2,
                                   ;# -0.12 .. +6.4 and -2.0 .. +4.2 mV about vpre at tt, ss_hot, ff_cold
                                   ;# (the loop bench on commit ed2abe2, quarter-period samples)
}
proc ::avrin::mblocks::held_insert {rows held} {
    variable HELD_MERGE
    variable HELD_NEAR
    variable HELD_SWING
    if {[catch {llength $held} nh] || $nh < 1} { error "avrin::mblocks: held_insert: no held point" }
    set vs {}; set fs {}; set cs {}
    foreach r $rows {
        if {[llength $r] != 3} { error "avrin::mblocks: held_insert: a row is not {vctrl f cvar}: '$r'" }
        lappend vs [num [lindex $r 0] vctrl]; lappend fs [num [lindex $r 1] f]; lappend cs [num [lindex $r 2] cvar]
    }
    ascending $vs 2 "the curve's vctrl"
    # the held points, ascending, the close ones merged
    set pts {}
    foreach h [lsort -real -index 0 [lmap h $held { list [num [lindex $h 0] "held vctrl"] [num [lindex $h 1] "held f"] }]] {
        lassign $h v f
        if {!($f > 0)} { error "avrin::mblocks: held_insert: held frequency $f at $v V is not positive" }
        if {$v < [lindex $vs 0] || $v > [lindex $vs end]} { error "avrin::mblocks: held_insert: held point at $v V outside the curve's [lindex $vs 0] .. [lindex $vs end] V" }
        if {[llength $pts] && $v - [lindex $pts end 0 end] < $HELD_MERGE} {
            lset pts end 0 [concat [lindex $pts end 0] $v]; lset pts end 1 [concat [lindex $pts end 1] $f]
        } else {
            lappend pts [list [list $v] [list $f]]
        }
    }
    set merged {}
    foreach p $pts {
        lassign $p pv pf
        lappend merged [list [expr {[tcl::mathop::+ {*}$pv] / [llength $pv]}] [expr {[tcl::mathop::+ {*}$pf] / [llength $pf]}]]
    }
    # the spans where a secant of held points stands (ramp rows strictly inside give way) and the points
    # put in on a secant beyond a run of close held points
    set spans {}; set extra {}
    set n [llength $merged]
    for {set i 0} {$i + 1 < $n} {incr i} {
        lassign [lindex $merged $i] va fa
        lassign [lindex $merged [expr {$i + 1}]] vb fb
        if {$vb - $va > $HELD_SWING} continue
        lappend spans [list $va $vb]
        set k [expr {($fb - $fa) / ($vb - $va)}]
        # beyond the run's lower end (no close held point below va) and its upper end (none above vb)
        foreach {end f0 dir j} [list $va $fa -1 [expr {$i - 1}] $vb $fb 1 [expr {$i + 2}]] {
            if {$j >= 0 && $j < $n && abs([lindex $merged $j 0] - $end) <= $HELD_SWING} continue
            set x [expr {$end + $dir * $HELD_SWING}]
            set stop [expr {$dir < 0 ? [lindex $vs 0] : [lindex $vs end]}]
            if {$j >= 0 && $j < $n} { set stop [expr {$dir < 0 ? max($stop, [lindex $merged $j 0]) : min($stop, [lindex $merged $j 0])}] }
            # the point only where the curve goes on HELD_SWING at least beyond it: short of that, the
            # span runs on to the next held point (a secant of two held points under 2 HELD_SWING apart)
            # or to the curve's end row, and no segment of a few mV is left between the point and it
            if {$dir * ($stop - $x) >= $HELD_SWING} {
                lappend extra [list $x [expr {$f0 + $k * ($x - $end)}]]
                lappend spans [lsort -real [list $end $x]]
            } else {
                lappend spans [lsort -real [list $end $stop]]
            }
        }
    }
    set anchors [concat $merged $extra]
    set out {}
    foreach v $vs f $fs c $cs {
        set gone 0
        foreach m $anchors { if {abs($v - [lindex $m 0]) < $HELD_NEAR} { set gone 1; break } }
        foreach s $spans { if {$v > [lindex $s 0] && $v < [lindex $s 1]} { set gone 1; break } }
        if {!$gone} { lappend out [list $v $f $c] }
    }
    foreach m $anchors {
        lassign $m v f
        lappend out [list $v $f [::avrin::meas::sample_at $vs $cs $v]]
    }
    return [lsort -real -index 0 $out]
}

# ---- the PFD and pump as the loop drives them ------------------------------------------------------
# The model bench's PFD deck (deck_pfd) drives ref and fb alike (edge sources through 500 Ohm), holds the
# pump's pin at vmid and runs at a 2 ps step. In the loop, ref comes through the loop bench's chain (its
# edge source, RSRC, CSRC and two kit buffers), fb from the divider itself with the logic's inverter on
# it, the pump's node sits at the lock control, and the run's largest step is the loop bench's TMAX
# (5 ps). At tt (7c4bcf3's cells, band 11, 0.3252 V) deck_pfd's reset charge put the balance (the phase
# error at which a cycle's net charge is zero) at +1.89 ps; the deck below, with the loop's drivers, at
# +0.75 ps (+0.88 ps at a 2 ps step in a first scratch deck of it), and the transistor loop's own charge
# balance over its judged cycles (the loop bench on 7c4bcf3) at +0.27 ps; its delays at 5 ps (ref to up
# 44.15 ps, fb to dn 42.59 ps) were the loop's in lock (44.15, 42.35 ps; at 2 ps ref to up is 43.18 ps).
# So the loop bench's model takes its PFD figures from this deck:
#   find   the deck with one reference edge (PFDL_TP): the path from the reference source to the PFD's
#          ref pin, and the divided edges after PFDL_T0 (the divider on two antiphase sines at F_DIV,
#          M_DIV, as deck_div; one divided period 2 M_DIV / F_DIV, a reference period);
#   cycles the same deck with a reference edge a divided period apart, each reaching the PFD PFDL_OFFS
#          (one a cycle; the first, 0, clears the PFD's start and is not judged) ahead of its divided
#          edge; each cycle's phase error e (fb's edge less ref's at vdd/2, as the loop bench reads it),
#          the two paths' delays, the pulses' widths and the net charge into the pump's pin
#          (pfd_cycles); the charge against e fitted (pfd_balance): q_rst is the fit at e = 0.
namespace eval ::avrin::mblocks {
    variable PFDL_TP   2e-9        ;# the find run's reference edge (at its source), before the divider's first edge
    variable PFDL_T0   5e-9        ;# divided edges after this are used (the counter starts within 15 q2 periods)
    variable PFDL_FIND 17e-9       ;# the find run's length: PFDL_T0, 15 q2 periods at 4 GHz and two divided periods;
                                   ;# at another F_DIV longer or shorter by 15 q2 periods' difference (find_length)
    variable PFDL_OFFS {0 -8e-12 -4e-12 -2e-12 2e-12 4e-12 8e-12}
                                   ;# s, ref ahead of fb; at a 5 ps step the cycles' charges scatter about the
                                   ;# fit by 0.005 to 0.016 fC (0.1 to 0.35 ps of the pump's current: 7c4bcf3's
                                   ;# netlists at the three corners), so six cycles are fitted
}

# The PFD and pump driven as in the loop (above): ref edges at REFS (the source's edge middles, each high
# half a reference period), fb from the divider on sines, the pump's pin held at VOUT through 1 Ohm, the
# PFD held clear (clr high, as hold holds it in the loop) until TCLR (its fall's middle; empty: never
# held); the loop bench's RSRC, CSRC, EDGE (its reference chain) and TMAX (its largest step), which are
# globals of the loop bench (an error where they are not set).
proc ::avrin::mblocks::deck_pfd_loop {corner vout refs tclr tstop data rshunt} {
    variable root
    variable F_DIV
    variable M_DIV
    variable FREF
    foreach g {RSRC CSRC EDGE TMAX} {
        if {![info exists ::$g]} { error "avrin::mblocks: deck_pfd_loop: the loop bench's $g is not set" }
    }
    set vdd [dict get $corner vdd]
    set lines [head $corner [format "PFD and pump as the loop drives them, out held at %.4f V" $vout] $rshunt \
        [list ".include $root/spice/divider.spice"]]
    lassign [div_drive $corner] drive ic
    lappend lines "vsup vdd 0 {vdd}" "xb vdd vbn vbp vmid vcm vdd 0 bias_cgm" \
        "* fb: the divider behind its out_buffer on the ring's two antiphase outputs at [expr {$F_DIV / 1e9}] GHz, M = $M_DIV;" \
        "* its pin loaded as in the loop bench (the PFD, the logic's INVx1, wire)" {*}$drive
    lappend lines "xdiv clk m0 m1 m2 m3 fb vdd 0 divider" "xfbl 0 vdd fb fb_logic INVx1_ASAP7_75t_R" \
        "cw_fb fb 0 {cwire}" "cw_fbl fb_logic 0 {cwire}" "cw_clk clk 0 {cwire}" "cw_inp inp 0 {cwire}" "cw_inn inn 0 {cwire}"
    # the reference: the loop bench's edge source (EDGE 10-90 %), RSRC, CSRC and two kit buffers
    set h [expr {$::EDGE / 1.6}]
    set half [expr {0.5 / $FREF}]
    set pts [list "0 0"]
    foreach t $refs {
        foreach {tt v} [list [expr {$t - $h}] 0 [expr {$t + $h}] $vdd [expr {$t + $half - $h}] $vdd [expr {$t + $half + $h}] 0] {
            lappend pts [format "%.6g %.6g" $tt $v]
        }
    }
    lappend lines "* ref: the loop bench's reference chain" \
        "vref ref_src 0 PWL([join $pts { }])" "rref ref_src ref_a $::RSRC" "csrc ref_a 0 {$::CSRC*cscale}" \
        "xrefb1 0 vdd ref_a ref_b BUFx2_ASAP7_75t_R" "xrefb2 0 vdd ref_b ref BUFx4_ASAP7_75t_R" \
        "cw_ref_a ref_a 0 {cwire}" "cw_ref_b ref_b 0 {cwire}" "cw_ref ref 0 {cwire}" \
        "* the PFD, held clear until tclr as hold holds it (through 1 kOhm, as the logic drives it), and the pump," \
        "* its pin held at the lock control through 1 Ohm" \
        [expr {$tclr eq "" ? "vclr clrs 0 0" : [format "vclr clrs 0 PWL(0 %.6g %.6g %.6g %.6g 0)" $vdd [expr {$tclr - $h}] $vdd [expr {$tclr + $h}]]}] \
        "rclr clrs clr 1k" "xpfd ref fb clr up upb dn dnb wide vdd 0 pfd" \
        "xcp up upb dn dnb vbn vbp out vdd 0 charge_pump" [format "vout outs 0 %.6g" $vout] "rout out outs 1" \
        "cw1 up 0 {cwire}" "cw2 upb 0 {cwire}" "cw3 dn 0 {cwire}" "cw4 dnb 0 {cwire}" "cw5 vbn 0 {cwire}" \
        "cw6 vbp 0 {cwire}" "cw7 vmid 0 {cwire}" "cw8 out 0 {cwire}" "cw9 wide 0 {cwire}" "cw10 clr 0 {cwire}" \
        "* a start state for the counter's flip-flops and the reference chain, hints to the operating point" \
        ".nodeset [join $ic { }] v(ref_a)=0 v(ref_b)=0 v(ref)=0" \
        [format ".tran 1p %g 0 %g" $tstop $::TMAX] \
        ".control" "set wr_singlescale" "set wr_vecnames" "set numdgt=12" "run" \
        "wrdata $data v(ref_src) v(ref) v(fb) v(up) v(dn) i(vout)" ".endc" ".end"
    return [join $lines \n]
}

# pfd_cycles REF FB UP_RISE UP_FALL DN_RISE DN_FALL TIMES IOUT TREF -> one {e d_up d_dn w_up w_dn q} a
# reference edge of REF (rising edges at vdd/2) but the first (which clears the start): e the nearest
# divided edge of FB less the reference edge (positive: fb lags); d_up up's rise
# less the reference edge, d_dn dn's rise less the divided edge; w_up, w_dn the pulses' widths (each
# pulse the first rise from TREF/8 before the cycle's earlier edge, and the fall after it); q the
# integral of IOUT (the pump's current into its pin, sampled at TIMES) from TREF/8 before the earlier
# edge over one period TREF. Refused: fewer than 2 reference edges, a divided edge missing within TREF/4
# of one, a pulse that does not rise within half a period, a garbled waveform.
proc ::avrin::mblocks::pfd_cycles {ref fb up_rise up_fall dn_rise dn_fall times iout tref} {
    set tref [num $tref TREF]
    foreach {name e} [list REF $ref FB $fb] { ascending $e 2 $name }
    foreach {name e} [list UP_RISE $up_rise UP_FALL $up_fall DN_RISE $dn_rise DN_FALL $dn_fall] { ascending $e 1 $name }
    waveform $times $iout IOUT
    set cum [cumulative $times $iout]
    # the windows' starts and ends each rise from cycle to cycle (a walk each)
    set j0 0; set j1 0
    set out {}
    foreach r [lrange $ref 1 end] {
        set f [lindex $fb 0]
        foreach x $fb { if {abs($x - $r) < abs($f - $r)} { set f $x } }
        if {abs($f - $r) > $tref / 4} { error "avrin::mblocks: pfd_cycles: no divided edge within a quarter period of the reference edge at $r s" }
        set t0 [expr {min($r, $f) - $tref / 8}]
        foreach p {up dn} {
            set rise [first_after [set ${p}_rise] $t0]
            if {$rise > $t0 + $tref / 2} { error "avrin::mblocks: pfd_cycles: $p does not rise within half a period of $t0 s" }
            set w($p) [expr {[first_after [set ${p}_fall] $rise] - $rise}]
            set d($p) $rise
        }
        set q [expr {[cum_at $times $iout $cum [expr {$t0 + $tref}] j1] - [cum_at $times $iout $cum $t0 j0]}]
        lappend out [list [expr {$f - $r}] [expr {$d(up) - $r}] [expr {$d(dn) - $f}] $w(up) $w(dn) $q]
    }
    return $out
}

# pfd_sides CYCLES -> {e_kink n_up n_dn}: where the two pulses rise together (the mean of d_up - d_dn over
# CYCLES, pfd_cycles's {e d_up d_dn w_up w_dn q}) and how many cycles lie on either side of it (e above it:
# up the longer pulse; below: dn). pfd_balance needs 2 a side. Refused: no cycle, a garbled cycle.
proc ::avrin::mblocks::pfd_sides {cycles} {
    if {![llength $cycles]} { error "avrin::mblocks: pfd_sides: no cycle" }
    set dk 0.0
    set es {}
    foreach c $cycles {
        if {[llength $c] != 6} { error "avrin::mblocks: pfd_sides: a cycle is not {e d_up d_dn w_up w_dn q}: '$c'" }
        set c [lmap x $c { num $x "a cycle's figure" }]
        lappend es [lindex $c 0]
        set dk [expr {$dk + [lindex $c 1] - [lindex $c 2]}]
    }
    set ek [expr {$dk / [llength $cycles]}]
    set np 0; set nn 0
    foreach e $es { if {$e > $ek} { incr np } elseif {$e < $ek} { incr nn } }
    return [list $ek $np $nn]
}

# pfd_offsets_about OFFS EK -> OFFS (s, ref ahead of fb, PFDL_OFFS's form) shifted by EK (s), so that the
# cycles' phase errors, which follow the offsets within a fraction of a ps (7c4bcf3's and this tree's
# runs), lie about the kink EK instead of about 0: the first (clearing) cycle shifts with the rest.
# Refused: a garbled offset or EK.
proc ::avrin::mblocks::pfd_offsets_about {offs ek} {
    set ek [num $ek EK]
    return [lmap o $offs { expr {[num $o "an offset"] + $ek} }]
}

# pfd_balance CYCLES -> dict: q_rst (the net charge a cycle at e = 0), i_up_eff and i_dn_eff (the charge's
# slopes against e where up is the longer pulse and where dn is: the pump's current as its pulses give
# it), e_kink (where the two pulses rise together: the mean of d_up - d_dn), fit_rms (the cycles' scatter
# about the fit), t_pfd_dly (ref to up, the cycles' mean), t_pfd_dly_dn (fb to dn), t_pfd_rst (the
# later input's pulse: its width, the reset delay; the cycles' mean), cycles: the least-squares fit
# q = q_k + i_up_eff max(e - e_kink, 0) + i_dn_eff min(e - e_kink, 0) over CYCLES (pfd_cycles's
# {e d_up d_dn w_up w_dn q}), and q_rst that fit at e = 0. The PFD's two paths differ (fb to dn 1.6 ps
# faster than ref to up at tt, 7c4bcf3's cells), so the pulses rise together at e = e_kink, not at 0.
# Refused: fewer than 2 cycles either side of e_kink, a slope that is not positive, a garbled cycle.
proc ::avrin::mblocks::pfd_balance {cycles} {
    set rows {}
    set dk 0.0
    foreach c $cycles {
        if {[llength $c] != 6} { error "avrin::mblocks: pfd_balance: a cycle is not {e d_up d_dn w_up w_dn q}: '$c'" }
        set c [lmap x $c { num $x "a cycle's figure" }]
        lappend rows $c
        set dk [expr {$dk + [lindex $c 1] - [lindex $c 2]}]
    }
    if {![llength $rows]} { error "avrin::mblocks: pfd_balance: no cycle" }
    set ek [expr {$dk / [llength $rows]}]
    set np 0; set nn 0
    foreach c $rows { if {[lindex $c 0] > $ek} { incr np } elseif {[lindex $c 0] < $ek} { incr nn } }
    if {$np < 2 || $nn < 2} { error "avrin::mblocks: pfd_balance: $np cycles with up the longer pulse and $nn with dn; 2 of each at least" }
    # normal equations of q = a + b max(e - ek, 0) + c min(e - ek, 0), in ps and fC (a system of like scale)
    foreach k {00 01 02 11 12 22 0 1 2} { set s($k) 0.0 }
    foreach c $rows {
        lassign $c e - - - - q
        set q [expr {$q * 1e15}]
        set x [list 1.0 [expr {max($e - $ek, 0.0) * 1e12}] [expr {min($e - $ek, 0.0) * 1e12}]]
        foreach i {0 1 2} {
            set s($i) [expr {$s($i) + [lindex $x $i] * $q}]
            foreach k {0 1 2} { if {$k >= $i} { set s($i$k) [expr {$s($i$k) + [lindex $x $i] * [lindex $x $k]}] } }
        }
    }
    set A [list [list $s(00) $s(01) $s(02)] [list $s(01) $s(11) $s(12)] [list $s(02) $s(12) $s(22)]]
    lassign [solve3 $A [list $s(0) $s(1) $s(2)]] qk iu id
    # back to C and A (fC / ps = 1e-3 A)
    set qk [expr {$qk * 1e-15}]; set iu [expr {$iu * 1e-3}]; set id [expr {$id * 1e-3}]
    if {!($iu > 0) || !($id > 0)} { error [format "avrin::mblocks: pfd_balance: the charge's slope is not positive on both sides (%.4g, %.4g A)" $iu $id] }
    set ss 0.0; set dup 0.0; set ddn 0.0; set wr 0.0
    foreach c $rows {
        lassign $c e du dd wu wd q
        set ss [expr {$ss + pow($q - $qk - $iu * max($e - $ek, 0.0) - $id * min($e - $ek, 0.0), 2)}]
        set dup [expr {$dup + $du}]; set ddn [expr {$ddn + $dd}]
        set wr [expr {$wr + ($e >= $ek ? $wd : $wu)}]
    }
    set n [llength $rows]
    set q0 [expr {$qk + $iu * max(-$ek, 0.0) + $id * min(-$ek, 0.0)}]
    return [dict create q_rst $q0 i_up_eff $iu i_dn_eff $id e_kink $ek fit_rms [expr {sqrt($ss / $n)}] \
        t_pfd_dly [expr {$dup / $n}] t_pfd_dly_dn [expr {$ddn / $n}] t_pfd_rst [expr {$wr / $n}] cycles $n]
}

# solve3 A B -> x with A x = B (A 3 x 3, rows as lists; Gaussian elimination with partial pivoting); an
# error on a singular A.
proc ::avrin::mblocks::solve3 {a b} {
    set m {}
    set big 0.0
    foreach row $a v $b {
        if {[llength $row] != 3} { error "avrin::mblocks: solve3: a row of [llength $row] numbers, not 3" }
        set r [lmap x [concat $row $v] { expr {double([num $x "solve3's number"])} }]
        foreach x [lrange $r 0 2] { set big [expr {max($big, abs($x))}] }
        lappend m $r
    }
    if {[llength $m] != 3} { error "avrin::mblocks: solve3: [llength $m] rows, not 3" }
    for {set i 0} {$i < 3} {incr i} {
        set p $i
        for {set k [expr {$i + 1}]} {$k < 3} {incr k} { if {abs([lindex $m $k $i]) > abs([lindex $m $p $i])} { set p $k } }
        if {abs([lindex $m $p $i]) <= 1e-12 * $big} { error "avrin::mblocks: solve3: a singular system" }
        set tmp [lindex $m $i]; lset m $i [lindex $m $p]; lset m $p $tmp
        for {set k 0} {$k < 3} {incr k} {
            if {$k == $i} continue
            set f [expr {[lindex $m $k $i] / [lindex $m $i $i]}]
            for {set c $i} {$c < 4} {incr c} { lset m $k $c [expr {[lindex $m $k $c] - $f * [lindex $m $i $c]}] }
        }
    }
    return [list [expr {[lindex $m 0 3] / [lindex $m 0 0]}] [expr {[lindex $m 1 3] / [lindex $m 1 1]}] [expr {[lindex $m 2 3] / [lindex $m 2 2]}]]
}

# job_pfd_loop CORNER VOUT -> pfd_balance's dict for the PFD and pump as the loop drives them, the pump's
# pin at VOUT (the lock control), and path_s (the reference source to the PFD's ref pin), q_rst_v (VOUT),
# e (the cycles' phase errors).
proc ::avrin::mblocks::job_pfd_loop {corner vout} {
    variable PFDL_TP
    variable PFDL_T0
    variable PFDL_FIND
    variable PFDL_OFFS
    variable FREF
    variable F_DIV
    variable M_DIV
    set vdd [dict get $corner vdd]
    set h [expr {$vdd / 2}]
    set tref [expr {1.0 / $FREF}]
    # the find run with the PFD held clear throughout (its pulses play no part)
    set tfind [find_length $PFDL_FIND $F_DIV]
    lassign [simulate $corner m_pfdl_find [list ::avrin::mblocks::deck_pfd_loop $corner $vout [list $PFDL_TP] $tfind $tfind]] w
    set t [dict get $w time]
    set path [expr {[lindex [::avrin::meas::edges $t [dict get $w v(ref)] $h rise] 0] - [lindex [::avrin::meas::edges $t [dict get $w v(ref_src)] $h rise] 0]}]
    set fbe {}
    foreach x [::avrin::meas::edges $t [dict get $w v(fb)] $h rise] { if {$x > $PFDL_T0} { lappend fbe $x } }
    if {[llength $fbe] < 1} { error "m_pfdl_find: no divided edge after [expr {$PFDL_T0 * 1e9}] ns" }
    set tdiv [expr {2.0 * $M_DIV / $F_DIV}]
    # The cycles' offsets lie about e = 0; the kink (where the pulses rise together) lies 1.6 ps (tt) to
    # 3.7 ps (ss_hot, N = 12: make ratios on 4a2a107, where +4 ps left one cycle above it) away. Where a
    # side holds fewer than the fit's 2 cycles, the run is made once more with the offsets about the kink
    # that the first run found (m_pfdl_about); where the first run serves (every corner at N = 16 in the
    # .ci/run of d4e15a0) it is the only one.
    set offs $PFDL_OFFS
    foreach name {m_pfdl m_pfdl_about} {
        set refs {}
        set k 0
        foreach off $offs { lappend refs [expr {[lindex $fbe 0] + $k * $tdiv - $off - $path}]; incr k }
        set tstop [expr {[lindex $fbe 0] + ($k - 1) * $tdiv + $tref}]
        # the PFD held clear until half a period before the first (clearing) cycle's divided edge, as hold
        # holds it until the loop's first comparison: from the operating point alone it held up (tt, ff_cold)
        # or dn (ss_hot, a divided edge at 4 ns) for 4 to 7 ns before that cycle
        lassign [simulate $corner $name [list ::avrin::mblocks::deck_pfd_loop $corner $vout $refs [expr {[lindex $fbe 0] - $tref / 2}] $tstop]] w
        set t [dict get $w time]
        set cyc [pfd_cycles [::avrin::meas::edges $t [dict get $w v(ref)] $h rise] [::avrin::meas::edges $t [dict get $w v(fb)] $h rise] \
            [::avrin::meas::edges $t [dict get $w v(up)] $h rise] [::avrin::meas::edges $t [dict get $w v(up)] $h fall] \
            [::avrin::meas::edges $t [dict get $w v(dn)] $h rise] [::avrin::meas::edges $t [dict get $w v(dn)] $h fall] \
            $t [dict get $w i(vout)] $tref]
        lassign [pfd_sides $cyc] ek np nn
        if {($np >= 2 && $nn >= 2) || $name eq "m_pfdl_about"} break
        puts [format "note: %s: %d cycles above the kink (%+.2f ps) and %d below; run again with the offsets about it" $name $np [expr {$ek * 1e12}] $nn]
        set offs [pfd_offsets_about $PFDL_OFFS $ek]
    }
    set out [pfd_balance $cyc]
    dict set out path_s $path
    dict set out q_rst_v $vout
    dict set out e [lmap c $cyc { lindex $c 0 }]
    return $out
}

# find_length T F -> the find run's length for the divider's clock at F (Hz): T (PFDL_FIND, set for 4 GHz)
# with its 15 q2 periods (2 / F each) taken at F: T itself at 4 GHz, 4.5 ns more at 2.5 GHz, 0.83 ns
# less at 4.5 GHz. Refused: T or F not positive.
proc ::avrin::mblocks::find_length {t f} {
    if {!([num $t T] > 0) || !([num $f F] > 0)} { error "avrin::mblocks: find_length: T and F must be positive ($t, $f)" }
    if {$f == 4e9} { return $t }
    return [expr {$t + 15 * (2.0 / $f - 2.0 / 4e9)}]
}

# loop_params ROOT CORNER FOLDER BAND ?HELD? ?VLOCK?: the blocks that the model needs beside the transistor
# loop (a phase step in BAND at the ratio set_ratio set, N = 16 by default; no logic), measured at CORNER one run at a time: the oscillator's
# curve and capacitance on vctrl in BAND alone (a probe of its ends plans it, as the model bench's streams
# do), the pump's DC currents, the PFD's delay, reset pulse and charge as the loop drives them with the
# pump's pin at VLOCK (the lock control; vmid where it is not given: job_pfd_loop), the divider's delay,
# vmid and the filter as built (its AC check and the hold switch). Not measured, as the step run does not
# use them: the wide flag's threshold (the logic's input) and the pushing (vdd is held). It writes FOLDER
# with blocks.txt's keys less t_wide, pushing_pct and push_band, and q_rst_v (the pin's level in the
# PFD's run), t_pfd_dly_dn, i_up_eff, i_dn_eff, pfd_fit_rms (pfd_balance). HELD ({vctrl f_hz} pairs in
# BAND, the loop bench's fixture runs): the curve is corrected to them (held_correction) and passes
# through them (held_insert). Returns the blocks dict.
proc ::avrin::mblocks::loop_params {root_ corner_ folder band {held {}} {vlock ""}} {
    variable root $root_
    variable corner $corner_
    variable dir [dict get $corner_ dir]
    variable KEYS
    variable PROBE_MARGIN
    foreach {v name} {rscale SIGNOFF_RSCALE cscale SIGNOFF_CSCALE} {
        if {![info exists ::env($name)]} { error "$name is not set: run this bench through the sign-off" }
        set $v [num $::env($name) $name]
    }
    if {![string is integer -strict $band] || $band < 0 || $band > 15} { error "avrin::mblocks: loop_params: band '$band' is not a code 0..15" }
    file mkdir $dir
    set cfg [osc_cfg $corner_]
    set vdd [dict get $corner_ vdd]
    set jv [job_vmid $corner_]
    set vmid [dict get $jv vmid]
    set pr [job_probe $corner_ $band]
    set lo [dict get $pr f_lo]; set hi [dict get $pr f_hi]
    set osc [job_osc $corner_ $band [expr {(1 - $PROBE_MARGIN) * $lo}] [expr {(1 - $PROBE_MARGIN) * $hi}] \
        [expr {(1 + $PROBE_MARGIN) * max($lo, $hi)}]]
    set pump [job_pump $corner_]
    if {$vlock eq ""} { set vlock $vmid }
    set pfd [job_pfd_loop $corner_ [num $vlock "the lock control"]]
    set div [job_div $corner_]
    set filt [job_filter $corner_ $vmid $rscale $cscale]
    set blocks [dict create corner [dict get $corner_ corner] vdd $vdd vmid $vmid \
        v_lo [dict get $cfg V_END] v_hi [expr {$vdd - [dict get $cfg V_END]}] \
        t_pfd_dly [dict get $pfd t_pfd_dly] t_pfd_rst [dict get $pfd t_pfd_rst] \
        q_rst [dict get $pfd q_rst] t_div [dict get $div t_div]]
    foreach k {q_rst_v t_pfd_dly_dn i_up_eff i_dn_eff} { dict set blocks $k [dict get $pfd $k] }
    dict set blocks pfd_fit_rms [dict get $pfd fit_rms]
    dict for {k v} [dict get $filt values] { if {$k ne "r4"} { dict set blocks $k $v } }
    dict set blocks r_hold [dict get $filt r_hold]
    dict set blocks r_hold_n1 [dict get $filt r_hold_n1]
    dict set blocks rscale $rscale
    dict set blocks cscale $cscale
    dict set blocks r4 [dict get $filt values r4]
    dict set blocks filter_ac_error [dict get $filt ac_error]
    set keys [lsearch -all -inline -not -regexp $KEYS {^(t_wide|pushing_pct|push_band)$}]
    set comments [list "Model parameters measured at [dict get $corner_ corner] for the loop bench's model run (benches/lib/model_blocks.tcl," \
        "loop_params; transistors, the schematic with its wire loads): band $band's curve alone; no wide threshold," \
        "no pushing (the step run uses neither). SI units."]
    lappend comments [format "the PFD and pump as the loop drives them (job_pfd_loop), the pump's pin at %.5f V: phase errors %s ps fitted" $vlock \
        [join [lmap e [dict get $pfd e] {format %+.2f [expr {$e * 1e12}]}] {, }]]
    set rows [dict get $osc rows]
    if {[llength $held]} {
        set rows [held_insert [held_correction $rows $held] $held]
        lappend comments "band $band's f_hz: the ramp's curve times the ratio of held runs to it (held_correction), through the held runs themselves (held_insert) at [join [lmap h [lsort -real -index 0 $held] {format %.5f [lindex $h 0]}] {, }] V"
    }
    write_params $folder $blocks [dict create $band $rows] [dict get $pump rows] $comments $keys [dict get $jv iv]
    return $blocks
}
