# The mismatch bench's decks and measurements (benches/mismatch.tcl sources this after ngspice.tcl,
# measure.tcl, fixture.tcl, pll_run.tcl and mismatch.tcl). The decks and their reasons are in the
# bench's header; this file holds what the bench writes and reads:
#
#   ::avrin::mmb::static_deck CORNER VLOCK TITLE RSHUNT   -> the balance deck (PFD, pump, bias, reference
#                                                         path, divider), the reference held low
#   ::avrin::mmb::icp_deck CORNER VLOCK TITLE RSHUNT      -> the pump's DC currents deck
#   ::avrin::mmb::ring_deck CORNER BAND VLOCK TITLE RSHUNT -> the fixture's oscillator deck, its divider
#                                                         cut to the oscillator bench's input stage
#   ::avrin::mmb::ref_pwl EDGES VDD                       -> the reference source's PWL points
#   ::avrin::mmb::charge TIMES CURRENTS T0 T1            -> the integral of CURRENTS over T0..T1, C
#   ::avrin::mmb::cycle_points WAVE VDD TREF PLANNED     -> {offset charge} of each planned cycle
#   ::avrin::mmb::zero_offset POINTS ?EXTRAPOLATE?        -> {zero slope bracketed}: where the charge is 0
#   ::avrin::mmb::ring_verdict TIMES VDIFF DIVCLK VDD T_FROM N -> {stops 0|1 why ... f_hz amp_ratio}
#   ::avrin::mmb::worst_abs FIGURES                       -> {value seed}: the largest |figure| of a dict
#   ::avrin::mmb::icp_dev NOMINAL SEEDS                   -> {pct seed dir}: the worst pump deviation
#   ::avrin::mmb::parse_figures TEXT REQUIRED             -> dict of a seed's "name = number" lines
#   ::avrin::mmb::shunt_conductance I_R1 I_R2 R1 R2      -> G: the node shunts' conductance on the held pin
#   ::avrin::mmb::shunt_share G OPTIONS                   -> G/R at a deck's options line (0 with no shunt)
#   ::avrin::mmb::nodeset_lines LOG SKIP                  -> .nodeset lines of a log's initial solution
#   ::avrin::mmb::op_only TEXT                            -> the deck cut to its operating point
#   ::avrin::mmb::shunt_ohm SETTING                       -> a run's node shunt in Ohm (0: none in the run)
namespace eval ::avrin::mmb {
    # ---- every number of the bench's decks and decisions (the reasons: benches/mismatch.tcl) ----
    variable SIGMA      0.015        ;# threshold offset, one draw a transistor instance, V
    variable SEEDS      {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20}
    variable CLK_EDGE   20e-12       ;# the divider's clock source: 0 to vdd in this, s
    variable STAGE1     60e-12       ;# the first two measured cycles: offsets -STAGE1 and +STAGE1, s
    variable STAGE2     8e-12        ;# then pairs: the last estimate -STAGE2 and +STAGE2, s
    variable STAGES     4            ;# stages at most (the first, then pairs until two bracket zero)
    variable SHUNT_REF  {1e9 1e10}   ;# the two node shunts of the pump deck's shunt measure, Ohm
    # the figures every seed's process must print
    variable REQUIRED   {static_phase_ps static_slope_ua icp_up_ua icp_dn_ua shunt_na shunt_icp_na ring_stops
                         icp_shunt_ohm static_shunt_ohm ring_shunt_ohm cpu_icp_s cpu_static_s cpu_ring_s cpu_own_s cpu_s}
    variable PATH_GUESS 45e-12       ;# the reference path's delay assumed in placing the edges, s
    variable DIV_START  1            ;# balance deck: the counter's state at t = 0 (.ic; 1 is its terminal state)
    variable FB_FIRST   0.32e-9      ;# balance deck: fb's first rising edge from the divider's start, s
    variable FB_TOL     0.1e-9       ;# ... where it must be found, within this, s
    variable FIRST_LOOK 3e-9         ;# the first look for the divided clock's edge, s; then every LOOK
    variable LOOK       2e-9
    variable RING_N     8            ;# ring: the last RING_N divided-clock periods against the RING_N before
    variable RING_AMP   0.95         ;# ring: the last periods' amplitude at least this share of the ones before
    variable RING_F     0.01         ;# ring: their mean period within this share of the ones before
    variable RING_SWING 0.8          ;# ring: the divider's clock within (1-RING_SWING) vdd of each rail
    variable RING_AFTER 6e-9         ;# ring: the run ends this long after the fixture's T_RING, s
}

# ---- decks ----------------------------------------------------------------------------------------

# The reference source's PWL points for rising edges at EDGES (s, at the source), each high for half
# a reference period (the global tref), with pll_run.tcl's EDGE ramps; low before the first edge.
proc ::avrin::mmb::ref_pwl {edges vdd} {
    global EDGE tref
    set pwl [list 0 0]
    set last 0.0
    foreach t $edges {
        if {![string is double -strict $t] || $t - $EDGE / 1.6 <= $last} { error "ref_pwl: edge '$t' does not follow the last point ($last)" }
        set tf [expr {$t + $tref / 2.0}]
        lappend pwl [expr {$t - $EDGE / 1.6}] 0 [expr {$t + $EDGE / 1.6}] $vdd
        lappend pwl [expr {$tf - $EDGE / 1.6}] $vdd [expr {$tf + $EDGE / 1.6}] 0
        set last [expr {$tf + $EDGE / 1.6}]
    }
    return $pwl
}

# The lines that every deck of the bench starts with: title, the corner's header and netlist, the
# options line of run_shunted's try, the supplies and the bias (first, so that the bias's transistors
# take the same draws in every deck of a seed: mismatch.tcl draws in the order the instances come).
proc ::avrin::mmb::head {corner title rshunt includes} {
    set lines [list $title ".include [dict get $corner header]" ".include [dict get $corner netlist]" \
        {*}$includes [::avrin::fixture::op_options $rshunt] \
        "vpll vdd 0 {vdd}" "vbench vdd_b 0 {vdd}" \
        [::avrin::fixture::tie en 1 vdd_b] "xbias en vbn vbp vmid vcm vdd 0 bias_cgm" \
        "cw_vbn vbn 0 {cwire}" "cw_vbp vbp 0 {cwire}" "cw_vmid vmid 0 {cwire}"]
    return $lines
}

# The pump after the bias (the second instance of every deck that has it), its output pin icp held at
# VLOCK through vmeas, whose current i(vmeas) is what the pin delivers (positive: up, into the filter).
# vout holds the node from vdd, as the loop filter's capacitors do.
proc ::avrin::mmb::pump_lines {vlock} {
    return [list "xcp up upb dn dnb vbn vbp icp vdd 0 charge_pump" \
        "vmeas icp icp_h 0" "vout vdd icp_h {vdd-$vlock}" "cw_icp icp 0 {cwire}"]
}

# The balance deck: bias, pump (held at VLOCK), the PFD with clr low, the loop bench's reference path
# (edge source, RSRC, CSRC, BUFx2, BUFx4, on the bench's supply) into ref, and the divider at M = 8 from
# an ideal 4 GHz clock into fb, with the PLL's loads on fb and wide (INVx1 to the logic, cwire). The
# divider starts by .ic (div_start_ic: fb's first rising edge at FB_FIRST), the reference source with
# one edge on it (start_edge: an ordinary first PFD cycle), then low; the bench alters its PWL once it
# has seen the divided clock's edge.
proc ::avrin::mmb::static_deck {corner vlock title rshunt} {
    global root RSRC CSRC TMAX FREF M
    variable CLK_EDGE
    variable DIV_START
    set vdd [dict get $corner vdd]
    set fclk [expr {2 * $M * $FREF}]
    set lines [head $corner $title $rshunt [list ".include $root/spice/divider.spice"]]
    lappend lines {*}[pump_lines $vlock] \
        "xpfd ref fb clr up upb dn dnb wide vdd 0 pfd" [::avrin::fixture::tie clr 0 vdd_b] \
        "cw_up up 0 {cwire}" "cw_upb upb 0 {cwire}" "cw_dn dn 0 {cwire}" "cw_dnb dnb 0 {cwire}" \
        "* reference: an edge source, its source resistance and wire, two kit buffers (the loop bench's)" \
        "vref ref_src 0 PWL([join [ref_pwl [list [start_edge]] $vdd] { }])" "rref ref_src ref_a $RSRC" "csrc ref_a 0 {$CSRC*cscale}" \
        "xrefb1 0 vdd_b ref_a ref_b BUFx2_ASAP7_75t_R" "xrefb2 0 vdd_b ref_b ref BUFx4_ASAP7_75t_R" \
        "cw_ref_a ref_a 0 {cwire}" "cw_ref_b ref_b 0 {cwire}" "cw_ref ref 0 {cwire}" \
        "* the divider from an ideal clock at N x 250 MHz: fb is the divider's own edge" \
        "vclk divclk 0 PULSE(0 {vdd} 0 $CLK_EDGE $CLK_EDGE [expr {0.5 / $fclk - $CLK_EDGE}] [expr {1.0 / $fclk}])"
    foreach name {m0 m1 m2 m3} bit [::avrin::fixture::code_bits $M 4] { lappend lines [::avrin::fixture::tie $name $bit vdd_b] }
    lappend lines "xdiv divclk m0 m1 m2 m3 fb vdd 0 divider" \
        "xfbl 0 vdd_b fb fb_logic INVx1_ASAP7_75t_R" "xwidel 0 vdd_b wide wide_logic INVx1_ASAP7_75t_R" \
        "cw_divclk divclk 0 {cwire}" "cw_fb fb 0 {cwire}" "cw_wide wide 0 {cwire}" \
        "cw_fbl fb_logic 0 {cwire}" "cw_widel wide_logic 0 {cwire}" \
        ".nodeset v(ref_a)=0 v(ref_b)=0 v(ref)=0" \
        {*}[div_start_ic xdiv $DIV_START] \
        ".tran 1p 100n 0 $TMAX" ".end"
    return [join $lines \n]
}

# The reference source's first edge in the balance deck (s, at the source): on fb's first edge
# (FB_FIRST) less the path's delay (PATH_GUESS), so that the PFD's first cycle is an ordinary one.
proc ::avrin::mmb::start_edge {} {
    variable FB_FIRST
    variable PATH_GUESS
    return [expr {$FB_FIRST - $PATH_GUESS}]
}

# The .ic lines that start the divider (the instance PATH of spice/divider.spice) at a known state:
# its div2_tspc (PATH.x1) with q2 high (s3 low, a high: the state that its clock's low level holds),
# and its div_counter (PATH.x2) in STATE (0 to 15) with its retiming flip-flop r low (out low): the
# four state flip-flops' nodes c0..c3, their complements and the slaves' input nodes (as the counter's
# own bench sets them, cells/div_counter.md, start-up), r, rb and f4_sa alike, and each master's three
# nodes at its flip-flop's value (with q2 high the slaves are open and the masters hold). Why so: from
# its operating point's own state 0 the counter counts 15 states down before its first terminal state,
# and fb's first rising edge came at 7.82 ns of the balance run (nominal, 2773d31, build/w_h4/r2), two
# reference periods of waiting; from state 1, its terminal state, with r low, it comes on q2's first
# rising edge (0.32 ns). Each part was needed: with the slaves alone set, the masters fought them
# (seed 8's finding run: source stepping failed); with the state flip-flops alone set, r came out high
# (the nominal: fb's first rising edge a divided period later); with q2 left to its operating point,
# which leakage decides where the clock is low, seed 3's q2 came out low, the masters took the next
# state at once and fb gave a 0.5 V runt at 0.07 ns. Refused: a state that is not an integer 0 to 15.
proc ::avrin::mmb::div_start_ic {path state} {
    if {![string is integer -strict $state] || $state < 0 || $state > 15} { error "mmb: div_start_ic: state '$state' is not an integer 0 to 15" }
    set lines [list ".ic v($path.x1.s3)=0 v($path.x1.a)={vdd} v($path.q2)={vdd} v($path.q2b)=0"]
    foreach i {0 1 2 3 4} {
        # flip-flop i: its output q (c_i, or r), its complement, the slave's input, the master's nodes
        if {$i < 4} { set b [expr {($state >> $i) & 1}]; set q c$i; set qb c${i}b } else { set b 0; set q r; set qb rb }
        set nb [expr {1 - $b}]
        set c $path.x2
        lappend lines ".ic v($c.$q)={$b*vdd} v($c.$qb)={$nb*vdd} v($c.f${i}_sa)={$nb*vdd}" \
            ".ic v($c.f${i}_ma)={$b*vdd} v($c.f${i}_mb)={$nb*vdd} v($c.f${i}_mf)={$b*vdd}"
    }
    return $lines
}

# The pump's DC currents: bias and pump, the pin held at VLOCK, up, upb, dn, dnb from sources. The
# .control section runs five operating points: both switches off (the pin's leakage), up held on, dn
# held on (these three at the deck's own setting), then both off with node shunts of SHUNT_REF's two
# values, for the conductance that the shunts put on the held pin (shunt_conductance).
proc ::avrin::mmb::icp_deck {corner vlock title rshunt} {
    variable SHUNT_REF
    set vdd [dict get $corner vdd]
    set lines [head $corner $title $rshunt {}]
    lappend lines {*}[pump_lines $vlock] \
        "vup up 0 dc 0" "vupb upb 0 dc $vdd" "vdn dn 0 dc 0" "vdnb dnb 0 dc $vdd" \
        ".control" \
        "op" "let icp_off_a = i(vmeas)" "print icp_off_a" \
        "alter vup dc = $vdd" "alter vupb dc = 0" \
        "op" "let icp_up_a = i(vmeas)" "print icp_up_a" \
        "alter vup dc = 0" "alter vupb dc = $vdd" "alter vdn dc = $vdd" "alter vdnb dc = 0" \
        "op" "let icp_dn_a = -i(vmeas)" "print icp_dn_a" \
        "alter vdn dc = 0" "alter vdnb dc = $vdd"
    foreach r $SHUNT_REF k {1 2} {
        lappend lines "option rshunt=$r" "op" "let icp_off_r${k}_a = i(vmeas)" "print icp_off_r${k}_a"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# The oscillator deck of the fixture (::avrin::fixture::oscillator_deck: vco, bias, both out_buffers,
# the divider, the clock root; vctrl held at VLOCK from vdd; band BAND; the ring kicked by its .ic), with
# its divider cut to the oscillator bench's load on the buffer (::avrin::vcoramp::divider_stage: the
# div2_tspc with the counter's clock load on its q2, and the wire loads that the divider puts on q2 and
# q2b): the counter, two stages behind the buffer, was 166 of the deck's 798 transistor instances and
# its ratio pins and fb have nothing to do here (the verdict reads the ring and the buffer's output,
# divclk; the oscillator bench's check of that cut: benches/lib/vco_ramp.tcl, C_CNT). The deck is run
# without its frequency measures until the divider's clock has 2 RING_N + 2 rising edges after T_RING
# (autostop on the measure ring_enough, which a ring that stops fails: that run goes whole, to T_RING +
# RING_AFTER), writing v(outp), v(outn) and v(divclk) to ring.dat in the run's folder. The .control
# section ends with quit: a batch run with a measure runs the analysis again after the .control section
# (ngspice 45: the nominal's ring run went twice, 115.6 s of analysis for one record).
proc ::avrin::mmb::ring_deck {corner band vlock title rshunt} {
    variable RING_AFTER
    variable RING_N
    set text [::avrin::fixture::oscillator_deck $corner $band $vlock $rshunt]
    set lines [list $title]
    set t_ring [format %.6g $::avrin::fixture::T_RING]
    set cut 0
    foreach line [lrange [split $text \n] 1 end] {
        if {[regexp -nocase {^\s*\.(meas|end\s*$)} $line] || [regexp -nocase {^\s*\.options\s+autostop\s*$} $line]} continue
        # the divider: its instance becomes the input stage, its ratio pins' ties and fb's wire go
        if {[regexp -nocase {^xdiv\s+divclk\s+m0\s+m1\s+m2\s+m3\s+fb\s+vdd\s+0\s+divider\s*$} $line]} {
            lappend lines "* the divider's input stage alone, as the oscillator bench loads its buffer" \
                {*}[::avrin::vcoramp::divider_stage divclk $::avrin::vcoramp::C_CNT] "cw_q2 q2 0 {cwire}" "cw_q2b q2b 0 {cwire}"
            incr cut
            continue
        }
        if {[regexp -nocase {^rtie_m[0-3]\s} $line] || [regexp -nocase {^cw\d+\s+fb\s+0\s} $line]} continue
        if {[regexp -nocase {^\*.*(autostop|its measures are done|a third less)} $line]} continue
        if {[regexp -nocase {^\s*\.tran\s+(\S+)\s+(\S+)\s+(.*)$} $line -> step stop rest]} {
            set line ".tran $step [format %.6g [expr {$::avrin::fixture::T_RING + $RING_AFTER}]] $rest"
            lappend lines "* the run ends once the divider's clock has [expr {2 * $RING_N + 2}] rising edges after T_RING (the verdict's" \
                "* [expr {2 * $RING_N + 1}] and one period more), else at its end; a ring that stops runs whole" \
                ".options autostop" \
                ".meas tran ring_enough when v(divclk)={vdd/2} rise=[expr {2 * $RING_N + 2}] from=$t_ring"
        }
        lappend lines $line
    }
    if {$cut != 1} { error "mmb: ring_deck: the fixture's deck has $cut divider instances (xdiv divclk m0 m1 m2 m3 fb vdd 0 divider), not one" }
    set data [file join [dict get $corner dir] ring.dat]
    lappend lines ".control" "run" "set wr_singlescale" "set wr_vecnames" "option numdgt=12" \
        "wrdata $data v(outp) v(outn) v(divclk)" "quit" ".endc" ".end"
    return [join $lines \n]
}

# ---- measurements ---------------------------------------------------------------------------------

# The integral of CURRENTS (A) over T0..T1 (s) by the trapezoidal rule on the samples at TIMES (the
# simulator's own points), the ends interpolated: C. Refused: lists of unequal length or under 2, a
# time that does not rise, a value that is not a finite number, a window outside the samples.
proc ::avrin::mmb::charge {times currents t0 t1} {
    if {[catch {llength $times} n] || [catch {llength $currents} nc] || $n != $nc || $n < 2} {
        error "mmb: charge needs times and currents of equal length, at least 2"
    }
    foreach x [list $t0 $t1] { if {![string is double -strict $x]} { error "mmb: charge: window end '$x' is not a number" } }
    if {!($t1 > $t0)} { error "mmb: charge: window $t0 .. $t1 is empty" }
    if {$t0 < [lindex $times 0] || $t1 > [lindex $times end]} { error "mmb: charge: window $t0 .. $t1 lies outside the record [lindex $times 0] .. [lindex $times end]" }
    set q 0.0
    set tp ""; set ip ""
    foreach t $times i $currents {
        if {![string is double -strict $t] || ![string is double -strict $i] || !($i > -Inf && $i < Inf)} {
            error "mmb: charge: sample '$t' '$i' is not a finite number"
        }
        if {$tp ne "" && !($t > $tp)} { error "mmb: charge: time does not rise at $t" }
        if {$tp ne "" && $t > $t0 && $tp < $t1} {
            # the part of the segment tp..t inside t0..t1, its ends interpolated
            set a [expr {max($tp, $t0)}]; set b [expr {min($t, $t1)}]
            set ia [expr {$ip + ($i - $ip) * ($a - $tp) / ($t - $tp)}]
            set ib [expr {$ip + ($i - $ip) * ($b - $tp) / ($t - $tp)}]
            set q [expr {$q + 0.5 * ($ia + $ib) * ($b - $a)}]
        }
        set tp $t; set ip $i
    }
    return $q
}

# The measured cycles of the balance run: WAVE a read_wrdata dict with time, v(ref), v(fb), i(vmeas);
# PLANNED the divided clock's rising edges (s) of the cycles to measure. For each: the divided edge
# and the reference edge (rising, vdd/2, at the PFD's inputs) each the only one within a quarter
# period of the planned edge, offset = t_fb - t_ref (positive: fb lags, the up pulse the longer), and
# the charge that the pump's pin delivers over the reference period centred on the divided edge.
# Returns a list of {offset charge}. A cycle whose edges are missing or doubled is an error.
proc ::avrin::mmb::cycle_points {wave vdd tref planned} {
    foreach key {time v(ref) v(fb) i(vmeas)} { if {![dict exists $wave $key]} { error "mmb: the balance record has no $key" } }
    set time [dict get $wave time]
    set ref [::avrin::meas::edges $time [dict get $wave v(ref)] [expr {$vdd / 2.0}] rise]
    set fb  [::avrin::meas::edges $time [dict get $wave v(fb)] [expr {$vdd / 2.0}] rise]
    set out {}
    foreach tp $planned {
        set got {}
        foreach list [list $fb $ref] what {divided reference} {
            set near {}
            foreach t $list { if {abs($t - $tp) < $tref / 4.0} { lappend near $t } }
            if {[llength $near] != 1} { error "mmb: [llength $near] $what edges within a quarter period of the planned cycle at $tp s" }
            lappend got [lindex $near 0]
        }
        lassign $got tf tr
        lappend out [list [expr {$tf - $tr}] [charge $time [dict get $wave i(vmeas)] [expr {$tf - $tref / 2.0}] [expr {$tf + $tref / 2.0}]]]
    }
    return $out
}

# Where the charge of POINTS (a list of {offset charge}, at least two distinct offsets) is zero: the
# points sorted by offset, the adjacent pair whose charges bracket zero (one of them may be zero), the
# line through them. Where no pair brackets it: with EXTRAPOLATE the line through the two points of
# least |charge|, else an error. The charge must rise with the offset across the pair used (the up
# pulse grows with it): a falling or flat pair is an error (a swapped sign or edge). Returns
# {zero S slope A/s... bracketed 0|1}: slope in C/s (the pump's current, A).
proc ::avrin::mmb::zero_offset {points {extrapolate 0}} {
    if {[catch {llength $points} n] || $n < 2} { error "mmb: zero_offset needs at least two {offset charge} points" }
    foreach p $points {
        if {[llength $p] != 2} { error "mmb: zero_offset: '$p' is not an {offset charge} pair" }
        foreach x $p { if {![string is double -strict $x] || !($x > -Inf && $x < Inf)} { error "mmb: zero_offset: '$x' is not a finite number" } }
    }
    set pts [lsort -real -index 0 $points]
    for {set i 1} {$i < [llength $pts]} {incr i} {
        if {[lindex $pts $i 0] == [lindex $pts [expr {$i - 1}] 0]} { error "mmb: zero_offset: offset [lindex $pts $i 0] given twice" }
    }
    set pair {}
    set bracketed 0
    for {set i 1} {$i < [llength $pts]} {incr i} {
        set qa [lindex $pts [expr {$i - 1}] 1]; set qb [lindex $pts $i 1]
        if {($qa <= 0 && $qb >= 0) || ($qa >= 0 && $qb <= 0)} {
            set pair [list [lindex $pts [expr {$i - 1}]] [lindex $pts $i]]
            set bracketed 1
            break
        }
    }
    if {!$bracketed} {
        if {!$extrapolate} { error "mmb: zero_offset: no two points bracket zero charge ([join $pts {, }])" }
        set pair [lrange [lsort -real -command [list apply {{a b} { expr {abs($a) < abs($b) ? -1 : (abs($a) > abs($b) ? 1 : 0)} }}] -index 1 $pts] 0 1]
        set pair [lsort -real -index 0 $pair]
    }
    lassign $pair a b
    lassign $a xa qa
    lassign $b xb qb
    set slope [expr {($qb - $qa) / ($xb - $xa)}]
    if {!($slope > 0)} { error "mmb: zero_offset: the charge does not rise with the offset between $xa s ($qa C) and $xb s ($qb C)" }
    return [dict create zero [expr {$xa - $qa / $slope}] slope $slope bracketed $bracketed]
}

# Whether the ring started and held: TIMES, VDIFF (v(outp) - v(outn)) and DIVCLK (the divider's
# out_buffer output) of the oscillator run, VDD, T_FROM (the fixture's T_RING: the start and the
# bias's return are over), N (RING_N). The divider's clock must have 2N + 1 rising edges after T_FROM,
# the last N periods' mean within RING_F of the N before, the ring's differential peak to peak in each of
# the last N periods at least RING_AMP of the mean over the N before, and DIVCLK within
# (1 - RING_SWING) vdd of both rails in each of the last N periods. Returns {stops 0|1 why TEXT f_hz F
# amp_ratio R period_ratio P}: stops 1 with why the first rule that failed (f_hz, amp_ratio and
# period_ratio as far as they could be measured, else empty). Refused: lists of unequal length or
# under 2, or not numbers (a record that can't be read is an error, not a stopped ring).
proc ::avrin::mmb::ring_verdict {times vdiff divclk vdd t_from n} {
    variable RING_AMP
    variable RING_F
    variable RING_SWING
    if {[catch {llength $times} nt] || [catch {llength $vdiff} na] || [catch {llength $divclk} nd] || $nt != $na || $nt != $nd || $nt < 2} {
        error "mmb: ring_verdict needs times, vdiff and divclk of equal length, at least 2"
    }
    foreach list [list $times $vdiff $divclk] {
        foreach x $list { if {![string is double -strict $x] || !($x > -Inf && $x < Inf)} { error "mmb: ring_verdict: '$x' is not a finite number" } }
    }
    set result [dict create stops 1 why "" f_hz "" amp_ratio "" period_ratio ""]
    if {[catch {::avrin::meas::edges $times $divclk [expr {$vdd / 2.0}] rise} all]} { set all {} }
    set e {}
    foreach t $all { if {$t >= $t_from} { lappend e $t } }
    if {[llength $e] < 2 * $n + 1} {
        dict set result why "[llength $e] rising edges of the divider's clock after [format %.3g [expr {$t_from * 1e9}]] ns, [expr {2 * $n + 1}] needed"
        return $result
    }
    set e [lrange $e end-[expr {2 * $n}] end]
    set p1 [expr {([lindex $e $n] - [lindex $e 0]) / double($n)}]
    set p2 [expr {([lindex $e end] - [lindex $e $n]) / double($n)}]
    dict set result f_hz [expr {1.0 / $p2}]
    dict set result period_ratio [expr {$p2 / $p1}]
    # peak to peak of vdiff and the divider clock's extremes in each period
    set pp {}; set lo {}; set hi {}
    for {set k 0} {$k < 2 * $n} {incr k} { lappend pp {}; lappend lo {}; lappend hi {} }
    foreach t $times v $vdiff c $divclk {
        if {$t < [lindex $e 0] || $t >= [lindex $e end]} continue
        set k 0
        while {$k < 2 * $n - 1 && $t >= [lindex $e [expr {$k + 1}]]} { incr k }
        foreach var {pp lo hi} val [list $v $c $c] {
            set cur [lindex [set $var] $k]
            if {$cur eq ""} { set cur [list $val $val] }
            lset $var $k [list [expr {min([lindex $cur 0], $val)}] [expr {max([lindex $cur 1], $val)}]]
        }
    }
    set before 0.0
    for {set k 0} {$k < $n} {incr k} {
        if {[lindex $pp $k] eq ""} { error "mmb: ring_verdict: no samples in period $k" }
        set before [expr {$before + [lindex $pp $k 1] - [lindex $pp $k 0]}]
    }
    set before [expr {$before / $n}]
    set worst Inf
    for {set k $n} {$k < 2 * $n} {incr k} {
        if {[lindex $pp $k] eq ""} { error "mmb: ring_verdict: no samples in period $k" }
        set worst [expr {min($worst, [lindex $pp $k 1] - [lindex $pp $k 0])}]
    }
    dict set result amp_ratio [expr {$before > 0 ? $worst / $before : 0.0}]
    if {abs($p2 / $p1 - 1.0) > $RING_F} {
        dict set result why "the last $n periods' mean [format %.4g [expr {$p2 * 1e12}]] ps against [format %.4g [expr {$p1 * 1e12}]] ps before: the frequency does not hold"
        return $result
    }
    if {!($before > 0) || $worst < $RING_AMP * $before} {
        dict set result why "the ring's peak to peak falls to [format %.3g [expr {$worst * 1e3}]] mV in the last $n periods from [format %.3g [expr {$before * 1e3}]] mV: the amplitude does not hold"
        return $result
    }
    for {set k $n} {$k < 2 * $n} {incr k} {
        if {[lindex $lo $k 0] > (1.0 - $RING_SWING) * $vdd || [lindex $hi $k 1] < $RING_SWING * $vdd} {
            dict set result why "the divider's clock swings [format %.3g [lindex $lo $k 0]] to [format %.3g [lindex $hi $k 1]] V in period $k: not rail to rail"
            return $result
        }
    }
    dict set result stops 0
    dict set result why "held"
    return $result
}

# The largest |figure| of FIGURES (a dict seed -> signed figure) and its seed. A figure that is not a
# finite number, or no figures, is an error; of equal magnitudes the first seed in the dict's order.
proc ::avrin::mmb::worst_abs {figures} {
    if {[catch {dict size $figures} n] || $n == 0} { error "mmb: worst of no figures" }
    set best -1.0; set at ""
    dict for {seed v} $figures {
        if {![string is double -strict $v] || !($v > -Inf && $v < Inf)} { error "mmb: seed $seed's figure is not a number: '$v'" }
        if {abs($v) > $best} { set best [expr {abs($v)}]; set at $seed }
    }
    return [list $best $at]
}

# The worst deviation of the pump's currents: NOMINAL {up A dn A} without offsets, SEEDS a dict seed ->
# {up A dn A}. Returns {pct P seed S dir up|dn}: P = the largest |I / I_nominal - 1| x 100 over the
# seeds and both directions. A current that is not a positive number is an error.
proc ::avrin::mmb::icp_dev {nominal seeds} {
    foreach dir {up dn} {
        if {![dict exists $nominal $dir]} { error "mmb: the nominal pump has no $dir current" }
        set v [dict get $nominal $dir]
        if {![string is double -strict $v] || !($v > 0 && $v < Inf)} { error "mmb: the nominal $dir current is not positive: '$v'" }
    }
    if {[catch {dict size $seeds} n] || $n == 0} { error "mmb: no seeds' pump currents" }
    set best -1.0; set at ""; set which ""
    dict for {seed cur} $seeds {
        foreach dir {up dn} {
            if {![dict exists $cur $dir]} { error "mmb: seed $seed has no $dir current" }
            set v [dict get $cur $dir]
            if {![string is double -strict $v] || !($v > 0 && $v < Inf)} { error "mmb: seed $seed's $dir current is not positive: '$v'" }
            set d [expr {abs($v / [dict get $nominal $dir] - 1.0) * 100.0}]
            if {$d > $best} { set best $d; set at $seed; set which $dir }
        }
    }
    return [dict create pct $best seed $at dir $which]
}

# The conductance G (A x Ohm) that node shunts put on the held pin: with a shunt R on every node the
# pin's current with both switches off is I0 + G/R, so G = (I_R1 - I_R2) / (1/R1 - 1/R2) from the
# currents at the two shunts R1, R2 (SHUNT_REF). Its share of the pin's current at a deck's options line
# is shunt_share: G/R where the line sets rshunt=R, else 0 (negative: the shunts draw from the pin).
proc ::avrin::mmb::shunt_conductance {i_r1 i_r2 r1 r2} {
    foreach x [list $i_r1 $i_r2 $r1 $r2] { if {![string is double -strict $x] || !($x > -Inf && $x < Inf)} { error "mmb: shunt_conductance: '$x' is not a number" } }
    if {!($r1 > 0 && $r2 > 0) || $r1 == $r2} { error "mmb: shunt_conductance: the shunts $r1 and $r2 must be two positive values" }
    return [expr {($i_r1 - $i_r2) / (1.0 / $r1 - 1.0 / $r2)}]
}
proc ::avrin::mmb::shunt_share {g options} {
    if {![string is double -strict $g]} { error "mmb: shunt_share: '$g' is not a number" }
    if {![regexp {rshunt=(\S+)} $options -> r]} { return 0.0 }
    if {![string is double -strict $r] || !($r > 0)} { error "mmb: shunt_share: rshunt '$r' is not a resistance" }
    return [expr {$g / $r}]
}

# The node voltages of the initial transient solution that ngspice lists in log TEXT, as .nodeset lines
# (eight nodes a line), leaving out sources' branches and devices' internal nodes (names with #), the
# nodes in SKIP and, where KEEP (a regular expression) is given, the nodes it does not match. A log with
# no listing, or a listing with no node left, is an error.
proc ::avrin::mmb::nodeset_lines {text skip {keep ""}} {
    set lines [split $text \n]
    set start [lsearch -regexp $lines {^\s*Initial Transient Solution\s*$}]
    if {$start < 0} { error "mmb: the log lists no initial transient solution" }
    set parts {}
    set rows 0
    foreach line [lrange $lines [expr {$start + 1}] end] {
        set t [string trim $line]
        if {$t eq ""} { if {$rows} break; continue }
        if {[regexp {^-+$} $t] || [regexp {^Node\s+Voltage$} $t] || [regexp {^-+\s+-+$} $t]} continue
        if {[llength $t] != 2 || ![string is double -strict [lindex $t 1]]} { error "mmb: a listing row that is not a node and a voltage: '$t'" }
        incr rows
        lassign $t node v
        if {[string first # $node] >= 0 || [string tolower $node] in $skip} continue
        if {$keep ne "" && ![regexp -nocase $keep $node]} continue
        lappend parts "v($node)=$v"
    }
    if {![llength $parts]} { error "mmb: the listing holds no node" }
    set out {}
    for {set i 0} {$i < [llength $parts]} {incr i 8} { lappend out ".nodeset [join [lrange $parts $i [expr {$i + 7}]] { }]" }
    return [join $out \n]
}

# The deck TEXT cut to its operating point: its .control section and .meas lines dropped, its .tran one
# two steps long (2 ps), and a .control section that runs it (ngspice then lists the initial solution).
proc ::avrin::mmb::op_only {text} {
    set out {}
    set inctl 0
    set ntran 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.control\M} $line]} { set inctl 1; continue }
        if {$inctl} { if {[regexp -nocase {^\s*\.endc\M} $line]} { set inctl 0 }; continue }
        if {[regexp -nocase {^\s*\.meas} $line]} continue
        if {[regexp -nocase {^\s*\.end\s*$} $line]} continue
        if {[regexp -nocase {^\s*\.tran\s} $line]} { set line ".tran 1p 2p 0 1p"; incr ntran }
        lappend out $line
    }
    if {$ntran != 1} { error "mmb: op_only: the deck has $ntran .tran lines, not one" }
    lappend out ".control" "run" ".endc" ".end"
    return [join $out \n]
}

# A seed's figures from its output TEXT: every line "name = value" (value a finite number), each name
# once; the names in REQUIRED must all be there. A "name = " line whose value is not a number, or a
# name given twice, is an error (a garbled output), as is a missing name.
proc ::avrin::mmb::parse_figures {text required} {
    set got [dict create]
    foreach line [split $text \n] {
        if {![regexp {^([a-z][a-z0-9_]*) = (.*)$} $line -> name value]} continue
        set value [string trim $value]
        if {![string is double -strict $value] || !($value > -Inf && $value < Inf)} { error "mmb: '$name' is not a number: '$value'" }
        if {[dict exists $got $name]} { error "mmb: '$name' is printed twice" }
        dict set got $name $value
    }
    foreach name $required {
        if {![dict exists $got $name]} { error "mmb: no '$name' in the output" }
    }
    return $got
}

# The node shunt that a run carried throughout, in Ohm, from the try that served run_shunted (SETTING:
# ::avrin::fixture::served): 0 for "free" (the shunt in its finding run alone, none in the run), R for a
# fallback R (the whole run, its operating point and its transient, with R on every node). Refused:
# anything else (no try served).
proc ::avrin::mmb::shunt_ohm {setting} {
    if {$setting eq "free"} { return 0 }
    if {[string is double -strict $setting] && $setting > 0} { return $setting }
    error "mmb: shunt_ohm: '$setting' is not a try that served (free or a shunt in Ohm)"
}
