# The oscillator in one run a band, shared by the oscillator bench (benches/vco.tcl) and the model
# bench's block runs (benches/lib/model_blocks.tcl): the vco (four ring stages, their cap banks and
# varactors) with its bias (bias_cgm, en tied high through the bench's source resistance) and one
# out_buffer on the ring's outputs loaded by the divider's input stage (div2_tspc, whose output carries
# the counter's clock load), vctrl set by a source from vdd as the loop filter holds it.
#
# A run's plan is a dict of event times (s) and its largest time step, made from the planned
# frequencies; which parts it has decides the run:
#   hold   vctrl at v_lo, nominal vdd: the ring starts (warm_start: from its balanced operating point,
#          the bias's slow outputs held meanwhile) and settles (T_SETTLE); f_lo over N_HOLD periods
#                                                                                   (keys lo0 lo1)
#   ramp   vctrl up to v_hi, held there T_TURN, f_hi over N_HOLD periods, then down to v_lo as fast:
#          one point a period on the way up and down                               (up1 hi0 hi1 dn1)
#          (`plan`: hold and ramp in one run)
#   step   in place of the ramp: vctrl stepped to v_hi in T_EDGE, T_WAIT there, f_hi over N_HOLD
#          periods; no curve between the ends                                       (st1 hi0 hi1)
#          (`plan_step`: hold and step in one run)
#   supply vctrl at mid control (or a control given) and vdd at -1 % (or +1 %) from the start, in a run
#          of its own from its own operating point; after T_SETTLE, f_mid_vlo (f_mid_vhi) over N_PUSH periods (`plan_level`;
#          `run_push` makes both runs). Not a step inside a run: a run's operating point has every slow
#          node of the bias settled at its supply, where a step reaches a slow node only later and the
#          pushing would read low by its share (docs/failures/vco-push-bias-filter.md). (vlo0 vlo1, or vhi0 vhi1)
# The oscillator bench runs hold and step and the two supply runs a band, and the supply runs again at
# each ratio's lock point (`lock_point` finds it on the bands' held points); the model bench runs hold
# and ramp in every band and the supply runs in the band used at 4 GHz. Both runs of a supply pair use
# one setting of the operating point (run_push).
# CFG is the dict of the settings below (`settings`), which a caller may change: root dir corner vdd
# V_END PUSH R_PIN T_SETTLE N_HOLD N_PUSH HOLD_TOL N_RAMP T_RAMP T_TURN T_WAIT T_EDGE STEPS T_CAP Q_KICK
# T_KICK T_CLAMP T_SETTLE_COLD C_PIN RELTOL C_CNT, and WARM (optional: a dict bank node -> V, warm_start).
# ---- The settings: every number of the stimulus and the run plan (none in the decks) ----
namespace eval ::avrin::vcoramp {
    variable V_END    0.15      ;# control range: V_END .. vdd - V_END (what the charge pump holds), V
    variable PUSH     0.01      ;# supply step for the pushing, each way, share of vdd
    variable R_PIN    1k        ;# source resistance of the band and enable pins (times rscale)
    variable C_PIN    1p        ;# each pin's damping to vss: R_PIN C_PIN = 1 ns, 200 times the largest step
                                ;# (a pin of 1k into its wire's 0.15 fF is a 0.15 fs node under trap's 5 ps steps)
    variable RELTOL   1e-3      ;# ngspice's relative tolerance in the decks (its default; with C_PIN: every band
                                ;# at ff_cold ran, f within 3.3e-5 of 1e-4's, docs/failures/vco-ff-cold-b01-step.md)
    # Settling. Each run starts warm (warm_start): the ring from its balanced operating point with a
    # charge into outp, vbn and vcm held at their operating point while it starts (the bias's slow
    # outputs, RF CF 500 ns and RV CV 52 ns: the start's kick, +53 uV and -90 uV at tt, band 8, went into
    # them and stayed through every hold), and the cap banks' floating nodes started with their
    # capacitors' running charge (WARM, bank_nodes). So the ring is settled 2 ns after the start: at
    # ss_hot, band 15, v_lo (the bench's step-run deck on 8370343 held 30 ns, transistors) the 16-period
    # mean from 2 ns lay within 2.8e-5 of that from 25 ns, vbn and vcm flat to 1 uV; the old start's
    # deck (the outputs held apart in the operating point, vbn and vcm kicked, the bank's nodes from 0:
    # the .ci/run of 9894128, held 30 ns) read 2.4e-4 above that at 5.5 ns and 1.3e-4 above, still
    # falling, at 25 ns (docs/failures/vco-cold-start-kick.md). T_SETTLE_COLD where a run has no start for a floating
    # bank node (the node's charge then comes in at 1.5 to 2 ns: 2.7e-4 of f still at 2 ns at ss_hot).
    # The bench's figures at both against the 5.5 ns bench: docs/vco-ramp-check.md.
    variable T_SETTLE 2.0e-9
    variable T_SETTLE_COLD 5.5e-9 ;# in place of T_SETTLE where a run's floating bank nodes start at 0 (bank_nodes)
    variable N_HOLD   4         ;# periods of f_lo and f_hi: a 4-period mean of the ring's own period wanders by
                                ;# about 3e-5 (the divider's load pattern repeats every 16)
    variable N_PUSH   4         ;# periods of each supply hold: the pushing, a difference of two of them, to 4e-5
    variable HOLD_TOL 3e-4      ;# most drift between a hold's halves (2 periods each), of the frequency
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
    variable N_RAMP   10
    variable T_RAMP   3e-9
    variable T_TURN   1.0e-9    ;# at vdd - V_END before f_hi: the lag relaxes (the ring 0.1 ns; the staggered
                                ;# varactor's AC-coupled gates up to 0.33 ns: at 0.5 ns f_hi's halves drifted
                                ;# 2.95e-4 at ss_hot against HOLD_TOL, docs/failures/vco-varactor-lag.md)
    variable T_WAIT   3.0e-9    ;# at vdd - V_END after the step plan's step, before f_hi: the bias's coupling
                                ;# to the control's step and the varactor's gates settle (with it f_hi's halves
                                ;# drifted 8.1e-5 / 6.2e-5 at most at tt / ss_hot, against HOLD_TOL, and band
                                ;# 15's f_hi read 6.6217 / 5.2770 GHz, signoff sim on commit 4ba21e0, against
                                ;# 6.622 / 5.277 with the ramp and T_TURN, CI run of be10c37)
    variable T_EDGE   50e-12    ;# edge of the control and supply steps (the +1 % step, twice as large, 2 x)
    variable STEPS    50        ;# time steps a cycle at least at the band's top (trap: about -0.15 % at 50)
    variable T_CAP    5e-12     ;# largest time step at any frequency (docs/failures/vco-bench-step.md)
    variable Q_KICK   1e-15     ;# the ring's start: charge into outp from its balanced operating point (warm_start)
    variable T_KICK   20e-12    ;# ... over this time
    variable T_CLAMP  1.5e-9    ;# vbn and vcm held at the operating point until then (warm_start)
    variable C_CNT    0.4f      ;# the divider's counter at div2_tspc's output: its clock inverter (3/4 fins,
                                ;# cells/div_counter.md), times cscale
    # The counter itself is left out: two stages behind the buffer, it moved the ring's period by less than
    # 1e-7 (band 8 at tt, 10 ns from the same start, with and without it: the same periods to 7 digits,
    # docs/vco-ramp-check.md) and cost more than half of each run's time (166 of the deck's 343 devices).
    # The frequency is read at the ring's outputs, not at divclk: the buffer's delay follows the divider's
    # state (div2_tspc's clock load differs between its two phases), so divclk's single periods wander by
    # 1e-3 (ff_cold) where the ring's own wander by 3e-5; the mean frequency is the same at either node.
}

# The ring's start, the lines of a deck (CFG as `settings` gives it): the ring from its own balanced
# operating point (no .ic on its outputs), started by a charge of Q_KICK into outp over T_KICK from t = 0;
# the bias's slow outputs vbn (RF CF) and vcm (RV CV) held where the operating point puts them while the
# ring starts, each by a conductance of 1 S to a 1 nF capacitor charged there in the operating point,
# the conductance ramped to 0 from T_CLAMP over T_EDGE, after which the bench adds nothing to either
# node (the source's current is exactly 0). The operating point is where the running ring holds them:
# the start's own kick (the tails' and the varactor slices' charge moving as the ring's swing grows,
# +53 uV on vbn and -90 uV on vcm at tt, band 8, v_lo) goes into the capacitors, not into CF and CV,
# whose time constants (500 ns, 52 ns) would carry it through every hold.
# A CFG made before these settings existed (a caller's own dict without Q_KICK, T_KICK or T_CLAMP) takes
# this file's values.
proc ::avrin::vcoramp::warm_start {cfg} {
    foreach k {Q_KICK T_KICK T_CLAMP T_EDGE} {
        if {[dict exists $cfg $k]} { set v [dict get $cfg $k] } else { variable $k; set v [set $k] }
        if {![string is double -strict $v] || !($v > 0)} { error "warm_start: $k '$v' is not a positive number" }
        set $k $v
    }
    if {$T_KICK >= $T_CLAMP} { error "warm_start: the kick (T_KICK $T_KICK s) does not end before the clamp's release (T_CLAMP $T_CLAMP s)" }
    set amps [expr {$Q_KICK / $T_KICK}]
    set lines [list "* the ring's start: its balanced operating point, then a charge of [format %g $Q_KICK] C into outp (Q_KICK)" \
        [format "ikick 0 outp PULSE(0 %g 0 1e-12 1e-12 %g 1)" $amps [expr {$T_KICK - 1e-12}]] \
        "* vbn and vcm held at the operating point while the ring starts, released from T_CLAMP over T_EDGE" \
        [format "vclamp gclamp 0 PWL(0 1 %.6g 1 %.6g 0)" $T_CLAMP [expr {$T_CLAMP + $T_EDGE}]]]
    foreach node {vbn vcm} {
        lappend lines "bclamp_$node $node ${node}_hold i=v(gclamp)*(v($node)-v(${node}_hold))" "chold_$node ${node}_hold 0 1n"
    }
    # the bank's floating nodes, where the caller gives their running means (cfg key WARM)
    if {[dict exists $cfg WARM] && [dict size [dict get $cfg WARM]]} {
        set parts {}
        dict for {node v} [dict get $cfg WARM] {
            if {![regexp {^xvco\.xb[1-4]\.x[pn]([0-3]|z)$} $node]} { error "warm_start: '$node' is not a node of the vco's cap banks (xvco.xbK.xpJ or xnJ, J 0..3 or z)" }
            lappend parts [format "v(%s)=%.6g" $node [::avrin::meas::num $v "warm_start: the start of $node"]]
        }
        lappend lines "* the cap banks' floating nodes of the bits that are off, started with their capacitors' charge in the running ring (WARM)"
        for {set i 0} {$i < [llength $parts]} {incr i 8} { lappend lines ".ic [join [lrange $parts $i [expr {$i + 7}]] { }]" }
    }
    return $lines
}

# The cap banks' nodes that float in band CODE: each bank's (xvco.xb1 .. xb4) xpJ and xnJ of every bit J
# that is off (bit J of CODE high: the switches off, the node held to vss by 200k / 2^J alone, and coupled
# to its stage's output by the bit's capacitor). In the running ring that capacitor holds less charge
# than at the balanced operating point: the outputs' mean sits some mV below the operating point's level
# and the node's mean a few mV above vss (the off switches' and junctions' conduction on the swing's low
# part), reached through 200k / 2^J at 1.5 to 2 ns. At ss_hot, band 12, mid control, vdd -1 % (a deck of
# the oscillator bench's run, held 14 ns): xb1.xp3 from 0 to 2.6 mV, r1p's mean 3.6 mV below its
# operating point, and f 9e-4 high at the start, 2.7e-4 still at 2 ns; tt and ff_cold move far less.
# The oscillator bench reads each node's start in a band's step run (bank_starts) and starts the band's
# later runs there (WARM). Band 0's own capacitors (xpz, xnz: on at code 0 alone, cells/cap_bank.md) float
# in every other band, held to vss by their 200k alone, as an off bit's.
proc ::avrin::vcoramp::bank_nodes {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 15} { error "bank_nodes: band code '$code' is not 0..15" }
    set out {}
    foreach k {1 2 3 4} {
        foreach j {0 1 2 3} {
            if {($code >> $j) & 1} { lappend out xvco.xb$k.xp$j xvco.xb$k.xn$j }
        }
        if {$code != 0} { lappend out xvco.xb$k.xpz xvco.xb$k.xnz }
    }
    return $out
}

# The ring's output that bank node NODE (xvco.xbK.xpJ or xnJ, J 0..3 or z) is coupled to: bank K sits on stage K's
# outputs (spice/vco.spice: xvco.r1p/r1n, r2p/r2n, r3p/r3n, and the fourth stage's outp/outn).
proc ::avrin::vcoramp::bank_output {node} {
    if {![regexp {^xvco\.xb([1-4])\.x([pn])([0-3]|z)$} $node -> k side]} { error "bank_output: '$node' is not a node of the vco's cap banks" }
    return [expr {$k == 4 ? "out$side" : "xvco.r$k$side"}]
}

# The starts of bank nodes NODES from a run's waveforms W (their columns and their outputs', bank_output)
# and ring EDGES: each node where its capacitor holds the running ring's charge at the operating point's
# output level, start = mean(node) + output(t = 0) - mean(output), the means over the whole periods
# within T0 .. T1 (node_means), output(t = 0) the run's operating point. In the run above the starts of
# the 16 floating nodes lay within 6.03 to 6.20 mV; started there, the run's f came within 3e-5 of its
# value at 11 ns by 2 ns. A dict NODE -> V.
proc ::avrin::vcoramp::bank_starts {w edges t0 t1 nodes} {
    set outs [lsort -unique [lmap n $nodes {bank_output $n}]]
    set m [node_means $w $edges $t0 $t1 [concat $nodes $outs]]
    set start [dict create]
    foreach n $nodes {
        set o [bank_output $n]
        set v0 [::avrin::meas::num [lindex [dict get $w v($o)] 0] "bank_starts: v($o) at t = 0"]
        dict set start $n [expr {[dict get $m $n] + $v0 - [dict get $m $o]}]
    }
    return $start
}

# The means of the waveforms W's columns v(NODE), for each of NODES, over the whole ring periods between
# the first and the last of EDGES within T0 .. T1 (trapezoids on the samples): a dict NODE -> V. Errors:
# fewer than two edges there, a missing column.
proc ::avrin::vcoramp::node_means {w edges t0 t1 nodes} {
    set in {}
    foreach e $edges { if {$e >= $t0 && $e <= $t1} { lappend in $e } }
    if {[llength $in] < 2} { error "node_means: fewer than two ring edges within $t0 .. $t1 s" }
    set a [lindex $in 0]; set b [lindex $in end]
    set t [dict get $w time]
    set out [dict create]
    foreach node $nodes {
        if {![dict exists $w v($node)]} { error "node_means: the waveforms have no column v($node)" }
        set v [dict get $w v($node)]
        if {[llength $v] != [llength $t]} { error "node_means: v($node) and time differ in length" }
        set sum 0.0
        foreach t1_ [lrange $t 1 end] t0_ [lrange $t 0 end-1] v1 [lrange $v 1 end] v0 [lrange $v 0 end-1] {
            # the part of the trapezoid [t0_, t1_] within [a, b], the value interpolated at its ends
            set lo [expr {max($t0_, $a)}]; set hi [expr {min($t1_, $b)}]
            if {$hi <= $lo} continue
            set k [expr {($v1 - $v0) / ($t1_ - $t0_)}]
            set sum [expr {$sum + ($hi - $lo) * ($v0 + $k * (($lo + $hi) / 2.0 - $t0_))}]
        }
        dict set out $node [expr {$sum / ($b - $a)}]
    }
    return $out
}

# The plans' check of the start: the first hold (T_SETTLE) begins only once the clamp is released (T_CLAMP
# + T_EDGE), so that no hold reads the ring while the bench still holds vbn and vcm. WHO names the plan.
proc ::avrin::vcoramp::check_start {cfg who} {
    set v {}
    foreach k {T_SETTLE T_CLAMP T_EDGE} {
        if {[dict exists $cfg $k]} { set x [dict get $cfg $k] } else { variable $k; set x [set $k] }
        if {![string is double -strict $x]} { error "$who: $k '$x' is not a number" }
        lappend v $x
    }
    lassign $v ts tc te
    if {$ts < $tc + $te} { error "$who: the first hold (T_SETTLE $ts s) begins before the clamp on vbn and vcm is released ([expr {$tc + $te}] s)" }
}

# The divider's input stage as this bench loads the out_buffer with it: div2_tspc (xd2) clocked by CLK,
# its outputs q2 and q2b, and on q2 the counter's clock load C_CNT (F, times cscale) in place of the
# counter. The lines of a deck; the deck gives q2 and q2b their wire loads. The mismatch bench's ring
# deck loads its buffer with these same lines (::avrin::mmb::ring_deck).
proc ::avrin::vcoramp::divider_stage {clk c_cnt} {
    return [list "xd2 $clk q2 q2b vdd 0 div2_tspc" "ccnt q2 0 {$c_cnt*cscale}"]
}

# The settings as the dict CFG that the procedures below take, with the project's ROOT, the run folder
# DIR and the CORNER (::avrin::ng::env's dict).
proc ::avrin::vcoramp::settings {root dir corner} {
    set cfg [dict create root $root dir $dir corner $corner vdd [dict get $corner vdd]]
    foreach k {V_END PUSH R_PIN T_SETTLE N_HOLD N_PUSH HOLD_TOL N_RAMP T_RAMP T_TURN T_WAIT T_EDGE STEPS T_CAP Q_KICK T_KICK T_CLAMP T_SETTLE_COLD C_PIN RELTOL C_CNT} {
        variable $k
        dict set cfg $k [set $k]
    }
    return $cfg
}

# The plan of one band's hold and ramp run: event times (s) and the largest time step, from the planned
# frequencies: FLO, FHI at or below the band's own (a hold is long enough for N whole periods at them),
# FTOP at or above its highest (the step is a STEPS-th of its period). The run ends when the ramp is back
# at v_lo (`end`, its last time). (FMID is not used: the supply runs have plans of their own.)
proc ::avrin::vcoramp::plan {cfg flo fhi fmid ftop {steps 0}} {
    dict with cfg {}
    if {$steps} { error "plan: the supply steps are runs of their own now (plan_level, run_push)" }
    check_start $cfg plan
    # a window of (N + 1.5) periods holds N whole periods between its first and last edge at any phase
    set p [dict create tmax [expr {min($T_CAP, 1.0 / ($STEPS * $ftop))}]]
    set ramp [expr {max($T_RAMP, $N_RAMP / $flo)}]
    dict set p lo0  $T_SETTLE
    dict set p lo1  [expr {$T_SETTLE + ($N_HOLD + 1.5) / $flo}]
    dict set p up1  [expr {[dict get $p lo1] + $ramp}]
    dict set p hi0  [expr {[dict get $p up1] + $T_TURN}]
    dict set p hi1  [expr {[dict get $p hi0] + ($N_HOLD + 1.5) / $fhi}]
    dict set p dn1  [expr {[dict get $p hi1] + $ramp}]
    dict set p end  [dict get $p dn1]
    return $p
}

# The plan of one band's hold and step run: f_lo held at v_lo as in `plan`, then vctrl stepped to v_hi
# in T_EDGE, T_WAIT there, and f_hi over N_HOLD periods; the run ends there. FLO, FHI, FTOP as for plan.
# The ramp's points between the ends are not made (no figure reads them; the ends are held either way).
proc ::avrin::vcoramp::plan_step {cfg flo fhi ftop} {
    dict with cfg {}
    check_start $cfg plan_step
    set p [dict create tmax [expr {min($T_CAP, 1.0 / ($STEPS * $ftop))}]]
    dict set p lo0  $T_SETTLE
    dict set p lo1  [expr {$T_SETTLE + ($N_HOLD + 1.5) / $flo}]
    dict set p st1  [expr {[dict get $p lo1] + $T_EDGE}]
    dict set p hi0  [expr {[dict get $p st1] + $T_WAIT}]
    dict set p hi1  [expr {[dict get $p hi0] + ($N_HOLD + 1.5) / $fhi}]
    dict set p end  [dict get $p hi1]
    return $p
}

# The plan of a run at one supply level alone: vctrl at mid control (or at VC, V at nominal vdd: held
# vdd - VC below the supply) and vdd at -1 % (LEVEL lo) or +1 % (hi) from the start, so that the
# operating point has every slow node of the bias settled at that supply (a step of vdd inside a run
# reaches a slow node only later: docs/failures/vco-push-bias-filter.md); after T_SETTLE (the ring's
# start), f_mid_vlo or f_mid_vhi over N_PUSH periods. FMID at or below the band's frequency at that
# control, FTOP at or above it.
proc ::avrin::vcoramp::plan_level {cfg fmid ftop level {vc ""}} {
    dict with cfg {}
    if {$level ni {lo hi}} { error "plan_level: level '$level' is not lo or hi" }
    check_start $cfg plan_level
    set p [dict create tmax [expr {min($T_CAP, 1.0 / ($STEPS * $ftop))}] level $level]
    if {$vc ne ""} {
        if {![string is double -strict $vc] || $vc < $V_END || $vc > $vdd - $V_END} { error "plan_level: control '$vc' is not within $V_END .. [expr {$vdd - $V_END}] V" }
        dict set p vc $vc
    }
    dict set p v${level}0 $T_SETTLE
    dict set p v${level}1 [expr {$T_SETTLE + ($N_PUSH + 1.5) / $fmid}]
    dict set p end [dict get $p v${level}1]
    return $p
}

# The PWL points {t v ...} of the control source (vdd - vctrl) and of the supply for plan P.
proc ::avrin::vcoramp::sources {cfg p} {
    dict with cfg {}
    set v_lo $V_END
    set v_hi [expr {$vdd - $V_END}]
    set v_mid [expr {($v_lo + $v_hi) / 2}]
    if {[dict exists $p dn1]} {
        foreach k {lo1 up1 hi1 dn1} { set $k [dict get $p $k] }
        set vctl [list 0 [expr {$vdd - $v_lo}] $lo1 [expr {$vdd - $v_lo}] $up1 [expr {$vdd - $v_hi}] \
            $hi1 [expr {$vdd - $v_hi}] $dn1 [expr {$vdd - $v_lo}]]
        set vsup [list 0 $vdd $dn1 $vdd]
    } elseif {[dict exists $p st1]} {
        foreach k {lo1 st1 end} { set $k [dict get $p $k] }
        set vctl [list 0 [expr {$vdd - $v_lo}] $lo1 [expr {$vdd - $v_lo}] $st1 [expr {$vdd - $v_hi}] $end [expr {$vdd - $v_hi}]]
        set vsup [list 0 $vdd $end $vdd]
    } elseif {[dict exists $p level]} {
        # one supply level alone, from the start, at mid control or at the plan's control
        if {[dict exists $p vc]} { set v_mid [dict get $p vc] }
        set vctl [list 0 [expr {$vdd - $v_mid}] [dict get $p end] [expr {$vdd - $v_mid}]]
        set k [expr {[dict get $p level] eq "lo" ? (1 - $PUSH) : (1 + $PUSH)}]
        set vsup [list 0 [expr {$vdd * $k}] [dict get $p end] [expr {$vdd * $k}]]
    } else {
        error "sources: a plan with neither the ramp, the step nor a supply level"
    }
    return [list $vctl $vsup]
}

# The deck of band CODE on plan P, with the operating-point setting RSHUNT (run_shunted's argument,
# passed to op_options: no shunt in the run, or a node shunt in Ohm); it writes
# its waveforms to DATA: the ring's outputs, vctrl, vdd and the vco's own supply current, and the
# vectors of EXTRA after them (the model bench adds i(vctl), the control source's current). TITLE is
# the deck's first line after "* Avrin oscillator bench, CORNER: band CODE, " (default: the oscillator
# bench's).
namespace eval ::avrin::vcoramp { variable title0 "vctrl ramped up and down" }
proc ::avrin::vcoramp::deck {cfg code p data rshunt {title ""} {extra {}}} {
    variable title0
    if {$title eq ""} { set title $title0 }
    # a CFG made before RELTOL and C_PIN existed takes this file's values
    foreach k {RELTOL C_PIN} { if {![dict exists $cfg $k]} { dict set cfg $k [set ::avrin::vcoramp::$k] } }
    dict with cfg {}
    lassign [sources $cfg $p] vctl vsup
    set pwl {}
    foreach {name list} [list vctl $vctl vsup $vsup] {
        set pts {}
        foreach {t v} $list { lappend pts [format "%.6g %.6g" $t $v] }
        dict set pwl $name "PWL([join $pts { }])"
    }
    set lines [list "* Avrin oscillator bench, [dict get $corner corner]: band $code, $title" \
        ".include [dict get $corner header]" ".include [dict get $corner netlist]" \
        ".include $root/spice/vco.spice" \
        "* operating point: $rshunt (::avrin::fixture::op_options; the divider stage's dynamic nodes need a" \
        "* shunt to find one: docs/failures/vco-bench-op.md, docs/failures/node-shunt-current.md)" \
        [::avrin::fixture::op_options $rshunt] \
        "* Newton's and the time step's relative tolerance (RELTOL); the band and enable pins each damped by" \
        "* C_PIN to vss (docs/failures/vco-ff-cold-b01-step.md)" \
        ".options reltol=$RELTOL" \
        "vsup vdd 0 [dict get $pwl vsup]" \
        "* vctrl held to vdd, as the loop filter's capacitors hold it" \
        "vctl vdd vctrl [dict get $pwl vctl]" \
        "* static pins from vdd or 0 through the source resistance" \
        "ren vdd en {$R_PIN*rscale}" "cwen en 0 {cwire}" "cpen en 0 $C_PIN"]
    foreach i {0 1 2 3} bit [::avrin::fixture::code_bits $code 4] {
        lappend lines [expr {$bit ? "rb$i vdd b$i {$R_PIN*rscale}" : "rb$i b$i 0 {$R_PIN*rscale}"}] "cwb$i b$i 0 {cwire}" "cpb$i b$i 0 $C_PIN"
    }
    lappend lines \
        "xbias en vbn vbp vmid vcm vdd 0 bias_cgm" \
        "* the vco on a supply of its own (the same voltage), so that its current can be read" \
        "vring vdd vring 0" \
        "xvco vctrl b0 b1 b2 b3 vbn vcm outp outn vring 0 vco" \
        "* the divider's buffer and the divider's input stage; its output carries the counter's clock load" \
        "xbd outp outn divclk vbn vdd 0 out_buffer" \
        {*}[divider_stage divclk $C_CNT] \
        "* wire loads of the nets local to this bench" \
        "cw1 vbn 0 {cwire}" "cw2 vbp 0 {cwire}" "cw3 vmid 0 {cwire}" "cw4 outp 0 {cwire}" "cw5 outn 0 {cwire}" \
        "cw6 divclk 0 {cwire}" "cw7 q2 0 {cwire}" "cw8 q2b 0 {cwire}" "cw9 vctrl 0 {cwire}" "cw10 vcm 0 {cwire}" \
        {*}[warm_start $cfg] \
        [format ".tran %g %g 0 %g" [dict get $p tmax] [dict get $p end] [dict get $p tmax]] \
        ".control" "set wr_singlescale" "set wr_vecnames" "set numdgt=15" "run" \
        "wrdata $data [join [concat {v(outp) v(outn) v(vctrl) v(vdd) i(vring)} $extra] { }]" ".endc" ".end"
    return [join $lines \n]
}

# Run the deck of band CODE on plan P as DIR/NAME.sp (run_shunted: the operating point without a node
# shunt in the run, then its fallbacks; with SETTING, that one try of run_shunted's alone, which fails
# with error code AVRIN OP where its operating point fails); returns the waveforms (read_wrdata, rows of
# rising time), checked for the columns of the deck and EXTRA and for a run that reached the plan's end.
# The try that served (free, or a node shunt in Ohm: ::avrin::fixture::served) is left in `used`.
namespace eval ::avrin::vcoramp { variable used "" }
proc ::avrin::vcoramp::simulate {cfg code p name {title ""} {extra {}} {setting ""}} {
    variable title0
    variable used
    if {$title eq ""} { set title $title0 }
    set dir [dict get $cfg dir]
    set data [file join $dir $name.txt]
    file delete -force $data
    set used ""
    set make [list apply {{cfg code p data title extra rshunt} { ::avrin::vcoramp::deck $cfg $code $p $data $rshunt $title $extra }} \
        $cfg $code $p $data $title $extra]
    if {$setting eq ""} {
        ::avrin::fixture::run_shunted $dir $name $make
    } else {
        ::avrin::fixture::run_shunted $dir $name $make {} ::avrin::ng::run [list $setting]
    }
    set used $::avrin::fixture::served
    if {![file readable $data]} { error "$name wrote no waveforms ($data)" }
    set w [::avrin::meas::rising_rows [::avrin::meas::read_wrdata $data]]
    foreach key [concat {time v(outp) v(outn) v(vctrl) v(vdd) i(vring)} $extra] {
        if {![dict exists $w $key]} { error "$name: $data has no column $key" }
    }
    set t [dict get $w time]
    if {[lindex $t end] < 0.999 * [dict get $p end]} { error "$name: the run stopped at [lindex $t end] s, before [dict get $p end] s" }
    return $w
}

# The rising zero crossings of outp - outn in the waveforms W.
proc ::avrin::vcoramp::ring_edges {w} {
    set diff {}
    foreach a [dict get $w v(outp)] b [dict get $w v(outn)] { lappend diff [expr {$a - $b}] }
    return [::avrin::meas::edges [dict get $w time] $diff 0 rise]
}

# The ramp's passes, each as the points of the periods wholly within it: {up down}, POINTS a list of
# {t x c} a period (period_points' form, x the frequency or any other figure of the period).
proc ::avrin::vcoramp::passes {p edges points} {
    set up {}; set down {}
    foreach a [lrange $edges 0 end-1] e [lrange $edges 1 end] q $points {
        if {$a >= [dict get $p lo1] && $e <= [dict get $p up1]} { lappend up $q }
        if {$a >= [dict get $p hi1] && $e <= [dict get $p dn1]} { lappend down $q }
    }
    return [list $up $down]
}

# The average of the two passes at every point of either: the up pass's controls with the down pass
# between its points, and the down pass's with the up pass's (its half difference turned to up - down).
proc ::avrin::vcoramp::both_ways {up down} {
    set curve [::avrin::meas::pass_average $up $down]
    foreach q [::avrin::meas::pass_average $down $up] {
        lassign $q c f d
        lappend curve [list $c $f [expr {-$d}]]
    }
    return [lsort -real -unique -index 0 $curve]
}

# One run of band CODE on plan P, measured. Returns a dict: band (band v_lo v_hi, and f_lo f_hi where the
# plan has the ramp or the step, f_mid_vlo or f_mid_vhi where it is a supply level), curve (the averaged
# ramp, {c f d} a point; only where the plan has the ramp), checks (each hold's drift; with the ramp,
# its lag and points), setting (the try that served: free, or a node shunt in Ohm), waves and edges. NAME names the
# run's files; TITLE and EXTRA as for deck (EXTRA's columns are in `waves`, for the caller's figures);
# SETTING as for simulate.
proc ::avrin::vcoramp::run_band {cfg code p name {title ""} {extra {}} {setting ""}} {
    dict with cfg {}
    set w [simulate $cfg $code $p $name $title $extra $setting]
    set used $::avrin::vcoramp::used
    set t [dict get $w time]
    set edges [ring_edges $w]
    set b [dict create band $code v_lo $V_END v_hi [expr {$vdd - $V_END}]]
    set checks {}
    set holds {}
    if {[dict exists $p lo1]} { lappend holds f_lo lo0 lo1 $N_HOLD f_hi hi0 hi1 $N_HOLD }
    if {[dict exists $p vlo1]} { lappend holds f_mid_vlo vlo0 vlo1 $N_PUSH }
    if {[dict exists $p vhi1]} { lappend holds f_mid_vhi vhi0 vhi1 $N_PUSH }
    foreach {key t0 t1 n} $holds {
        set t0 [dict get $p $t0]; set t1 [dict get $p $t1]
        if {[catch {::avrin::meas::hold_hz $edges $t0 $t1 $n $HOLD_TOL} f]} { error "$name, $key: $f" }
        dict set b $key $f
        dict set checks drift_$key [::avrin::meas::hold_drift $edges $t0 $t1]
    }
    set r [dict create waves $w edges $edges setting $used]
    if {[dict exists $p dn1]} {
        set pts [::avrin::meas::period_points $edges $t [dict get $w v(vctrl)]]
        dict set r curve [both_ways {*}[passes $p $edges $pts]]
    }
    if {[dict exists $r curve]} {
        # the ramp's lag (the passes' half difference, of f) and its count of points
        set curve [dict get $r curve]
        set lag 0.0
        foreach q $curve { set lag [expr {max($lag, abs([lindex $q 2]) / [lindex $q 1])}] }
        dict set checks lag $lag
        dict set checks points [llength $curve]
    }
    dict set r band $b
    dict set r checks $checks
    return $r
}

# The supply holds of band CODE at mid control, or at VC (V at nominal vdd; held vdd - VC below the
# supply, as the loop filter holds it), each in a run of its own at its own level (plan_level):
# f_mid_vlo, f_mid_vhi, f_mid (their mean: the control's frequency at nominal vdd to second order), ivco
# (the vco's own supply current, the mean of the two holds', A), checks (each hold's drift) and setting
# (the try that served both runs: free, or a node shunt in Ohm). NAME names the runs' files (NAME_vlo, NAME_vhi); TITLE is added to
# their first lines.
# One setting for both runs: the pushing is their difference, and a shunt's current that differs between
# them is read as pushing. Each try of the fixture's (::avrin::fixture::tries in its order: free, no
# shunt in the run, then the node shunts) is given to both runs in turn (run_shunted with that try
# alone); a run whose operating point fails there (error code AVRIN OP) sends the pair on to the next
# (at ss_hot, with shunts in the runs, band 1's -1 % run served at 1e10 Ohm alone of 1e9 and 1e10, its
# +1 % run at 1e9 alone: docs/failures/vco-pair-shunt.md); none that serves both is an error. This is
# ::avrin::fixture::run_group's rule, made here on the runs' own measurement.
proc ::avrin::vcoramp::run_push {cfg code fmid ftop name {title "mid control"} {vc ""}} {
    set one [list apply {{cfg code fmid ftop name title vc level setting} {
        set p [::avrin::vcoramp::plan_level $cfg $fmid $ftop $level $vc]
        set pct [expr {$level eq "lo" ? "-1" : "+1"}]
        set r [::avrin::vcoramp::run_band $cfg $code $p ${name}_v$level "$title, vdd $pct % from the start" {} $setting]
        dict set r plan $p
        return $r
    }} $cfg $code $fmid $ftop $name $title $vc]
    set setting ""
    set last ""
    foreach try $::avrin::fixture::tries {
        set ok 1
        foreach level {lo hi} {
            if {[catch {{*}$one $level $try} r opts]} {
                # a failed operating point under this try; any other failure is raised
                if {[dict get $opts -errorcode] ne {AVRIN OP}} { return -options $opts $r }
                puts stderr "$r; the pair goes on to the next try"
                set ok 0; set last $r
                break
            }
            set runs($level) $r
        }
        if {$ok} { set setting $try; break }
    }
    if {$setting eq ""} { error "${name}: no one try of $::avrin::fixture::tries served both runs of the pair: $last" }
    set out [dict create checks {} setting $setting]
    set amps {}
    foreach level {lo hi} {
        set r $runs($level)
        set p [dict get $r plan]
        dict set out f_mid_v$level [dict get $r band f_mid_v$level]
        dict set out checks drift_f_mid_v$level [dict get $r checks drift_f_mid_v$level]
        set w [dict get $r waves]
        set t [dict get $w time]
        lappend amps [::avrin::meas::mean_power $t [dict get $w i(vring)] 1.0 [dict get $p v${level}0] \
            [expr {min([dict get $p v${level}1], [lindex $t end])}]]
    }
    dict set out f_mid [expr {([dict get $out f_mid_vlo] + [dict get $out f_mid_vhi]) / 2}]
    dict set out ivco [expr {([lindex $amps 0] + [lindex $amps 1]) / 2e3}]
    return $out
}

# One correction of a lock point's control from the run made there: VC the control run, F the frequency
# measured there (the supply pair's mean, Hz), FTARGET the target, SLOPE the band's df/dvctrl at VC
# (lock_point's parabola slope, Hz/V, positive), V_LO .. V_HI the band's control range. Returns the
# control VC - (F - FTARGET) / SLOPE, the Newton step on the measured curve with the parabola's slope
# (the parabola through a band's three points can miss the curve by some mV near the range's end:
# ff_cold's N = 10 in band 0 ran 1.18 % below the target at the parabola's 0.306 V, the curve's own
# root near 0.326 V). An error: a slope that is not positive, a garbled number, a control outside the
# band's range.
proc ::avrin::vcoramp::lock_correct {vc f ftarget slope v_lo v_hi} {
    foreach {x what} [list $vc control $f frequency $ftarget target $slope slope $v_lo v_lo $v_hi v_hi] {
        ::avrin::meas::num $x "lock_correct: $what"
    }
    if {!($slope > 0)} { error "lock_correct: slope $slope Hz/V is not positive" }
    if {!($f > 0) || !($ftarget > 0)} { error "lock_correct: frequency $f or target $ftarget is not positive" }
    set v2 [expr {$vc - ($f - $ftarget) / double($slope)}]
    if {$v2 < $v_lo || $v2 > $v_hi} {
        error [format "lock_correct: the corrected control %.4f V is outside the band's range %g .. %g V" $v2 $v_lo $v_hi]
    }
    return $v2
}

# ---- The loop's lock points on the bands' held points ----
# The band and control of a ratio's lock point at this corner, by the logic's rule (benches/lib/
# fixture.tcl, band_choice, with the numbers of rtl/avrin_params.svh): BANDS as vco_figures takes them
# (band v_lo v_hi f_lo f_mid f_hi, f_mid at (v_lo + v_hi) / 2, nominal vdd), each band's curve the
# parabola through its three points (::avrin::meas::parabola_hz). A code's count is the logic's,
# C = floor(W f / FTARGET) (search_count), f that code's curve at VMID (the bias's vmid, where hold ties
# vctrl); PARAMS as read_params gives. The control is where the chosen band's parabola reaches FTARGET
# (parabola_root, on its rising part). Returns band_choice's dict with vctrl (V at nominal vdd), slope
# (the parabola's df/dvctrl there, Hz/V) and f_vmid (the chosen band's curve at vmid, Hz). An error:
# calibration failed (band_choice), a control outside the band's range v_lo .. v_hi (the loop can't
# hold the target there), a band missing, given twice or garbled, a vmid outside the control range.
# CHOICE (optional): band_choice's dict made already on other counts (the oscillator bench's: the
# fixture's held runs at vmid, as the loop bench's search counts, ::avrin::fixture::band_search_targets);
# then its band is the one taken, and the parabolas give only the control.
proc ::avrin::vcoramp::lock_point {bands vmid ftarget params {choice ""}} {
    set curves [dict create]
    foreach b $bands {
        if {[catch {dict size $b}]} { error "lock_point: a band is not a dict: '$b'" }
        foreach k {band v_lo v_hi f_lo f_mid f_hi} { if {![dict exists $b $k]} { error "lock_point: band '$b' has no key $k" } }
        set c [dict get $b band]
        if {![string is integer -strict $c] || $c < 0 || $c > 15 || [dict exists $curves $c]} { error "lock_point: band code '$c' is not one of 0..15 once each" }
        foreach k {v_lo v_hi f_lo f_mid f_hi} {
            set x [::avrin::meas::num [dict get $b $k] "lock_point: band $c's $k"]
            if {[string match f_* $k] && !($x > 0)} { error "lock_point: band $c: $k = $x is not positive" }
        }
        set v_lo [dict get $b v_lo]; set v_hi [dict get $b v_hi]
        dict set curves $c [list [list $v_lo [expr {($v_lo + $v_hi) / 2.0}] $v_hi] [list [dict get $b f_lo] [dict get $b f_mid] [dict get $b f_hi]]]
    }
    for {set c 0} {$c < 16} {incr c} { if {![dict exists $curves $c]} { error "lock_point: no band $c" } }
    set w [dict get $params SEARCH_WINDOW]
    set count [list apply {{curves vmid ftarget w code} {
        lassign [dict get $curves $code] v f
        return [::avrin::fixture::search_count [::avrin::meas::parabola_hz $v $f $vmid] $ftarget $w]
    }} $curves $vmid $ftarget $w]
    if {$choice eq ""} {
        set choice [::avrin::fixture::band_choice $count $params]
    } else {
        if {[catch {dict get $choice band} band] || ![string is integer -strict $band] || $band < 0 || $band > 15} {
            error "lock_point: the choice given has no band of 0..15: '$choice'"
        }
        # vmid must still lie within the curves (the parabola at vmid is f_vmid)
        {*}$count $band
    }
    set band [dict get $choice band]
    lassign [dict get $curves $band] v f
    lassign [::avrin::fixture::parabola_root $v $f $ftarget] vc slope
    if {$vc < [lindex $v 0] || $vc > [lindex $v 2]} {
        error [format "lock_point: band %d reaches %.6g Hz only at %.4f V, outside its control range %g .. %g V" $band $ftarget $vc [lindex $v 0] [lindex $v 2]]
    }
    return [dict merge $choice [dict create vctrl $vc slope $slope f_vmid [::avrin::meas::parabola_hz $v $f $vmid]]]
}
