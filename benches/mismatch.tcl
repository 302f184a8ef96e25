#!/usr/bin/env tclsh
# The mismatch bench: the short mismatch run at tt. 20 fixed seeds (1 to 20); at each, every transistor
# instance of each deck gets its own threshold offset, a draw of a Gaussian of 15 mV sigma (SIGMA, the
# specification's mismatch per instance whatever its size), set as BSIM-CMG's delvtrand by
# benches/lib/mismatch.tcl (::avrin::mismatch::apply: the hierarchy flattened into per-instance copies;
# each deck's second line states its seed and the sigma, and KIND_table.txt beside it lists every
# instance's offset). Seed 0 is the same decks with no offsets: the nominal, against which the pump's
# currents are judged and at which the balance is checked against the nominal circuit's own.
#
# It runs under the sign-off (signoff sim signoff/avrin.toml mismatch --corner tt). The steps:
#   1. The lock point of N = 16, found on the nominal circuit as the loop bench finds it (benches share no
#      results): the logic's band search on the oscillator fixture at the bias's vmid, then the preset
#      control where that band reaches 4 GHz, its runs side by side as the loop bench makes them
#      (::avrin::fixture::band_search_side, ::avrin::fixture::preset_vctrl_side: up to SLOTS, 3, ngspice
#      runs at once, AVRIN_FIXTURE_SLOTS; the same decks and counts as the serial search and preset,
#      which made 7 runs one after another, so the same band and control). BAND and VLOCK are the same
#      for every seed: the logic's calibration is one code and the loop's control absorbs each die's
#      offsets, so each seed's circuits are judged at the band and control where the loop will be.
#   2. The nominal's operating points: the balance and ring decks without offsets, cut to their
#      operating point (::avrin::mmb::op_only), at the fixture's node shunts in turn until one serves;
#      their node voltages are written as .nodeset lines (nominal_KIND.nodeset), which every seed's deck
#      of that kind includes (the pump's deck: the bias's and the pump's nodes of the balance deck's
#      listing). A .nodeset only starts Newton's search there: each seed's operating point is its own.
#      Without it, seed 7's balance deck failed every try of ::avrin::fixture::run_shunted, and seeds 12
#      and 13's pump decks were refused at every try for the "singular matrix" warning of a first
#      iteration that gmin stepping then recovered (docs/failures/mismatch-bench-seed-op.md).
#   3. Seeds 0 to 20, each in a process of its own (this script with --seed), JOBS at once, each
#      process running its three decks one after another (one ngspice run, one thread, at a time), in
#      SIGNOFF_DIR/seed_S. JOBS is the machine's cores, at most the 21 runs (::avrin::ng::workers);
#      AVRIN_MISMATCH_JOBS may set it lower while designing beside other runs. Every ngspice run holds
#      one of the machine's slots (::avrin::ng::slotted), so the seeds' runs and the other benches'
#      never exceed the cores together. The count changes no figure (the seeds are fixed, each seed's
#      decks are the same whichever process runs them), only the wall.
#   4. The seeds gathered, each seed's figures printed (seed_S_NAME lines), then the bench's.
#
# The decks (benches/lib/mismatch_bench.tcl writes them; in each the bias is the first instance and the
# pump the second, so that they take the same draws in every deck of a seed: the same die):
#   icp     bias_cgm (en high through 1 kOhm), the charge pump with its output pin held at VLOCK by a
#           source from vdd (vout) through a 0 V source (vmeas) whose current is the measurement; up, upb,
#           dn, dnb from sources. Five operating points: both switches off (the pin's leakage), up held on,
#           dn held on (at the deck's own setting of ::avrin::fixture::op_options), then both off at node
#           shunts of 1 and 10 GOhm (SHUNT_REF): a shunt R on every node, the pin's and those of the device
#           nodes tied to it, draws G/R from the held pin, and G, from the two, gives the share G/R that
#           is taken out of every current the bench reads at that pin at whatever shunt its deck ran with
#           (shunt_icp_na in the pump's deck, shunt_na in the balance deck; 0 where a deck ran without one).
#   static  bias, pump (held at VLOCK through vmeas, as above), the PFD with clr low, the loop bench's
#           reference path (benches/lib/pll_run.tcl: edge source with EDGE ramps, RSRC, CSRC, BUFx2 and
#           BUFx4 on the bench's supply) into the PFD's ref, and the divider (div2_tspc and div_counter,
#           M = 8) from an ideal 4 GHz clock (CLK_EDGE ramps) into the PFD's fb, so that fb reaches the
#           PFD with the divider's own edge; fb and wide carry the PLL's loads (an INVx1 to the logic and
#           cwire). One run in pipe mode, on the loop bench's largest step (TMAX, so that the balance is
#           the one its main run sees). The divider starts by .ic (::avrin::mmb::div_start_ic: q2 high,
#           the counter in its terminal state DIV_START with its retiming flip-flop low), so that fb's
#           first rising edge comes on q2's first, at FB_FIRST (0.32 ns); the reference source's first
#           edge is set on it (less PATH_GUESS), so that the PFD's first cycle is an ordinary one. The
#           run is stopped at FIRST_LOOK (then every LOOK until the divided clock has a rising edge);
#           fb's first rising edge not within FB_TOL of FB_FIRST (the start did not hold) is an error.
#           The reference's PWL is then altered to give edges on the divided edges that follow (the
#           reference path's delay taken as PATH_GUESS, the nominal's 45 ps: the offsets are measured,
#           not assumed). Stage 1: offsets -STAGE1 and +STAGE1; stopped after them, the line through
#           the two measured {offset, charge} points gives a first guess of the zero. Stages 2 to
#           STAGES: the run altered again for two cycles at the guess -STAGE2 and +STAGE2 (the path's
#           delay now from stage 1's measured offsets); when their charges bracket zero,
#           static_phase_ps is the zero of the line through them, else their line's zero is the next
#           guess; no bracket by STAGES is an error.
#           Offsets are t_fb - t_ref at the PFD's inputs (vdd/2, rising; positive: fb lags), the charge
#           of a cycle is the integral of i(vmeas) over the reference period centred on the divided edge:
#           the pump's pulses and a whole cycle of its leakage, into the held output.
#           Why so: the charge is not one line through zero offset. Its slope is the up current on one
#           side and the down current on the other (seed 1: 58 uA where fb leads, against 94 uA of up
#           current), and it bends at large offsets (the nominal: 51 uA over +-60 ps, 56 uA over +-8 ps),
#           so a wide pair only guesses, and the figure comes from two cycles 16 ps apart on the zero's
#           own side. Where the pair sits matters to the pair's own resolution (about 0.1 ps; 0.4 ps at
#           seed 8 for a pair 4 ps elsewhere), so the guess that places it is kept as it was. The start:
#           from its operating point's own state 0 the counter counts 15 states down before its first
#           output, and fb's first edge came at 7.82 ns with the PFD's dn high from it to the first
#           reference edge; the runs of e9fe52f and before therefore waited for it and measured a
#           warm-up cycle first (one after that start lay 0.84 ps off the line of the last two points,
#           while a cycle that followed one 44 ps away lay 0.09 ps off it): 30.1 ns of run (nominal),
#           where the divider's start and the ordinary first cycle take 18.6 ns
#           (docs/failures/mismatch-bench-cost.md).
#   ring    the fixture's oscillator deck (::avrin::fixture::oscillator_deck: vco, bias_cgm, both
#           out_buffers, the divider, the clock root's kit buffer), its divider cut to the input stage that
#           the oscillator bench loads its buffer with (::avrin::vcoramp::divider_stage: div2_tspc, the
#           counter's clock load C_CNT on its q2; the counter was 166 of 798 transistor instances, and
#           the verdict reads the ring and divclk, the buffer's output; on caf9a63 at tt, seeds 0, 8, 10,
#           12, 17 and 20 run alone: every verdict as on f349d4f's whole deck, ring_f within 0.011 %, 51
#           CPU-s at the nominal and 93 to 104 a seed, and seeds 8 and 20, which ran whole with a 1 GOhm
#           shunt there, found their operating point without one: docs/failures/mismatch-bench-cpu.md),
#           in BAND with vctrl held at VLOCK, the
#           ring kicked by its .ic, run until the divider's clock has 2 RING_N + 2 rising edges after
#           T_RING (the verdict's 2 RING_N + 1 and a period more: autostop on the measure ring_enough,
#           11.1 to 11.8 ns at 3.66 to 4.17 GHz), at most to T_RING + RING_AFTER (13 ns: 24 periods of
#           4 GHz, so that a ring up to 29 % slow is still judged by its periods; a ring that stops runs
#           whole), without the fixture's frequency measures. The ring stops (ring_stops counts it) unless, after T_RING (the fixture's
#           start and the bias's return are over), the divider's clock has 2 RING_N + 1 rising edges, the
#           last RING_N periods' mean is within RING_F of the RING_N before (the frequency holds), the
#           ring's differential peak to peak in each of the last RING_N periods is at least RING_AMP of the
#           mean over the RING_N before (the amplitude holds: a ring whose loop gain is below one decays
#           from its kick and is counted although it still has edges), and the divider's clock comes
#           within (1 - RING_SWING) vdd of both rails in each of them (the buffer still drives the divider).
#           A ring that stops is the figure; a simulator failure is an error of the bench.
#
# Figures: static_phase_ps (the largest |zero offset| of the 20 seeds, ps), ring_stops (seeds of the 20
# whose ring stops), icp_dev_pct (the largest |I / I_nominal - 1| of the pump's up and down currents over
# the 20 seeds, %); per seed S: seed_S_static_phase_ps (signed), seed_S_static_slope_ua (the pump's
# current as the balance line's slope reads it), seed_S_static_stages, seed_S_static_fb_first_ns, seed_S_icp_up_ua, seed_S_icp_dn_ua, seed_S_icp_dev_pct,
# seed_S_ring_stops, seed_S_ring_f_mhz, seed_S_ring_amp_ratio, seed_S_shunt_na, seed_S_KIND_shunt_ohm
# (KIND icp, static, ring: the node shunt that deck's run carried throughout, 0 where none did: a
# fallback of ::avrin::fixture::run_shunted runs its whole deck, operating point and transient, with
# it on every node, and a note says so), seed_S_cpu_KIND_s (the CPU of that deck's ngspice runs, every
# try of its operating point with them: the seed process's waited children's CPU, read from
# /proc/self/stat before and after the deck, which a pipe-mode run has too where it prints no
# statistics), seed_S_cpu_own_s (the seed process's own Tcl) and seed_S_cpu_s (the seed's whole); and
# band, vlock, preset_check_ppm, preset_cpu_s, preset_wall_s, nominal_op_cpu_s, static_phase_nominal_ps
# (seed 0), icp_up_nominal_ua, icp_dn_nominal_ua, seeds_cpu_s and seeds_cpu_KIND_s, seeds_cpu_own_s
# (the 21 seeds' sums), seeds, sigma_mv, jobs, cpu_s (this process and every child's) and wall_s. A
# seed that fails to simulate fails the bench (exit 1) after the others are printed; no worst is
# printed then.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib ngspice.tcl]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib fixture.tcl]
source [file join $root benches lib pll_run.tcl]
source [file join $root benches lib vco_ramp.tcl]
source [file join $root benches lib mismatch.tcl]
source [file join $root benches lib mismatch_bench.tcl]

set corner [::avrin::ng::env]
set dir    [dict get $corner dir]
set vdd    [dict get $corner vdd]
set ftarget [expr {2 * $M * $FREF}]
set tref [expr {1.0 / $FREF}]

# ---- one seed's decks ----
# The deck of KIND (static, icp, ring) for SEED: the nominal text, with SEED's offsets where SEED > 0
# (the netlist and its table in the seed's folder). The options line of the last try is kept in
# ::options(KIND), for the shunt's share.
proc mm_deck {kind seed rshunt} {
    global corner vlock band dir
    set sigma_mv [expr {$::avrin::mmb::SIGMA * 1e3}]
    set what [expr {$seed > 0 ? "seed $seed, threshold offsets of $sigma_mv mV sigma on every transistor instance" : "seed 0, the nominal circuit: no offsets"}]
    set title "* Avrin mismatch bench, $kind deck at [dict get $corner corner]: $what (the bench's seeds: [join $::avrin::mmb::SEEDS { }])"
    switch -- $kind {
        static { set text [::avrin::mmb::static_deck $corner $vlock $title $rshunt] }
        icp    { set text [::avrin::mmb::icp_deck $corner $vlock $title $rshunt] }
        ring   { set text [::avrin::mmb::ring_deck $corner $band $vlock $title $rshunt] }
        default { error "mm_deck: no deck $kind" }
    }
    # a seed's decks start their operating point's search from the nominal's
    if {[info exists ::nodesets]} {
        set file [file join $::nodesets nominal_$kind.nodeset]
        if {![file readable $file]} { error "mm_deck: the nominal's node voltages $file can't be read" }
        if {![regsub -line {^(\.tran\s|\.control\M)} $text ".include $file\n\\1" text]} { error "mm_deck: the $kind deck has no .tran or .control line" }
    }
    set opts [::avrin::fixture::op_options $rshunt]
    set ::options($kind) $opts
    if {$seed == 0} { set ::transistors($kind) 0; return $text }
    # the options lines stand aside while the offsets are applied: they may include a file that the
    # operating-point search writes only after this deck (its .ic), which the writer would read
    set r [::avrin::mismatch::apply_aside $text $opts $seed $::avrin::mmb::SIGMA [file join $dir ${kind}_net.spice] [file join $dir ${kind}_table.txt]]
    set ::transistors($kind) [dict get $r count]
    return [dict get $r deck]
}

# The balance run (the static deck in pipe mode, as the header says); SHUNT the shunts' share of the
# pin's current at R_ICP (the icp deck's shunt). Returns {zero S slope A points P shunt_s S}.
proc static_run {seed g} {
    global dir vdd tref EDGE
    set data [file join $dir static.dat]
    set h [::avrin::fixture::run_shunted $dir static [list mm_deck static $seed] {} [list first_step $::avrin::mmb::FIRST_LOOK]]
    if {[catch {
        foreach c {"set wr_singlescale" "set wr_vecnames" "option numdgt=12"} { ::avrin::ng::command $h $c }
        # the shunts' share of the pin's current at this deck's setting
        set share [::avrin::mmb::shunt_share $g $::options(static)]
        # the divided clock's first rising edge
        set t $::avrin::mmb::FIRST_LOOK
        while {1} {
            ::avrin::ng::command $h "wrdata $data v(fb)"
            set wave [::avrin::meas::read_wrdata $data]
            if {![catch {::avrin::meas::edges [dict get $wave time] [dict get $wave v(fb)] [expr {$vdd / 2.0}] rise} e]} break
            if {$t > 12e-9} { error "the divided clock has no rising edge in the first [expr {$t * 1e9}] ns" }
            set t [expr {$t + $::avrin::mmb::LOOK}]
            ::avrin::ng::advance $h $t
        }
        # its first edge where the divider's start puts it, on the reference's start edge
        if {abs([lindex $e 0] - $::avrin::mmb::FB_FIRST) > $::avrin::mmb::FB_TOL} {
            error "the divided clock's first rising edge at [format %.4f [expr {[lindex $e 0] * 1e9}]] ns, not within [expr {$::avrin::mmb::FB_TOL * 1e9}] ns of [expr {$::avrin::mmb::FB_FIRST * 1e9}] ns: the divider's start (.ic) did not hold"
        }
        set te [lindex $e end]
        set tnow [lindex [dict get $wave time] end]
        # the cycles: the first whose reference edge (at most 0.2 ns early, less the path) starts after now
        set k 1
        while {$te + $k * $tref - 0.2e-9 - $::avrin::mmb::PATH_GUESS - $EDGE < $tnow + 0.1e-9} { incr k }
        set tfb [list]
        for {set i 0} {$i < 2 * $::avrin::mmb::STAGES} {incr i} { lappend tfb [expr {$te + ($k + $i) * $tref}] }
        # stage 1: offsets -STAGE1 and +STAGE1 (no warm-up: the PFD's first cycle was an ordinary one)
        set set1 [list [expr {-$::avrin::mmb::STAGE1}] $::avrin::mmb::STAGE1]
        set src [list [::avrin::mmb::start_edge]]
        foreach tf [lrange $tfb 0 1] off $set1 { lappend src [expr {$tf - $off - $::avrin::mmb::PATH_GUESS}] }
        ::avrin::ng::command $h "alter @vref\[pwl\] = \[ [::avrin::mmb::ref_pwl $src $vdd] \]"
        ::avrin::ng::advance $h [expr {[lindex $tfb 1] + $tref / 2.0 + 0.3e-9}]
        ::avrin::ng::command $h "wrdata $data v(ref) v(fb) i(vmeas)"
        set p1 [::avrin::mmb::cycle_points [::avrin::meas::read_wrdata $data] $vdd $tref [lrange $tfb 0 1]]
        set p1 [lmap p $p1 { list [lindex $p 0] [expr {[lindex $p 1] - $share * $tref}] }]
        set z1 [dict get [::avrin::mmb::zero_offset $p1 1] zero]
        # the path's delay as measured: measured offset = set offset + (PATH_GUESS - path)
        set shift [expr {(([lindex $p1 0 0] - [lindex $set1 0]) + ([lindex $p1 1 0] - [lindex $set1 1])) / 2.0}]
        # stages 2 ..: the last guess -+ STAGE2 (no warm-up: a cycle after one 44 ps away lay within
        # 0.09 ps of the line), until the two points bracket zero charge; the next guess is their line's zero
        set all $p1
        set guess $z1
        set z ""
        for {set stage 2} {$stage <= $::avrin::mmb::STAGES} {incr stage} {
            set i0 [expr {2 + 2 * ($stage - 2)}]
            set cyc [lrange $tfb $i0 [expr {$i0 + 1}]]
            set sets [list [expr {$guess - $shift - $::avrin::mmb::STAGE2}] [expr {$guess - $shift + $::avrin::mmb::STAGE2}]]
            foreach tf $cyc off $sets { lappend src [expr {$tf - $off - $::avrin::mmb::PATH_GUESS}] }
            ::avrin::ng::command $h "alter @vref\[pwl\] = \[ [::avrin::mmb::ref_pwl $src $vdd] \]"
            ::avrin::ng::advance $h [expr {[lindex $cyc 1] + $tref / 2.0 + 0.3e-9}]
            ::avrin::ng::command $h "wrdata $data v(ref) v(fb) i(vmeas)"
            set p [::avrin::mmb::cycle_points [::avrin::meas::read_wrdata $data] $vdd $tref $cyc]
            set p [lmap q $p { list [lindex $q 0] [expr {[lindex $q 1] - $share * $tref}] }]
            lappend all {*}$p
            set zz [::avrin::mmb::zero_offset $p 1]
            if {[dict get $zz bracketed]} { set z $zz; break }
            puts "note: seed $seed: stage $stage's cycles at [format %.2f [expr {[lindex $p 0 0] * 1e12}]] and [format %.2f [expr {[lindex $p 1 0] * 1e12}]] ps do not bracket zero charge; the next guess [format %.2f [expr {[dict get $zz zero] * 1e12}]] ps"
            set guess [dict get $zz zero]
            if {abs($guess) > $tref / 8.0} { error "the guess of the zero, [expr {$guess * 1e12}] ps, is beyond an eighth of a period" }
        }
        if {$z eq ""} { error "no two cycles of $::avrin::mmb::STAGES stages bracket zero charge (points: $all)" }
        set stages $stage
    } message]} {
        catch {::avrin::ng::finish $h}
        error "seed $seed, balance run: $message"
    }
    ::avrin::ng::finish $h
    # the shunts' share moved every charge by share x tref, and so the zero by that over the slope
    return [dict create zero [dict get $z zero] slope [dict get $z slope] points $all stages $stages \
        shunt_s [expr {$share * $tref / [dict get $z slope]}] z1 $z1 share $share fb_first [lindex $e 0]]
}

# A deck's CPU: the ngspice runs that its step started (every try of its operating point with them),
# which this process has waited for when the step returns (children's CPU, measured from outside).
proc deck_cpu {kind} {
    set now [lindex [::avrin::ng::cpu_parts] 1]
    puts "cpu_${kind}_s = [format %.2f [expr {$now - $::cpu_mark}]]"
    set ::cpu_mark $now
}
# The node shunt that deck KIND ran with: the try that served it (0: none in the run; R: on every node
# for the whole run), printed as KIND_shunt_ohm and, where there was one, said in a note.
proc deck_shunt {seed kind what} {
    set r [::avrin::mmb::shunt_ohm $::avrin::fixture::served]
    puts "${kind}_shunt_ohm = $r"
    if {$r > 0} { puts "note: seed $seed: $what ran whole with a node shunt of $r Ohm on every node, its operating point and all of its run (the shunt-free start failed)" }
}

proc run_seed {seed} {
    global dir vdd tref
    lassign [::avrin::ng::cpu_parts] own0 ::cpu_mark
    set cpu0 [expr {$own0 + $::cpu_mark}]
    # the pump's currents, and the conductance that node shunts put on the held pin
    set f [::avrin::fixture::run_shunted $dir icp [list mm_deck icp $seed]]
    deck_shunt $seed icp "the pump's deck"
    deck_cpu icp
    foreach name {icp_off_a icp_up_a icp_dn_a icp_off_r1_a icp_off_r2_a} { if {![dict exists $f $name]} { error "seed $seed: the pump's deck printed no $name" } }
    set g [::avrin::mmb::shunt_conductance [dict get $f icp_off_r1_a] [dict get $f icp_off_r2_a] {*}$::avrin::mmb::SHUNT_REF]
    set share [::avrin::mmb::shunt_share $g $::options(icp)]
    set up [expr {[dict get $f icp_up_a] - $share}]
    set dn [expr {[dict get $f icp_dn_a] + $share}]
    puts "icp_up_ua = [expr {$up * 1e6}]"
    puts "icp_dn_ua = [expr {$dn * 1e6}]"
    puts "icp_leak_na = [expr {([dict get $f icp_off_a] - $share) * 1e9}]"
    puts "shunt_icp_na = [expr {$share * 1e9}]"
    puts "shunt_na_at_1g = [expr {$g / 1e9 * 1e9}]"
    puts "transistors_icp = $::transistors(icp)"
    # the balance
    set s [static_run $seed $g]
    deck_shunt $seed static "the balance run"
    deck_cpu static
    puts "shunt_na = [expr {[dict get $s share] * 1e9}]"
    puts "static_phase_ps = [expr {[dict get $s zero] * 1e12}]"
    puts "static_slope_ua = [expr {[dict get $s slope] * 1e6}]"
    puts "static_first_ps = [expr {[dict get $s z1] * 1e12}]"
    puts "static_stages = [dict get $s stages]"
    puts "static_fb_first_ns = [expr {[dict get $s fb_first] * 1e9}]"
    puts "static_shunt_ps = [expr {[dict get $s shunt_s] * 1e12}]"
    puts "note: seed $seed: balance points (offset ps, charge fC): [join [lmap p [dict get $s points] { format {%.3f %.4f} [expr {[lindex $p 0] * 1e12}] [expr {[lindex $p 1] * 1e15}] }] {; }]"
    puts "transistors_static = $::transistors(static)"
    # the ring
    ::avrin::fixture::run_shunted $dir ring [list mm_deck ring $seed] ring_enough
    deck_shunt $seed ring "the ring's transient"
    deck_cpu ring
    set w [::avrin::meas::read_wrdata [file join $dir ring.dat]]
    foreach key {time v(outp) v(outn) v(divclk)} { if {![dict exists $w $key]} { error "seed $seed: the ring's record has no $key" } }
    set vd [lmap p [dict get $w v(outp)] n [dict get $w v(outn)] { expr {$p - $n} }]
    set r [::avrin::mmb::ring_verdict [dict get $w time] $vd [dict get $w v(divclk)] $vdd $::avrin::fixture::T_RING $::avrin::mmb::RING_N]
    puts "ring_stops = [dict get $r stops]"
    if {[dict get $r f_hz] ne ""} { puts "ring_f_mhz = [expr {[dict get $r f_hz] / 1e6}]" }
    if {[dict get $r amp_ratio] ne ""} { puts "ring_amp_ratio = [dict get $r amp_ratio]" }
    if {[dict get $r period_ratio] ne ""} { puts "ring_period_ratio = [dict get $r period_ratio]" }
    puts "note: seed $seed: ring: [dict get $r why]"
    puts "transistors_ring = $::transistors(ring)"
    lassign [::avrin::ng::cpu_parts] own1 kids1
    puts "cpu_own_s = [format %.2f [expr {$own1 - $own0}]]"
    puts "cpu_s = [format %.2f [expr {$own1 + $kids1 - $cpu0}]]"
}

if {[lindex $argv 0] eq "--seed"} {
    if {[llength $argv] != 8} { error "usage: mismatch.tcl --seed S --band B --vlock V --nodesets DIR" }
    set opts [dict create {*}$argv]
    set band [dict get $opts --band]
    set vlock [dict get $opts --vlock]
    set nodesets [dict get $opts --nodesets]
    if {[catch {run_seed [dict get $opts --seed]} message]} {
        puts "error: $message"
        exit 1
    }
    exit 0
}

# ---- 1: the lock point of N = 16, nominal ----
set t_start [clock milliseconds]
set cpu_start [::avrin::ng::cpu_s]
if {[catch {
    set search [::avrin::fixture::band_search_side $corner $ftarget]
    set band [dict get $search band]
    set preset [::avrin::fixture::preset_vctrl_side $corner $band $ftarget [dict get $search vmid] [dict get $search f_hz]]
    set vlock [dict get $preset vctrl]
} message]} {
    puts stderr "mismatch: the lock point: $message"
    exit 1
}
puts "band = $band"
puts "vlock = $vlock"
puts "preset_check_ppm = [expr {([dict get $preset f_check] / $ftarget - 1) * 1e6}]"
puts "preset_cpu_s = [expr {[::avrin::ng::cpu_s] - $cpu_start}]"
puts "preset_wall_s = [expr {([clock milliseconds] - $t_start) / 1000.0}]"
puts "note: the lock point: [expr {[dict get $search runs] + 4}] fixture runs (the bias's vmid, [dict get $search runs] of the band search and 3 of the preset), up to $::avrin::fixture::SLOTS side by side"
set cpu_op0 [::avrin::ng::cpu_s]

# ---- 2: the nominal's operating points, the start of every seed's search ----
# The balance and ring decks without offsets, cut to their operating point, at the fixture's shunts in
# turn; their node voltages (less the nodes that a deck's own .ic sets) as .nodeset lines in
# nominal_KIND.nodeset, which every seed's deck of that kind includes.
foreach kind {static ring} {
    set done 0
    foreach r $::avrin::fixture::rshunts {
        set text [::avrin::mmb::op_only [mm_deck $kind 0 $r]]
        set skip {}
        foreach line [split $text \n] {
            if {[regexp -nocase {^\s*\.ic\s} $line]} { foreach {- n} [regexp -all -inline -nocase {v\(\s*([^)\s]+)\s*\)} $line] { lappend skip [string tolower $n] } }
        }
        set deck [file join $dir nominal_$kind.sp]
        set log [file join $dir nominal_$kind.log]
        set fh [open $deck w]; puts $fh $text; close $fh
        if {[catch {::avrin::ng::run $deck $log} message]} { puts stderr "nominal $kind: rshunt $r: $message"; continue }
        set fh [open $log]; set ltext [read $fh]; close $fh
        set fh [open [file join $dir nominal_$kind.nodeset] w]
        puts $fh "* the nominal $kind deck's node voltages at its operating point (rshunt $r Ohm), as .nodeset of every seed's $kind deck"
        puts $fh [::avrin::mmb::nodeset_lines $ltext $skip]
        close $fh
        if {$kind eq "static"} {
            # the pump's deck: the bias's and the pump's nodes of the same listing (its instances and nets)
            set fh [open [file join $dir nominal_icp.nodeset] w]
            puts $fh "* the nominal static deck's node voltages of the bias and the pump (rshunt $r Ohm), as .nodeset of every seed's icp deck"
            puts $fh [::avrin::mmb::nodeset_lines $ltext $skip {^(xbias\.|xcp\.)|^(en|vbn|vbp|vmid|icp|icp_h)$}]
            close $fh
        }
        set done 1
        break
    }
    if {!$done} { puts stderr "mismatch: the nominal $kind deck's operating point failed with every shunt"; exit 1 }
}

puts "nominal_op_cpu_s = [expr {[::avrin::ng::cpu_s] - $cpu_op0}]"

# ---- 3: the seeds, JOBS processes at once ----
# JOBS: the machine's cores, at most the 21 runs (::avrin::ng::workers); AVRIN_MISMATCH_JOBS may set it
# lower while designing beside other runs (never above the cores). Every ngspice run of every bench
# holds one of the machine's slots (::avrin::ng::slotted), so the seeds' runs and the other benches'
# together never exceed the cores: a seed process that finds them all taken waits.
set nruns [expr {[llength $::avrin::mmb::SEEDS] + 1}]
set override [expr {[info exists ::env(AVRIN_MISMATCH_JOBS)] ? $::env(AVRIN_MISMATCH_JOBS) : ""}]
if {$override ne "" && (![string is integer -strict $override] || $override < 1)} { puts stderr "mismatch: AVRIN_MISMATCH_JOBS '$override' is not a count of at least 1"; exit 1 }
set nproc [::avrin::ng::cores]
set jobs [::avrin::ng::workers [expr {$override ne "" ? min($override, $nruns) : $nruns}] $nproc]
puts "note: $jobs seed processes at once: $nproc cores[expr {$override ne "" ? " (AVRIN_MISMATCH_JOBS)" : ""}]"
set queue [concat 0 $::avrin::mmb::SEEDS]
set all $queue
set self [file normalize [info script]]
proc seed_next {} {
    global queue dir band vlock
    if {![llength $queue]} { return "" }
    set seed [lindex $queue 0]
    set queue [lrange $queue 1 end]
    set sdir [file join $dir seed_$seed]
    file mkdir $sdir
    return [dict create name $seed cmd [list env SIGNOFF_DIR=$sdir [info nameofexecutable] $::self \
        --seed $seed --band $band --vlock $vlock --nodesets $dir]]
}
proc seed_done {seed text how} {
    global out status
    set out($seed) $text
    set status($seed) [expr {$how ne ""}]
}
::avrin::ng::pool seed_next seed_done $jobs

# ---- 4: gathered ----
set required $::avrin::mmb::REQUIRED
set failed {}
set figs [dict create]
foreach seed $all {
    set fh [open [file join $dir seed_$seed seed.log] w]; puts -nonewline $fh $out($seed); close $fh
    foreach line [split $out($seed) \n] {
        if {[string match "note: seed *" $line]} { puts $line } elseif {[string match "note: *" $line]} { puts "note: seed $seed: [string range $line 6 end]" }
    }
    if {$status($seed) || [catch {::avrin::mmb::parse_figures $out($seed) $required} f]} {
        if {![regexp -line {^error: (.*)$} $out($seed) -> why]} { set why [expr {[info exists f] && !$status($seed) ? $f : [lindex [split [string trim $out($seed)] \n] end]}] }
        puts "note: seed $seed failed: $why (see [file join seed_$seed seed.log])"
        lappend failed $seed
        unset -nocomplain f
        continue
    }
    dict set figs $seed $f
    unset f
}
if {[dict exists $figs 0]} {
    set nom [dict get $figs 0]
    set nominal [dict create up [expr {[dict get $nom icp_up_ua] * 1e-6}] dn [expr {[dict get $nom icp_dn_ua] * 1e-6}]]
}
set static [dict create]
set stops 0
set icp [dict create]
dict for {seed f} $figs {
    foreach name {static_phase_ps static_slope_ua static_stages static_fb_first_ns icp_up_ua icp_dn_ua icp_leak_na shunt_na shunt_icp_na static_shunt_ps ring_stops ring_f_mhz ring_amp_ratio
                  icp_shunt_ohm static_shunt_ohm ring_shunt_ohm cpu_icp_s cpu_static_s cpu_ring_s cpu_own_s cpu_s} {
        if {[dict exists $f $name]} { puts "seed_${seed}_$name = [dict get $f $name]" }
    }
    puts "note: seed $seed: CPU [format %.1f [dict get $f cpu_s]] s: pump deck [dict get $f cpu_icp_s], balance [dict get $f cpu_static_s], ring [dict get $f cpu_ring_s] (ngspice, every try), the seed's own Tcl [dict get $f cpu_own_s]; node shunts in the runs (Ohm, 0 none): pump [dict get $f icp_shunt_ohm], balance [dict get $f static_shunt_ohm], ring [dict get $f ring_shunt_ohm]"
    if {[info exists nominal]} {
        set d [::avrin::mmb::icp_dev $nominal [dict create $seed [dict create up [expr {[dict get $f icp_up_ua] * 1e-6}] dn [expr {[dict get $f icp_dn_ua] * 1e-6}]]]]
        puts "seed_${seed}_icp_dev_pct = [dict get $d pct]"
    }
    if {$seed == 0} continue
    dict set static $seed [expr {[dict get $f static_phase_ps]}]
    incr stops [expr {int([dict get $f ring_stops])}]
    dict set icp $seed [dict create up [expr {[dict get $f icp_up_ua] * 1e-6}] dn [expr {[dict get $f icp_dn_ua] * 1e-6}]]
}
# the seeds' CPU, the nominal's with them, in all and deck by deck
foreach name {cpu_s cpu_icp_s cpu_static_s cpu_ring_s cpu_own_s} {
    set sum 0.0
    dict for {seed f} $figs { set sum [expr {$sum + [dict get $f $name]}] }
    puts "seeds_$name = [format %.1f $sum]"
}
puts "seeds = [llength $::avrin::mmb::SEEDS]"
puts "sigma_mv = [expr {$::avrin::mmb::SIGMA * 1e3}]"
puts "jobs = $jobs"
puts "note: seeds [join $::avrin::mmb::SEEDS { }], threshold offsets of [expr {$::avrin::mmb::SIGMA * 1e3}] mV sigma on every transistor instance; seed 0 the nominal; band $band, vlock [format %.4f $vlock] V (N = 16's lock point on the nominal fixture)"
puts "cpu_s = [expr {[::avrin::ng::cpu_s] - $cpu_start}]"
puts "wall_s = [expr {([clock milliseconds] - $t_start) / 1000.0}]"
if {[llength $failed]} {
    puts "note: seed(s) [join $failed { }] did not simulate: the bench fails, and prints no worst"
    exit 1
}
puts "static_phase_nominal_ps = [dict get $nom static_phase_ps]"
puts "icp_up_nominal_ua = [dict get $nom icp_up_ua]"
puts "icp_dn_nominal_ua = [dict get $nom icp_dn_ua]"
lassign [::avrin::mmb::worst_abs $static] worst at
puts "static_phase_ps = $worst"
puts "note: the worst static phase is seed $at's ([dict get $static $at] ps)"
puts "ring_stops = $stops"
set d [::avrin::mmb::icp_dev $nominal $icp]
puts "icp_dev_pct = [dict get $d pct]"
puts "note: the worst pump current is seed [dict get $d seed]'s [dict get $d dir] current"
