# Tests of the loop bench's own arithmetic in benches/lib/pll_run.tcl (the start that cancels the step's
# slow mode, C1's drift, the charge-balance static phase, the settling verdict with the drift, the
# sampler) and of its deck's sources; and of the fixture's runs side by side (benches/lib/fixture.tcl:
# side_by_side, band_search_side on a stubbed fixture). Known answers: a linear loop simulated here by
# Runge-Kutta, the second-order loop's closed-form slow root, and synthetic records.
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
source [file join $root benches lib ngspice.tcl]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib fixture.tcl]
source [file join $root benches lib pll_run.tcl]
source [file join $here check.tcl]
proc fails {script pattern} {
    if {![catch {uplevel #0 $script} m]} { puts "  no error"; return 0 }
    if {![string match $pattern $m]} { puts "  error: $m"; return 0 }
    return 1
}

# ---- next_halt: the main run's halts on the grid t0 + (k 4 + 0.25) 4 ns ----
# t0 1 ns: after a halt at 18 ns (the run's last point 0.5 ps past it) the next is 34 ns, not 34.0005;
# after the first step's 18 ns itself, 34; from 26 ns (between), 34; a TLAST before the grid's first
# point gives it (2 ns from 1 ns: 18 ns)
check "next_halt: 34 ns after a halt 0.5 ps past 18 ns" [near [::avrin::loopm::next_halt 1e-9 18.0005e-9 4e-9 4 0.25] 34e-9 1e-18]
check "next_halt: 34 ns after 18 ns itself" [near [::avrin::loopm::next_halt 1e-9 18e-9 4e-9 4 0.25] 34e-9 1e-18]
check "next_halt: 34 ns from 26 ns" [near [::avrin::loopm::next_halt 1e-9 26e-9 4e-9 4 0.25] 34e-9 1e-18]
check "next_halt: 18 ns from 2 ns" [near [::avrin::loopm::next_halt 1e-9 2e-9 4e-9 4 0.25] 18e-9 1e-18]
check "next_halt: a garbled time refused" [fails {::avrin::loopm::next_halt 1e-9 18ns 4e-9 4 0.25} "*"]
check "next_halt: a zero period refused" [fails {::avrin::loopm::next_halt 1e-9 18e-9 0 4 0.25} "*positive*"]

# ---- c1_compensated: the main run's start of C1 against the pre-run's move ----
# C1 starts at 0.3 V and falls 0.3 mV in the first ns, 0.1 mV in the next: at 1.5 ns it sits at 0.29965 V,
# a move of -0.35 mV, so the main run starts it 0.35 mV above (a sign swap would start it 0.35 mV below)
set cc [ok {::avrin::loopm::c1_compensated 0.3 {0 1e-9 2e-9} {0.3 0.2997 0.2996} 1.5e-9}]
check "c1_compensated: the move at 1.5 ns is -0.35 mV" [near [dict get $cc move] -0.35e-3 1e-12]
check "c1_compensated: the main run's start 0.35 mV above" [near [dict get $cc start] 0.30035 1e-12]
set cc [ok {::avrin::loopm::c1_compensated 0.3 {0 1e-9 2e-9} {0.3 0.3004 0.3004} 0.5e-9}]
check "c1_compensated: a rise of 0.2 mV at 0.5 ns starts C1 0.2 mV below" [near [dict get $cc start] 0.2998 1e-12]
check "c1_compensated: a time outside the record refused" [fails {::avrin::loopm::c1_compensated 0.3 {0 1e-9 2e-9} {0.3 0.2997 0.2996} 3e-9} "*no sample*"]
check "c1_compensated: a garbled sample refused" [fails {::avrin::loopm::c1_compensated 0.3 {0 1e-9 2e-9} {0.3 x 0.2996} 1.5e-9} "*"]
check "c1_compensated: a garbled start refused" [fails {::avrin::loopm::c1_compensated 0.3V {0 1e-9 2e-9} {0.3 0.2997 0.2996} 1.5e-9} "*"]

# ---- slow_mode_start ----
# The averaged linear loop of slow_mode_start's comment, integrated by RK4 (0.05 ns) from (e, v1, 0, 0):
# the phase error at each time of AT (s).
proc linear_loop {f icp kvco ft tref e0 v10 at} {
    dict with f {}
    set g [expr {$icp / $tref}]; set k [expr {$kvco / $ft}]
    set rhs [list apply {{g k r1 c1 c2 r3 c3 e v1 vi vc} {
        list [expr {-$k * $vc}] [expr {($vi - $v1) / ($r1 * $c1)}] \
            [expr {($g * $e - ($vi - $v1) / $r1 - ($vi - $vc) / $r3) / $c2}] [expr {($vi - $vc) / ($r3 * $c3)}]
    }} $g $k $r1 $c1 $c2 $r3 $c3]
    set x [list $e0 $v10 0.0 0.0]
    set dt 0.05e-9
    set out {}
    set t 0.0
    foreach ta $at {
        while {$t < $ta - $dt / 2} {
            set k1 [{*}$rhs {*}$x]
            set k2 [{*}$rhs {*}[lmap a $x d $k1 {expr {$a + $dt / 2 * $d}}]]
            set k3 [{*}$rhs {*}[lmap a $x d $k2 {expr {$a + $dt / 2 * $d}}]]
            set k4 [{*}$rhs {*}[lmap a $x d $k3 {expr {$a + $dt * $d}}]]
            set x [lmap a $x p $k1 q $k2 r $k3 s $k4 {expr {$a + $dt / 6 * ($p + 2 * $q + 2 * $r + $s)}}]
            set t [expr {$t + $dt}]
        }
        lappend out [lindex $x 0]
    }
    return $out
}
# a loop of this project's kind: R1 4.2k, C1 87p, C2 3.5p, R3 1k, C3 0.7p, 52 uA, 2.5 GHz/V at 4 GHz
set f {r1 4200 c1 87e-12 c2 3.5e-12 r3 1000 c3 0.7e-12}
set s [ok {::avrin::loopm::slow_mode_start $f 52e-6 2.5e9 4e9 4e-9 100e-12}]
check "slow mode: C1 starts below the lock point for a positive step" [expr {[dict get $s v1] < 0}]
check "slow mode: time constant between R1 C1 / 1.5 and R1 C1 (333.5 ns here)" [near [dict get $s tau_slow] 333.5e-9 1e-9]
check "slow mode: the first-order form -step / (k R1 C1) = -0.4379 mV" [near [dict get $s first_order] -0.43788e-3 1e-7]
check "slow mode: the exact start within 15 % of the first-order form (-0.4765 mV)" [near [dict get $s v1] -0.4765e-3 0.002e-3]
check "slow mode: the charge that ends in C1 is -v1 C1" [near [dict get $s q_c] [expr {-[dict get $s v1] * 87e-12}] 1e-20]
set tail0 [linear_loop $f 52e-6 2.5e9 4e9 4e-9 100e-12 0.0 {300e-9 400e-9}]
set tail1 [linear_loop $f 52e-6 2.5e9 4e9 4e-9 100e-12 [dict get $s v1] {300e-9 400e-9}]
check "slow mode: started at the lock point, a tail of more than 3 ps at 300 ns (the linear loop)" [expr {[lindex $tail0 0] < -3e-12}]
check "slow mode: started at v1, under 0.1 ps at 300 and 400 ns" [expr {abs([lindex $tail1 0]) < 0.1e-12 && abs([lindex $tail1 1]) < 0.1e-12}]
set tail2 [linear_loop $f 52e-6 2.5e9 4e9 4e-9 100e-12 [expr {2 * [dict get $s v1]}] {300e-9}]
check "slow mode: twice the offset leaves a tail of the other sign" [expr {[lindex $tail2 0] > 3e-12}]
set s2 [ok {::avrin::loopm::slow_mode_start $f 52e-6 2.5e9 4e9 4e-9 -200e-12}]
check "slow mode: linear in the step, its sign with it (-2 x)" [near [dict get $s2 v1] [expr {-2 * [dict get $s v1]}] 1e-9]
set s3 [ok {::avrin::loopm::slow_mode_start $f 52e-6 5.0e9 4e9 4e-9 100e-12}]
check "slow mode: twice the oscillator's gain, about half the offset" [expr {abs([dict get $s3 v1] / [dict get $s v1] - 0.5) < 0.05}]
# C2 and C3 small: the second-order loop (e' = -k (v1 + R1 g e), C1 v1' = g e), whose slow root is
# s = (-k R1 g + sqrt((k R1 g)^2 - 4 k g / C1)) / 2 and its start -step |s| / k
set fs {r1 4200 c1 87e-12 c2 1e-15 r3 1 c3 1e-16}
set ss [ok {::avrin::loopm::slow_mode_start $fs 52e-6 2.5e9 4e9 4e-9 100e-12}]
set kk [expr {2.5e9 / 4e9}]; set gg [expr {52e-6 / 4e-9}]
set root2 [expr {(-$kk * 4200 * $gg + sqrt(($kk * 4200 * $gg) ** 2 - 4 * $kk * $gg / 87e-12)) / 2}]
check "slow mode: the second-order loop's slow root" [near [dict get $ss s_slow] $root2 [expr {1e-4 * abs($root2)}]]
check "slow mode: the second-order loop's start, -step |s| / k" [near [dict get $ss v1] [expr {-100e-12 * abs($root2) / $kk}] 1e-9]
check "slow mode: a filter without c1 is refused" [fails {::avrin::loopm::slow_mode_start {r1 4200 c2 3.5e-12 r3 1000 c3 0.7e-12} 52e-6 2.5e9 4e9 4e-9 100e-12} {*no c1*}]
check "slow mode: a garbled gain is refused" [fails {::avrin::loopm::slow_mode_start $f 52e-6 2.5x9 4e9 4e-9 100e-12} {*KVCO*}]
check "slow mode: no pump current is refused" [fails {::avrin::loopm::slow_mode_start $f 0 2.5e9 4e9 4e-9 100e-12} {*ICP*}]
check "slow mode: a negative capacitor is refused" [fails {::avrin::loopm::slow_mode_start {r1 4200 c1 -87e-12 c2 3.5e-12 r3 1000 c3 0.7e-12} 52e-6 2.5e9 4e9 4e-9 100e-12} {*c1 is not positive*}]

# ---- samples, drift ----
set ts {0 1e-9 2e-9 3e-9}
set vs {0.1 0.2 0.4 0.4}
check "samples: between and at the samples" [expr {[ok {::avrin::loopm::samples $ts $vs {0.5e-9 2e-9 2.5e-9}}] eq {0.15000000000000002 0.4 0.4}
    || [near [lindex [::avrin::loopm::samples $ts $vs {0.5e-9 2e-9 2.5e-9}] 0] 0.15 1e-12]}]
check "samples: a time outside is refused" [fails {::avrin::loopm::samples $ts $vs {4e-9}} {*outside*}]
check "samples: times not ascending are refused" [fails {::avrin::loopm::samples $ts $vs {2e-9 1e-9}} {*ascending*}]
check "samples: a garbled value is refused" [fails {::avrin::loopm::samples $ts {0.1 x 0.4 0.4} {1.5e-9}} {*not a finite*}]
# C1 at 0.38 V rising 1 mV/us, with a ripple of 5 uV alternating cycle by cycle
set t4 {}; set v4 {}
for {set i 0} {$i < 32} {incr i} { lappend t4 [expr {$i * 4e-9}]; lappend v4 [expr {0.38 + 1e3 * $i * 4e-9 + ($i % 2 ? 5e-6 : -5e-6)}] }
# (the ripple's last sample is high and its first low: a least-squares slope of 32 points takes 0.7 % of it)
check "drift: 1 mV/us through an alternating ripple" [near [::avrin::loopm::drift $t4 $v4] 1e3 10.0]
check "drift: falling at 2 mV/us (sign and factor)" [near [::avrin::loopm::drift $t4 [lmap t $t4 {expr {0.38 - 2e3 * $t}}]] -2e3 1e-6]
check "drift: one point is refused" [fails {::avrin::loopm::drift {0} {0.38}} {*at least 2*}]
check "drift: unequal lists are refused" [fails {::avrin::loopm::drift {0 1e-9} {0.38}} {*differ*}]
check "drift: a garbled value is refused" [fails {::avrin::loopm::drift {0 1e-9} {0.38 nan}} {*not a finite*}]

# ---- balance_phase ----
# 32 cycles of 5 ps mean; C1 (100 pF) rising 1 mV/us, C2 (4 pF) and C3 (1 pF) with it: the filter gains
# 105e-12 x 1000 = 1.05e-7 A, 4.2e-16 C a cycle of 4 ns, which at 50 uA is 8.4 ps of the mean: the loop
# at rest sits at 5 - 8.4 = -3.4 ps
set fb {c1 100e-12 c2 4e-12 c3 1e-12}
set errs [lmap t $t4 {expr {5e-12 + ([lsearch $t4 $t] % 2 ? 1e-12 : -1e-12)}}]
set rise [lmap t $t4 {expr {0.38 + 1e3 * $t}}]
set b [ok {::avrin::loopm::balance_phase $errs $t4 $rise $rise $rise $fb 50e-6 4e-9}]
check "balance: the mean error (5 ps)" [near [dict get $b mean_s] 5e-12 1e-18]
check "balance: the loop at rest sits at -3.4 ps" [near [dict get $b balance_s] -3.4e-12 1e-16]
check "balance: the charge a cycle, 4.2e-16 C" [near [dict get $b charge_per_cycle_c] 4.2e-16 1e-21]
set fall [lmap t $t4 {expr {0.38 - 1e3 * $t}}]
set b2 [ok {::avrin::loopm::balance_phase $errs $t4 $fall $fall $fall $fb 50e-6 4e-9}]
check "balance: C1 falling puts the rest above the mean (+13.4 ps)" [near [dict get $b2 balance_s] 13.4e-12 1e-16]
set b3 [ok {::avrin::loopm::balance_phase $errs $t4 $rise $rise $rise $fb 100e-6 4e-9}]
check "balance: twice the pump current, half the correction (+0.8 ps)" [near [dict get $b3 balance_s] 0.8e-12 1e-16]
check "balance: a filter without c2 is refused" [fails {::avrin::loopm::balance_phase $errs $t4 $rise $rise $rise {c1 1e-10 c3 1e-12} 50e-6 4e-9} {*no c2*}]
check "balance: no pump current is refused" [fails {::avrin::loopm::balance_phase $errs $t4 $rise $rise $rise $fb 0 4e-9} {*not positive*}]
check "balance: errors and edges of unequal length are refused" [fails {::avrin::loopm::balance_phase [lrange $errs 1 end] $t4 $rise $rise $rise $fb 50e-6 4e-9} {*differ*}]
check "balance: a garbled error is refused" [fails {::avrin::loopm::balance_phase [lreplace $errs 3 3 x] $t4 $rise $rise $rise $fb 50e-6 4e-9} {*not a finite*}]

# ---- run_verdict: flat and drifting is not settled; flat and still is ----
set vdd 0.7; set tref 4e-9
set pairs {}; set c1a {}; set c1b {}
for {set i 0} {$i < 60} {incr i} {
    set t [expr {10e-9 + $i * 4e-9}]
    # the error falls from 40 ps to 0 over the first 20 cycles, then lies flat within 2 ps: flat over
    # cycles 16 .. 31 (run_end's index 16)
    lappend pairs [list $t [expr {$i < 20 ? (40 - 2 * $i) * 1e-12 : ($i % 2 ? 1e-12 : -1e-12)}]]
    # C1 drifting throughout at 0.35 mV/us (over DRIFT_TOL, 0.3) or at 0.25 (under it)
    lappend c1a [expr {0.38 + 0.35e3 * $t}]
    lappend c1b [expr {0.38 - 0.25e3 * $t}]
}
set tlast [expr {[lindex $pairs end 0] + 3e-9}]
set v1 [ok {run_verdict $pairs $c1a $tlast}]
check "verdict: flat but C1 drifting at 0.35 mV/us is still settling" [expr {[dict get $v1 state] eq "settling"}]
set v2 [ok {run_verdict $pairs $c1b $tlast}]
check "verdict: flat and C1 drifting at -0.25 mV/us: settled at 16, needs 16 + 16 + 32 - 1" [expr {[dict get $v2 state] eq "settled" && [dict get $v2 index] == 16 && [dict get $v2 need] == 63}]
set c1c [lmap t [lmap p $pairs {lindex $p 0}] {expr {$t < 150e-9 ? 0.38 + 1e3 * ($t - 150e-9) : 0.38}}]
set v3 [ok {run_verdict $pairs $c1c $tlast}]
check "verdict: C1 at 1 mV/us up to cycle 35, still after: settled once the drift over 16 cycles is in" [expr {[dict get $v3 state] eq "settled" && [dict get $v3 index] > 16 && [dict get $v3 index] <= 35}]
set c1s $c1b
set slip [lreplace $pairs 40 40 [list [lindex $pairs 40 0] 2.5e-9]]
check "verdict: a slip is lost whatever C1 does" [expr {[dict get [ok {run_verdict $slip $c1s $tlast}] state] eq "lost"}]

# ---- the deck's sources ----
set EDGE 25e-12
check "ref_pulse: the first edge's ramp starts half its width early, 4 ns period" [expr {[ref_pulse 0.7 10e-9] eq "PULSE(0 0.7 [expr {10e-9 - 15.625e-12}] 3.125e-11 3.125e-11 [expr {2e-9 - 3.125e-11}] 4e-9)"}]
check "ref_pulse: no edge yet is 1 s away (held low)" [string match "PULSE(0 0.7 1.0 *" [ref_pulse 0.7 {}]]
check "hold_pwl: three points, falling at thold" [expr {[hold_pwl 0.7 5e-9] eq "PWL(0 0.7 [expr {5e-9 - 15.625e-12}] 0.7 [expr {5e-9 + 15.625e-12}] 0)"}]
set deck [ok {pll_deck {corner tt vdd 0.7 header h.spice netlist n.spice} 11 {0.38 0.3795} {} {} 1e-7 steps 1e9}]
check "pll_deck: C1 at its own start, C2 and C3 at the preset" [string match "*.ic v(xpll.vctrl)=0.38 v(xpll.icp)=0.38 v(xpll.xlf.n1)=0.3795*" $deck]
check "pll_deck: only the bench's vectors kept" [string match "*\n.save v(ref) v(fb) v(clk_out) i(vpll) v(xpll.vctrl) v(xpll.icp) v(xpll.xlf.n1) v(xpll.up) v(xpll.dn)\n*" $deck]
check "pll_deck: a start of three values is refused" [fails {pll_deck {corner tt vdd 0.7 header h netlist n} 11 {0.38 0.37 0.36} {} {} 1e-7 steps 1e9} {*{V} or {V V1}*}]

# ---- the fixture's runs side by side ----
check "side_by_side: results in order" [expr {[ok {::avrin::fixture::side_by_side {{expr {1 + 2}} {string toupper ab} {llength {a b c d}}}}] eq {3 AB 4}}]
check "side_by_side: a failing script fails the whole, named" [fails {::avrin::fixture::side_by_side {{expr {1 + 2}} {error "no ring"}}} {*run 2 of 2: no ring*}]
# band_search_side on a stubbed fixture: code c runs at 3.0 + 0.1 c GHz at vmid (target 4 GHz: code 10
# equal, so fast; the logic's rule picks k_hi = 10 with C_hi - W = 0); the same choice as band_choice
# made one code at a time, in fewer rounds
namespace eval ::avrin::fixture {
    proc bias_vmid {corner} { return 0.35 }
    variable rounds 0
    proc frequencies {corner runs} {
        variable rounds
        incr rounds
        return [lmap r $runs {expr {3.0e9 + 0.1e9 * [lindex $r 0]}}]
    }
}
set r [ok {::avrin::fixture::band_search_side {} 4e9 [file join $here cases params_good.svh]}]
set serial [::avrin::fixture::band_choice [list apply {{c} { ::avrin::fixture::search_count [expr {3.0e9 + 0.1e9 * $c}] 4e9 32 }}] \
    [::avrin::fixture::read_params [file join $here cases params_good.svh]]]
check "band_search_side: the serial search's band (10)" [expr {[dict get $r band] == 10 && [dict get $serial band] == 10}]
check "band_search_side: its counts are the serial search's" [expr {[dict get $r count] == [dict get $serial count]}]
check "band_search_side: in 3 rounds or fewer" [expr {$::avrin::fixture::rounds <= 3}]
check "band_search_side: the band's frequency at vmid" [near [dict get $r f_hz] 4.0e9 1]
check "band_search_side: three slots run 6 runs (the serial search's 4 and 2 that might have followed)" [expr {[dict get $r runs] == 6}]
set ::avrin::fixture::SLOTS 1
set ::avrin::fixture::rounds 0
set r1 [ok {::avrin::fixture::band_search_side {} 4e9 [file join $here cases params_good.svh]}]
check "band_search_side: one slot runs the serial search's codes alone, in its order (8 12 10 9)" [expr {[dict get $r1 band] == 10 && [dict get $r1 runs] == [dict size [dict get $serial tried]] && [dict keys [dict get $r1 tried]] eq [dict keys [dict get $serial tried]]}]
set ::avrin::fixture::SLOTS 3

# ---- the pre-runs' and the main run's operating-point tries (pre_tries, main_tries, main_run_found) ----
set dflt $::avrin::fixture::tries
check "pre_tries: after a pre-run served free from a 10 GOhm finding run: free 1e10 first, then the shunts" \
    [expr {[pre_tries free 1e10] eq [list {free 1e10} {*}[lrange $dflt 1 end]]}]
check "pre_tries: after a shunted pre-run: the default tries" [expr {[pre_tries 1e9 {}] eq ""}]
check "pre_tries: after a free run with no finding run: the default tries" [expr {[pre_tries free {}] eq ""}]
check "main_tries: after a free pre-run from a finding run: its start first, then the default tries" \
    [expr {[main_tries free 1e9 /r/pll_pre.ic.used] eq [list {start /r/pll_pre.ic.used} {*}$dflt]}]
check "main_tries: after a pre-run with a 1e10 shunt: that shunt first, the rest in order" \
    [expr {[main_tries 1e10 {} /r/x] eq [list 1e10 free 1e9 1e8 3e9 3e8]}]
check "main_tries: after a free run with no finding run: the default tries" [expr {[main_tries free {} /r/x] eq ""}]
# main_run_found with stubbed runs: pass 1 served free at 1e10, pass 2 takes that first; the main run
# starts from the last pre-run's start
namespace eval ::stub {}
rename find_first_edge ::stub::find_first_edge
rename main_run ::stub::main_run
set seen_pre {}
proc find_first_edge {vstart thold deck tries} {
    lappend ::seen_pre $tries
    set ::avrin::fixture::served free; set ::avrin::fixture::found 1e10
    return [list 7.3e-9 7.5e-9 [dict create time {0 7.2e-9 7.5e-9} v(xpll.xlf.n1) {0.3 0.3001 0.3001}]]
}
proc main_run {vstart t0 thold deck tries} { set ::seen_main $tries; return [dict create verdict {} cpu_s 1 data x] }
set keep [lmap g {PHASE_STEP HOLD_LEAD HOLD_MIN HOLD_AFTER path dir} { expr {[info exists ::$g] ? [list $g [set ::$g]] : {}} }]
set PHASE_STEP 100e-12; set path 45e-12; set dir /r
if {![info exists HOLD_LEAD]} { set HOLD_LEAD 2e-9; set HOLD_MIN 0.3e-9; set HOLD_AFTER 0.5e-9 }
set mr [ok {main_run_found [list 0.3 0.3]}]
check "main_run_found: the first pre-run with the default tries, the second with free 1e10 first" \
    [expr {[llength $seen_pre] == 2 && [lindex $seen_pre 0] eq "" && [lindex $seen_pre 1] eq [list {free 1e10} {*}[lrange $dflt 1 end]]}]
check "main_run_found: the main run from the second pre-run's start (pll_pre.ic.used in the bench's folder)" \
    [expr {[info exists seen_main] && [lindex $seen_main 0] eq [list start [file join /r pll_pre.ic.used]]}]
rename find_first_edge {}; rename main_run {}
rename ::stub::find_first_edge find_first_edge
rename ::stub::main_run main_run
foreach kv $keep { if {[llength $kv]} { set ::[lindex $kv 0] [lindex $kv 1] } }

# ---- ratio_m and tmax_at: the loop bench's ratio, its parameter ----
# no argument: M = 8 (the sign-off's N = 16); each of the divider's ratios gives N / 2; anything else refused
check "ratio_m: none given is M = 8" [expr {[ok {::avrin::loopm::ratio_m {}}] == 8}]
check "ratio_m: N = 10 is M = 5" [expr {[ok {::avrin::loopm::ratio_m {10}}] == 5}]
check "ratio_m: N = 18 is M = 9" [expr {[ok {::avrin::loopm::ratio_m {18}}] == 9}]
check "ratio_m: N = 12 is M = 6, not 12 or 24" [expr {[ok {::avrin::loopm::ratio_m {12}}] == 6}]
check "ratio_m: an odd N refused" [fails {::avrin::loopm::ratio_m {15}} "*10, 12, 14, 16 or 18*"]
check "ratio_m: N = 20 refused" [fails {::avrin::loopm::ratio_m {20}} "*not '20'*"]
check "ratio_m: N = 8 refused" [fails {::avrin::loopm::ratio_m {8}} "*not '8'*"]
check "ratio_m: a garbled N refused" [fails {::avrin::loopm::ratio_m {1O}} "*not '1O'*"]
check "ratio_m: two arguments refused" [fails {::avrin::loopm::ratio_m {10 12}} "*one argument at most*"]
# 5 ps at N = 16 and below (the text of the N = 16 bench's step, so that its decks are unchanged), 50 steps
# a cycle above: 4.444 ps at 4.5 GHz
check "tmax_at: N = 16 is 5e-12 itself" [expr {[ok {::avrin::loopm::tmax_at 8}] eq "5e-12"}]
check "tmax_at: N = 10 is 5 ps" [expr {[ok {::avrin::loopm::tmax_at 5}] eq "5e-12"}]
check "tmax_at: N = 18 is 50 steps of 4.5 GHz" [near [ok {::avrin::loopm::tmax_at 9}] 4.4444444e-12 1e-18]
check "find_max_at: 12e-9 itself at N = 16" [expr {[ok {::avrin::loopm::find_max_at 8}] eq "12e-9"}]
check "find_max_at: 12 ns at N = 18" [expr {[ok {::avrin::loopm::find_max_at 9}] eq "12e-9"}]
check "find_max_at: 16.5 ns at N = 10" [near [ok {::avrin::loopm::find_max_at 5}] 16.5e-9 1e-15]
check "find_max_at: 14.5 ns at N = 12" [near [ok {::avrin::loopm::find_max_at 6}] 14.5e-9 1e-15]
check "find_max_at: M = 4 refused" [fails {::avrin::loopm::find_max_at 4} "*not 5..9*"]
check "tmax_at: M = 10 refused" [fails {::avrin::loopm::tmax_at 10} "*not 5..9*"]
check "tmax_at: a garbled M refused" [fails {::avrin::loopm::tmax_at 8.0} "*not 5..9*"]

puts "$passed passed, $failed failed"
