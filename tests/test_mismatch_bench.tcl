# Tests of the mismatch bench's measurements and decks (benches/lib/mismatch_bench.tcl): the charge of a
# cycle, the offsets and charges of measured cycles, the zero-charge offset, the ring's verdict, the
# worst picks, the pump's deviation, the shunts' share, a seed's figures; signals of known answer,
# unequal values in both orders, garbled and missing inputs. (The offsets themselves are
# benches/lib/mismatch.tcl's, tested in test_mismatch.tcl.)
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
source [file join $root benches lib ngspice.tcl]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib fixture.tcl]
source [file join $root benches lib pll_run.tcl]
source [file join $root benches lib vco_ramp.tcl]
source [file join $root benches lib mismatch_bench.tcl]
source [file join $here check.tcl]
set tref [expr {1.0 / $FREF}]
proc slurp {path} { set fh [open $path]; set t [read $fh]; close $fh; return $t }
proc errs {script pattern} {
    if {![catch {uplevel #0 $script} m]} { return 0 }
    if {[string match $pattern $m]} { return 1 }
    puts "  error '$m' does not match '$pattern'"
    return 0
}

# ---- charge: the trapezoidal integral over a window ----
check "charge: 1 uA for 4 ns is 4 fC" [near [ok {::avrin::mmb::charge {0 1e-9 2e-9 4e-9} {1e-6 1e-6 1e-6 1e-6} 0 4e-9}] 4e-15 1e-24]
# a triangle 0 -> 10 uA -> 0 over 0..20 ps: 0.1 fC; the window's ends interpolated
check "charge: a 20 ps triangle of 10 uA is 0.1 fC" [near [ok {::avrin::mmb::charge {0 10e-12 20e-12 30e-12} {0 10e-6 0 0} 0 30e-12}] 1e-16 1e-26]
check "charge: half the triangle (0 .. 10 ps) is 0.05 fC" [near [ok {::avrin::mmb::charge {0 10e-12 20e-12 30e-12} {0 10e-6 0 0} 0 10e-12}] 5e-17 1e-26]
check "charge: a window end inside a segment (5 .. 10 ps) is 0.0375 fC" [near [ok {::avrin::mmb::charge {0 10e-12 20e-12} {0 10e-6 0} 5e-12 10e-12}] 3.75e-17 1e-26]
check "charge: a negative current gives a negative charge" [near [ok {::avrin::mmb::charge {0 1e-9} {-2e-6 -2e-6} 0 1e-9}] -2e-15 1e-24]
check "charge: a window outside the record is an error" [errs {::avrin::mmb::charge {0 1e-9} {1 1} 0 2e-9} "*outside the record*"]
check "charge: an empty window is an error" [errs {::avrin::mmb::charge {0 1e-9} {1 1} 5e-10 5e-10} "*empty*"]
check "charge: lists of unequal length are an error" [errs {::avrin::mmb::charge {0 1e-9 2e-9} {1 1} 0 1e-9} "*equal length*"]
check "charge: a garbled current is an error" [errs {::avrin::mmb::charge {0 1e-9 2e-9} {1 nan 1} 0 1e-9} "*not a finite number*"]
check "charge: time that does not rise is an error" [errs {::avrin::mmb::charge {0 1e-9 1e-9} {1 1 1} 0 1e-9} "*does not rise*"]

# ---- cycle_points: a record of known edges and charges ----
# ref rises (vdd/2 crossing) at 10 ns and 14 ns; fb 12 ps after the first and 30 ps before the second;
# the pin delivers +50 uA for 40 ps after each ref edge and -50 uA for 28 ps after each fb edge:
# charges +0.6 fC and +0.6 fC... made unequal: the second cycle's sink lasts 52 ps (-0.6 fC net: 2 - 2.6)
proc ramp_edges {edges t} {
    # 0 V before, 0.7 V after each rising edge (a 2 ps ramp), low again 2 ns later
    foreach e $edges {
        if {$t >= $e - 1e-12 && $t <= $e + 2e-9} {
            if {$t <= $e + 1e-12} { return [expr {0.35 + 0.35 * ($t - $e) / 1e-12}] }
            if {$t >= $e + 2e-9 - 1e-12} { return [expr {0.35 - 0.35 * ($t - $e - 2e-9) / 1e-12}] }
            return 0.7
        }
    }
    return 0.0
}
proc make_record {ref fb pulses} {
    # pulses: {start length current} ...; the times: 1 ps apart near edges, coarse elsewhere
    set ts {}
    for {set t 6e-9} {$t < 18e-9} {set t [expr {$t + 100e-12}]} { lappend ts $t }
    foreach e [concat $ref $fb] { for {set d -5} {$d <= 80} {incr d} { lappend ts [expr {$e + $d * 1e-12}] } }
    foreach e [concat $ref $fb] { for {set d -5} {$d <= 5} {incr d} { lappend ts [expr {$e + 2e-9 + $d * 1e-12}] } }
    foreach p $pulses { lassign $p s l i; lappend ts [expr {$s + 0.001e-12}] [expr {$s + $l - 0.001e-12}] }
    set ts [lsort -real -unique $ts]
    set vr {}; set vf {}; set ii {}
    foreach t $ts {
        lappend vr [ramp_edges $ref $t]
        lappend vf [ramp_edges $fb $t]
        set i 0.0
        foreach p $pulses { lassign $p s l c; if {$t > $s && $t < $s + $l} { set i [expr {$i + $c}] } }
        lappend ii $i
    }
    return [dict create time $ts v(ref) $vr v(fb) $vf i(vmeas) $ii]
}
set refs {10e-9 14e-9}
set fbs [list 10.012e-9 13.970e-9]
set pulses [list [list 10e-9 40e-12 50e-6] [list 10.012e-9 28e-12 -50e-6] [list 14e-9 40e-12 50e-6] [list 13.970e-9 52e-12 -50e-6]]
set rec [make_record $refs $fbs $pulses]
set pts [ok {::avrin::mmb::cycle_points $rec 0.7 $tref $fbs}]
check "cycle_points: two cycles" [expr {[llength $pts] == 2}]
check "cycle_points: fb 12 ps late is +12 ps" [near [lindex $pts 0 0] 12e-12 0.05e-12]
check "cycle_points: fb 30 ps early is -30 ps" [near [lindex $pts 1 0] -30e-12 0.05e-12]
# 50 uA x (40 - 28) ps = 0.6 fC; 50 uA x (40 - 52) ps = -0.6 fC (each pulse's ends within 0.001 ps)
check "cycle_points: the first cycle's charge +0.6 fC" [near [lindex $pts 0 1] 0.6e-15 0.002e-15]
check "cycle_points: the second cycle's charge -0.6 fC" [near [lindex $pts 1 1] -0.6e-15 0.002e-15]
# the planned times are near, not exact (the run's own edges decide)
set pts2 [ok {::avrin::mmb::cycle_points $rec 0.7 $tref {10.1e-9 13.9e-9}}]
check "cycle_points: planned times 0.1 ns off give the same points" [expr {$pts2 eq $pts}]
# swapped ref and fb: the offsets change sign
set recs [dict create time [dict get $rec time] v(ref) [dict get $rec v(fb)] v(fb) [dict get $rec v(ref)] i(vmeas) [dict get $rec i(vmeas)]]
set pts3 [ok {::avrin::mmb::cycle_points $recs 0.7 $tref $fbs}]
check "cycle_points: ref and fb swapped, the first offset is -12 ps" [near [lindex $pts3 0 0] -12e-12 0.05e-12]
check "cycle_points: a planned cycle with no edge is an error" [errs {::avrin::mmb::cycle_points $rec 0.7 $tref {12e-9}} "*0 divided edges*"]
check "cycle_points: a record without i(vmeas) is an error" [errs {::avrin::mmb::cycle_points [dict remove $rec i(vmeas)] 0.7 $tref $fbs} "*no i(vmeas)*"]
check "cycle_points: a window past the record's end is an error" [errs {::avrin::mmb::cycle_points $rec 0.7 $tref {17.5e-9}} "*edges*"]

# ---- zero_offset: the deliberately unbalanced pump of the case file, zero at 23.7 ps ----
set table {}
foreach line [split [slurp [file join $here cases mismatch_bench_balance_table.txt]] \n] {
    if {[regexp {^\s*(#|$)} $line]} continue
    lappend table [list [lindex $line 0] [lindex $line 1]]
}
set z [ok {::avrin::mmb::zero_offset $table}]
check "zero_offset: the case's zero is 23.7 ps" [expr {$z ne "" && [near [dict get $z zero] 23.7e-12 1e-18]}]
check "zero_offset: the case's slope is 50 uA" [expr {$z ne "" && [near [dict get $z slope] 50e-6 1e-12]}]
check "zero_offset: bracketed" [expr {$z ne "" && [dict get $z bracketed] == 1}]
set zr [ok {::avrin::mmb::zero_offset [lreverse $table]}]
check "zero_offset: the points in the other order, the same zero" [expr {$zr ne "" && [near [dict get $zr zero] 23.7e-12 1e-18]}]
# a factor of 2 in the current halves the offset of a given charge: Q = 100 uA x (offset - 23.7 ps)
set t2 [lmap p $table { list [lindex $p 0] [expr {100e-6 * ([lindex $p 0] - 23.7e-12)}] }]
check "zero_offset: the slope doubled is read as 100 uA" [near [dict get [::avrin::mmb::zero_offset $t2] slope] 100e-6 1e-12]
# the nominal case: a balanced pump, zero at 0 exactly
check "zero_offset: a balanced table gives 0" [near [dict get [::avrin::mmb::zero_offset {{-8e-12 -0.4e-15} {8e-12 0.4e-15}}] zero] 0.0 1e-20]
check "zero_offset: a point at zero charge is the zero" [near [dict get [::avrin::mmb::zero_offset {{-8e-12 -0.4e-15} {5e-12 0.0} {9e-12 0.2e-15}}] zero] 5e-12 1e-20]
# no bracket: an error, or with extrapolation the line through the two of least |charge|
check "zero_offset: no bracket is an error" [errs {::avrin::mmb::zero_offset {{-60e-12 -4e-15} {60e-12 -1e-15}}} "*bracket*"]
set ze [ok {::avrin::mmb::zero_offset {{-60e-12 -4e-15} {0 -2.5e-15} {60e-12 -1e-15}} 1}]
check "zero_offset: extrapolated to +100 ps" [expr {$ze ne "" && [near [dict get $ze zero] 100e-12 1e-18] && [dict get $ze bracketed] == 0}]
check "zero_offset: a charge falling with the offset is an error (a swapped sign)" [errs {::avrin::mmb::zero_offset {{-10e-12 1e-15} {10e-12 -1e-15}}} "*does not rise*"]
check "zero_offset: one point is an error" [errs {::avrin::mmb::zero_offset {{-10e-12 1e-15}}} "*two*"]
check "zero_offset: a garbled charge is an error" [errs {::avrin::mmb::zero_offset {{-10e-12 -1e-15} {10e-12 x}}} "*not a finite number*"]
check "zero_offset: an offset given twice is an error" [errs {::avrin::mmb::zero_offset {{-10e-12 -1e-15} {-10e-12 1e-15}}} "*twice*"]
check "zero_offset: a point that is not a pair is an error" [errs {::avrin::mmb::zero_offset {{-10e-12 -1e-15} {10e-12}}} "*pair*"]

# ---- ring_verdict: synthetic rings at 4 GHz ----
# vdiff a sine of amplitude A(t); divclk a square following its sign (rail to rail; its crossings fall
# between 2 ps samples, so the frequency reads within 0.25 %)
proc ring_record {f amp_of {swing 0.7} {t1 13e-9} {fend ""}} {
    set ts {}; set vd {}; set dc {}
    set ph 0.0
    set dt 2e-12
    for {set t 0.0} {$t <= $t1} {set t [expr {$t + $dt}]} {
        set ff [expr {$fend eq "" ? $f : $f + ($fend - $f) * $t / $t1}]
        set ph [expr {$ph + 2 * acos(-1) * $ff * $dt}]
        set a [{*}$amp_of $t]
        lappend ts $t
        lappend vd [expr {$a * sin($ph)}]
        lappend dc [expr {$a > 0 ? ((sin($ph) > 0) ? $swing : 0.7 - $swing) : 0.35 * 0}]
    }
    return [list $ts $vd $dc]
}
proc steady {t} { return 0.28 }
proc decaying {t} { return [expr {0.28 * exp(-$t / 20e-9)}] }
proc dead {t} { return 0.0 }
lassign [ring_record 4e9 steady] ts vd dc
set v [ok {::avrin::mmb::ring_verdict $ts $vd $dc 0.7 7e-9 8}]
check "ring_verdict: a steady ring holds" [expr {$v ne "" && [dict get $v stops] == 0}]
check "ring_verdict: its frequency 4 GHz" [expr {$v ne "" && [near [dict get $v f_hz] 4e9 1e7]}]
check "ring_verdict: its amplitude ratio 1" [expr {$v ne "" && [near [dict get $v amp_ratio] 1.0 0.01]}]
# a ring whose amplitude decays with a 20 ns time constant (loses 10 % over 2 ns): it stops
lassign [ring_record 4e9 decaying] ts vd dc
set v [ok {::avrin::mmb::ring_verdict $ts $vd $dc 0.7 7e-9 8}]
check "ring_verdict: a decaying ring (edges still there) stops" [expr {$v ne "" && [dict get $v stops] == 1 && [string match "*amplitude*" [dict get $v why]]}]
# no oscillation: no edges
lassign [ring_record 4e9 dead] ts vd dc
set v [ok {::avrin::mmb::ring_verdict $ts $vd $dc 0.7 7e-9 8}]
check "ring_verdict: a dead ring stops (no edges)" [expr {$v ne "" && [dict get $v stops] == 1 && [string match "*rising edges*" [dict get $v why]]}]
# a frequency that does not hold: 4 GHz falling to 3 GHz over the run
lassign [ring_record 4e9 steady 0.7 13e-9 3e9] ts vd dc
set v [ok {::avrin::mmb::ring_verdict $ts $vd $dc 0.7 7e-9 8}]
check "ring_verdict: a ring whose frequency drifts 2 % in 2 ns stops" [expr {$v ne "" && [dict get $v stops] == 1 && [string match "*frequency*" [dict get $v why]]}]
# the divider's clock at half swing (0.175 .. 0.525 V): the buffer does not drive the divider
lassign [ring_record 4e9 steady 0.525] ts vd dc
set v [ok {::avrin::mmb::ring_verdict $ts $vd $dc 0.7 7e-9 8}]
check "ring_verdict: a divider clock short of the rails stops" [expr {$v ne "" && [dict get $v stops] == 1 && [string match "*rail*" [dict get $v why]]}]
# too few edges for the periods asked: 16 periods of 4 GHz after 9 ns in a 13 ns record
lassign [ring_record 4e9 steady] ts vd dc
set v [ok {::avrin::mmb::ring_verdict $ts $vd $dc 0.7 9e-9 8}]
check "ring_verdict: 16 edges where 17 are needed stops" [expr {$v ne "" && [dict get $v stops] == 1}]
check "ring_verdict: a garbled record is an error" [errs {::avrin::mmb::ring_verdict {0 1e-9 x} {0 1 0} {0 1 0} 0.7 0 1} "*not a finite number*"]
check "ring_verdict: lists of unequal length are an error" [errs {::avrin::mmb::ring_verdict {0 1e-9} {0 1 0} {0 1} 0.7 0 1} "*equal length*"]

# ---- worst picks, both orders ----
check "worst_abs: the negative worst" [expr {[ok {::avrin::mmb::worst_abs {1 12.0 2 -30.5 3 29.0}}] eq {30.5 2}}]
check "worst_abs: the other order" [expr {[ok {::avrin::mmb::worst_abs {3 29.0 2 -30.5 1 12.0}}] eq {30.5 2}}]
check "worst_abs: a positive worst" [expr {[ok {::avrin::mmb::worst_abs {1 -12.0 2 40.25}}] eq {40.25 2}}]
check "worst_abs: the positive worst first" [expr {[ok {::avrin::mmb::worst_abs {2 40.25 1 -12.0}}] eq {40.25 2}}]
check "worst_abs: a garbled figure is an error" [errs {::avrin::mmb::worst_abs {1 12.0 2 abc}} "*not a number*"]
check "worst_abs: no figures is an error" [errs {::avrin::mmb::worst_abs {}} "*no figures*"]
set nom {up 50e-6 dn 52e-6}
set d [ok {::avrin::mmb::icp_dev $nom {1 {up 55e-6 dn 52e-6} 2 {up 50e-6 dn 39e-6}}}]
check "icp_dev: seed 2's dn current 25 % low is the worst" [expr {$d ne "" && [near [dict get $d pct] 25.0 1e-9] && [dict get $d seed] == 2 && [dict get $d dir] eq "dn"}]
set d [ok {::avrin::mmb::icp_dev $nom {2 {up 50e-6 dn 39e-6} 1 {up 65e-6 dn 52e-6}}}]
check "icp_dev: the other order, seed 1's up 30 % high" [expr {$d ne "" && [near [dict get $d pct] 30.0 1e-9] && [dict get $d seed] == 1 && [dict get $d dir] eq "up"}]
check "icp_dev: against the dn nominal, not the up one" [near [dict get [::avrin::mmb::icp_dev $nom {1 {up 50e-6 dn 52e-6}}] pct] 0.0 1e-9]
check "icp_dev: a missing current is an error" [errs {::avrin::mmb::icp_dev $nom {1 {up 50e-6}}} "*no dn*"]
check "icp_dev: a current that is not positive is an error" [errs {::avrin::mmb::icp_dev $nom {1 {up 50e-6 dn -5e-6}}} "*not positive*"]
check "icp_dev: a garbled nominal is an error" [errs {::avrin::mmb::icp_dev {up x dn 52e-6} {1 {up 50e-6 dn 52e-6}}} "*nominal*"]

# ---- the node shunts' conductance on the held pin, and its share at a deck's setting ----
# I(R) = I0 + G/R with I0 = -3 pA, G = -1.1 A x Ohm (-1.1 nA at 1 GOhm)
set i_r1 [expr {-3e-12 - 1.1 / 1e9}]
set i_r2 [expr {-3e-12 - 1.1 / 1e10}]
set g [ok {::avrin::mmb::shunt_conductance $i_r1 $i_r2 1e9 1e10}]
check "shunt_conductance: G = -1.1 A Ohm" [near $g -1.1 1e-9]
check "shunt_conductance: the shunts in the other order, the same G" [near [ok {::avrin::mmb::shunt_conductance $i_r2 $i_r1 1e10 1e9}] -1.1 1e-9]
check "shunt_share: -1.1 nA at 1 GOhm" [near [ok {::avrin::mmb::shunt_share $g ".options method=trap rshunt=1e9"}] -1.1e-9 1e-18]
check "shunt_share: -0.11 nA at 10 GOhm" [near [ok {::avrin::mmb::shunt_share $g ".options method=trap noopiter gminsteps=0 rshunt=1e10"}] -1.1e-10 1e-19]
check "shunt_share: no rshunt, no share" [expr {[ok {::avrin::mmb::shunt_share $g ".options method=trap\n.include /x/a.ic"}] == 0.0}]
check "shunt_conductance: a garbled current is an error" [errs {::avrin::mmb::shunt_conductance $i_r1 x 1e9 1e10} "*not a number*"]
check "shunt_conductance: one shunt twice is an error" [errs {::avrin::mmb::shunt_conductance $i_r1 $i_r2 1e9 1e9} "*two positive*"]
check "shunt_share: a garbled rshunt is an error" [errs {::avrin::mmb::shunt_share $g ".options rshunt=abc"} "*not a resistance*"]

# ---- the nominal's operating point as .nodeset lines ----
set listing "Initial Transient Solution\n--------------------------\n\nNode                                   Voltage\n----                                   -------\nvdd                                        0.7\nxbias.na                              0.290133\noutp                                      0.7\nxcp.n3#dint                          0.38\nvout#branch                      -1.2e-05\nicp                                   0.3815\n\nNo. of Data Rows : 2\n"
set ns [ok {::avrin::mmb::nodeset_lines $listing {outp}}]
check "nodeset_lines: the nodes, less internal, branch and skipped ones" [expr {$ns eq ".nodeset v(vdd)=0.7 v(xbias.na)=0.290133 v(icp)=0.3815"}]
check "nodeset_lines: only the nodes KEEP matches" [expr {[ok {::avrin::mmb::nodeset_lines $listing {} {^(xbias\.|icp$)}}] eq ".nodeset v(xbias.na)=0.290133 v(icp)=0.3815"}]
set many "Initial Transient Solution\n\nNode Voltage\n"
for {set i 0} {$i < 10} {incr i} { append many "n$i $i.5\n" }
check "nodeset_lines: eight nodes a line" [expr {[llength [split [ok {::avrin::mmb::nodeset_lines $many {}}] \n]] == 2}]
check "nodeset_lines: a log without the listing is an error" [errs {::avrin::mmb::nodeset_lines "No. of Data Rows : 2" {}} "*no initial transient solution*"]
check "nodeset_lines: a garbled row is an error" [errs {::avrin::mmb::nodeset_lines "Initial Transient Solution\n\nvdd 0.7\nxbias.na nan?\n" {}} "*not a node and a voltage*"]
check "nodeset_lines: an empty listing is an error" [errs {::avrin::mmb::nodeset_lines "Initial Transient Solution\n\nvout#branch 1e-5\n\n" {}} "*no node*"]
set oo [ok {::avrin::mmb::op_only "* t\nv1 a 0 1\n.meas tran x find v(a) at=1n\n.tran 1p 15n 0 5e-12\n.control\nrun\nwrdata f v(a)\n.endc\n.end"}]
check "op_only: two steps, no measures, its own .control" [expr {$oo eq "* t\nv1 a 0 1\n.tran 1p 2p 0 1p\n.control\nrun\n.endc\n.end"}]
check "op_only: a deck without .tran is an error" [errs {::avrin::mmb::op_only "* t\nv1 a 0 1\n.end"} "*0 .tran*"]

# ---- a seed's figures ----
set req $::avrin::mmb::REQUIRED
set f [ok {::avrin::mmb::parse_figures [slurp [file join $here cases mismatch_bench_seed_good.txt]] $req}]
check "parse_figures: the good case's static phase" [expr {$f ne "" && [dict get $f static_phase_ps] == -12.5}]
check "parse_figures: notes are not figures" [expr {$f ne "" && ![dict exists $f note]}]
check "parse_figures: a garbled number is an error" [errs {::avrin::mmb::parse_figures [slurp [file join $here cases mismatch_bench_seed_garbled.txt]] $req} "*static_phase_ps*not a number*"]
check "parse_figures: a missing figure is an error" [errs {::avrin::mmb::parse_figures [slurp [file join $here cases mismatch_bench_seed_missing.txt]] $req} "*no 'ring_stops'*"]
check "parse_figures: a figure printed twice is an error" [errs {::avrin::mmb::parse_figures "ring_stops = 0\nring_stops = 1" {ring_stops}} "*twice*"]
check "parse_figures: an empty output is an error" [errs {::avrin::mmb::parse_figures "" $req} "*no 'static_phase_ps'*"]

# ---- the reference's PWL and the decks ----
set pwl [ok {::avrin::mmb::ref_pwl {10e-9 14e-9} 0.7}]
check "ref_pwl: 2 points and 4 a edge" [expr {[llength $pwl] == 2 + 2 * 8}]
check "ref_pwl: the first edge's ramp centred on 10 ns" [expr {[near [expr {([lindex $pwl 2] + [lindex $pwl 4]) / 2}] 10e-9 1e-18] && [lindex $pwl 5] == 0.7}]
check "ref_pwl: high for half a period" [near [expr {[lindex $pwl 6] - [lindex $pwl 2]}] 2e-9 1e-18]
check "ref_pwl: edges out of order are an error" [errs {::avrin::mmb::ref_pwl {14e-9 10e-9} 0.7} "*does not follow*"]
set corner [dict create corner tt header /h/header.spice netlist /h/cells.spice dir /h/run vdd 0.7]
set sd [ok {::avrin::mmb::static_deck $corner 0.3837 "* title" 1e9}]
set lines [split $sd \n]
set xs [lsearch -all -inline -regexp $lines {^x}]
check "static_deck: the bias first, the pump second (the same draws as the other decks)" [expr {[string match "xbias *" [lindex $xs 0]] && [string match "xcp *" [lindex $xs 1]]}]
check "static_deck: the pin held at the lock control through vmeas" [expr {[lsearch -exact $lines "vmeas icp icp_h 0"] >= 0 && [lsearch -exact $lines "vout vdd icp_h {vdd-0.3837}"] >= 0}]
check "static_deck: the reference through BUFx2 and BUFx4" [expr {[lsearch -exact $lines "xrefb1 0 vdd_b ref_a ref_b BUFx2_ASAP7_75t_R"] >= 0 && [lsearch -exact $lines "xrefb2 0 vdd_b ref_b ref BUFx4_ASAP7_75t_R"] >= 0}]
check "static_deck: fb from the divider, clocked at 4 GHz" [expr {[lsearch -exact $lines "xdiv divclk m0 m1 m2 m3 fb vdd 0 divider"] >= 0 && [string match "*2.5e-10)" [lsearch -inline -glob $lines "vclk *"]]}]
check "static_deck: M = 8 on the ratio pins" [expr {[lsearch -exact $lines "rtie_m3 vdd_b m3 1k"] >= 0 && [lsearch -exact $lines "rtie_m0 m0 0 1k"] >= 0}]
check "static_deck: the options line of the try" [expr {[lsearch -exact $lines ".options method=trap rshunt=1e9"] >= 0}]
set want [list {.ic v(xdiv.x1.s3)=0 v(xdiv.x1.a)={vdd} v(xdiv.q2)={vdd} v(xdiv.q2b)=0} {.ic v(xdiv.x2.c0)={1*vdd} v(xdiv.x2.c0b)={0*vdd} v(xdiv.x2.f0_sa)={0*vdd}} {.ic v(xdiv.x2.c1)={0*vdd} v(xdiv.x2.c1b)={1*vdd} v(xdiv.x2.f1_sa)={1*vdd}} {.ic v(xdiv.x2.r)={0*vdd} v(xdiv.x2.rb)={1*vdd} v(xdiv.x2.f4_sa)={1*vdd}}]
check "static_deck: the divider started by .ic (q2 high, the counter in its terminal state 1, r low)" [expr {[llength [lmap w $want { expr {[lsearch -exact $lines $w] >= 0 ? 1 : [continue]} }]] == 4}]
check "start_edge: fb's first edge (0.32 ns) less the path's 45 ps" [near [ok {::avrin::mmb::start_edge}] 0.275e-9 1e-18]
set vref [lsearch -inline -glob $lines "vref *"]
check "static_deck: the reference source with one edge on fb's first, then low" [expr {[regexp {^vref ref_src 0 PWL\((.*)\)$} $vref -> pts] && [llength $pts] == 10 && [near [expr {([lindex $pts 2] + [lindex $pts 4]) / 2}] 0.275e-9 1e-18] && [lindex $pts 5] == 0.7 && [lindex $pts end] == 0}]
check "static_deck: the .ic lines before the .tran" [expr {[lsearch -regexp $lines {^\.ic }] >= 0 && [lsearch -regexp $lines {^\.ic }] < [lsearch -regexp $lines {^\.tran }]}]
# div_start_ic: the state's bits on c0..c3 (lowest first), each master at its flip-flop's value
set ic [ok {::avrin::mmb::div_start_ic xd 6}]
set want6 [list {.ic v(xd.x2.c0)={0*vdd} v(xd.x2.c0b)={1*vdd} v(xd.x2.f0_sa)={1*vdd}} {.ic v(xd.x2.f0_ma)={0*vdd} v(xd.x2.f0_mb)={1*vdd} v(xd.x2.f0_mf)={0*vdd}} \
    {.ic v(xd.x2.c1)={1*vdd} v(xd.x2.c1b)={0*vdd} v(xd.x2.f1_sa)={0*vdd}} {.ic v(xd.x2.f1_ma)={1*vdd} v(xd.x2.f1_mb)={0*vdd} v(xd.x2.f1_mf)={1*vdd}} \
    {.ic v(xd.x2.c2)={1*vdd} v(xd.x2.c2b)={0*vdd} v(xd.x2.f2_sa)={0*vdd}} {.ic v(xd.x2.f2_ma)={1*vdd} v(xd.x2.f2_mb)={0*vdd} v(xd.x2.f2_mf)={1*vdd}} \
    {.ic v(xd.x2.c3)={0*vdd} v(xd.x2.c3b)={1*vdd} v(xd.x2.f3_sa)={1*vdd}} {.ic v(xd.x2.f3_ma)={0*vdd} v(xd.x2.f3_mb)={1*vdd} v(xd.x2.f3_mf)={0*vdd}} \
    {.ic v(xd.x2.r)={0*vdd} v(xd.x2.rb)={1*vdd} v(xd.x2.f4_sa)={1*vdd}} {.ic v(xd.x2.f4_ma)={0*vdd} v(xd.x2.f4_mb)={1*vdd} v(xd.x2.f4_mf)={0*vdd}}]
check "div_start_ic: 11 lines (q2, then two a flip-flop)" [expr {[llength $ic] == 11}]
check "div_start_ic: state 6 is c0 low, c1 and c2 high, c3 low, each master at its flip-flop's value, r low" [expr {[lrange $ic 1 end] eq $want6}]
check "div_start_ic: state 9 the other way round (c0 and c3 high), r low whatever the state" [string match "*c0)=\{1\*vdd\}*c1)=\{0\*vdd\}*c2)=\{0\*vdd\}*c3)=\{1\*vdd\}*x2.r)=\{0\*vdd\}*f4_ma)=\{0\*vdd\}*" [join [ok {::avrin::mmb::div_start_ic xd 9}] \n]]
check "div_start_ic: a state of 16 is an error" [errs {::avrin::mmb::div_start_ic xd 16} "*not an integer 0 to 15*"]
check "div_start_ic: a garbled state is an error" [errs {::avrin::mmb::div_start_ic xd 1x} "*not an integer 0 to 15*"]
check "div_start_ic: a negative state is an error" [errs {::avrin::mmb::div_start_ic xd -1} "*not an integer 0 to 15*"]
set id [ok {::avrin::mmb::icp_deck $corner 0.3837 "* title" 1e9}]
check "icp_deck: both off at 1 and 10 GOhm for the shunts' share" [string match "*option rshunt=1e9\nop\nlet icp_off_r1_a = i(vmeas)*option rshunt=1e10\nop\nlet icp_off_r2_a = i(vmeas)*" $id]
check "icp_deck: up held on, then dn" [string match "*alter vup dc = 0.7*icp_up_a*alter vdn dc = 0.7*icp_dn_a = -i(vmeas)*" $id]
# an options line without a shunt (a stand-in for op_options, for this case only)
rename ::avrin::fixture::op_options ::real_op_options
proc ::avrin::fixture::op_options {setting} { return ".options method=trap" }
set id2 [ok {::avrin::mmb::icp_deck $corner 0.3837 "* title" any}]
rename ::avrin::fixture::op_options {}
rename ::real_op_options ::avrin::fixture::op_options
check "icp_deck: with no shunt of its own, the same two shunted points" [expr {$id2 ne "" && [string match "*.options method=trap\n*" $id2] && [string match "*icp_dn_a*option rshunt=1e9*option rshunt=1e10*" $id2]}]
set rd [ok {::avrin::mmb::ring_deck $corner 11 0.3837 "* title" 1e9}]
check "ring_deck: none of the fixture's frequency measures" [expr {$rd ne "" && ![regexp -nocase -line {^\.meas\w*\s+tran\s+(t_a|t_b|f_hz)\M} $rd]}]
set want_meas {.meas tran ring_enough when v(divclk)={vdd/2} rise=18 from=7e-09}
check "ring_deck: one measure, the 18th rising edge of divclk after T_RING (7 ns), and autostop" [expr {[llength [regexp -all -inline -line -nocase {^\.meas.*$} $rd]] == 1 && [lsearch -exact [split $rd \n] $want_meas] >= 0 && [llength [regexp -all -inline -line {^\.options autostop$} $rd]] == 1}]
check "ring_deck: run to T_RING + RING_AFTER (13 ns)" [regexp -line {^\.tran 1p 1.3e-08 0 } $rd]
check "ring_deck: the fixture's oscillator in band 11 at the lock control" [expr {[string match "*vctl vdd vctrl {vdd-0.3837}*" $rd] && [string match "*rtie_b0 vdd_b b0 1k*rtie_b1 vdd_b b1 1k*rtie_b2 b2 0 1k*rtie_b3 vdd_b b3 1k*" $rd]}]
check "ring_deck: one .end, at the end" [expr {[llength [regexp -all -inline -line {^\.end$} $rd]] == 1 && [string match "*.endc\n.end" $rd]}]
check "ring_deck: the .control section ends with quit (no second run of the analysis in batch mode)" [string match "*\nrun\n*wrdata *\nquit\n.endc\n.end" $rd]
set rl [split $rd \n]
check "ring_deck: the divider cut to the oscillator bench's input stage (div2_tspc, the counter's clock load on q2)" [expr {[lsearch -exact $rl "xd2 divclk q2 q2b vdd 0 div2_tspc"] >= 0 && [lsearch -exact $rl "ccnt q2 0 {0.4f*cscale}"] >= 0 && [lsearch -exact $rl "cw_q2 q2 0 {cwire}"] >= 0 && [lsearch -exact $rl "cw_q2b q2b 0 {cwire}"] >= 0}]
check "ring_deck: no counter, no ratio pins, no fb" [expr {![regexp -nocase -line {^(xdiv|rtie_m\d)\M} $rd] && ![regexp -nocase -line {^\S+\s+fb\s} $rd]}]
check "ring_deck: the input stage where the divider was (after both buffers, before the clock root: the same draws)" [expr {[lsearch -glob $rl "xbd *"] < [lsearch -glob $rl "xd2 *"] && [lsearch -glob $rl "xd2 *"] < [lsearch -glob $rl "xroot *"]}]
check "divider_stage: the oscillator bench's lines" [expr {[ok {::avrin::vcoramp::divider_stage divclk 0.4f}] eq [list "xd2 divclk q2 q2b vdd 0 div2_tspc" "ccnt q2 0 {0.4f*cscale}"]}]
# the fixture's deck without its divider line: refused
rename ::avrin::fixture::oscillator_deck ::avrin::fixture::real_osc_deck
proc ::avrin::fixture::oscillator_deck {args} { return [string map {"xdiv divclk" "xdivx divclk"} [::avrin::fixture::real_osc_deck {*}$args]] }
check "ring_deck: a fixture deck without its divider instance is an error" [errs {::avrin::mmb::ring_deck $corner 11 0.3837 "* title" 1e9} "*0 divider instances*"]
rename ::avrin::fixture::oscillator_deck {}
rename ::avrin::fixture::real_osc_deck ::avrin::fixture::oscillator_deck

# (the seed processes at once: ::avrin::ng::workers, tested in tests/test_ngspice.tcl)

# ---- the node shunt a run carried ----
check "shunt_ohm: free is 0 (none in the run)" [expr {[ok {::avrin::mmb::shunt_ohm free}] == 0}]
check "shunt_ohm: a fallback's 1e9" [expr {[ok {::avrin::mmb::shunt_ohm 1e9}] == 1e9}]
check "shunt_ohm: no try served is an error" [errs {::avrin::mmb::shunt_ohm ""} "*not a try that served*"]
check "shunt_ohm: a garbled try is an error" [errs {::avrin::mmb::shunt_ohm "find 1e9"} "*not a try that served*"]
check "parse_figures: the good case's ring shunt 1e9 and deck CPU" [expr {$f ne "" && [dict get $f ring_shunt_ohm] == 1e9 && [dict get $f static_shunt_ohm] == 0 && [dict get $f cpu_static_s] == 131.70 && [dict get $f cpu_ring_s] == 118.06}]

# ---- a process's CPU, its own and its waited children's, from a /proc stat line ----
# utime 250 stime 50 cutime 9000 cstime 1000 at 100 ticks a second: own 3 s, children 100 s
set stat "4242 (tclsh mm) S 1 4242 4242 0 -1 4194304 900 0 0 0 250 50 9000 1000 20 0 1 0 500 1000 200"
check "cpu_parts: own 3 s, children 100 s" [expr {[ok {::avrin::ng::cpu_parts $stat 100}] eq {3.0 100.0}}]
check "cpu_parts: own and children not swapped (a stat with the children's ticks low)" [expr {[ok {::avrin::ng::cpu_parts "1 (a) S 1 1 1 0 -1 0 0 0 0 0 900 100 20 30 20 0 1 0 5 6 7" 100}] eq {10.0 0.5}}]
check "cpu_parts: a name with spaces and parentheses" [expr {[ok {::avrin::ng::cpu_parts "7 (a (b) c) R 1 1 1 0 -1 0 0 0 0 0 1 1 2 2 20 0 1 0 5 6 7" 1}] eq {2.0 4.0}}]
check "cpu_parts: this process's own line reads" [expr {[llength [ok {::avrin::ng::cpu_parts}]] == 2}]
check "cpu_parts: a truncated line is an error" [errs {::avrin::ng::cpu_parts "4242 (tclsh) S 1 4242 4242 0 -1 4194304 900 0 0 0 250" 100} "*not a /proc stat line*"]
check "cpu_parts: a garbled tick count is an error" [errs {::avrin::ng::cpu_parts "1 (a) S 1 1 1 0 -1 0 0 0 0 0 9x0 100 20 30 20 0 1 0 5 6 7" 100} "*not a count of ticks*"]
check "cpu_parts: no line is an error" [errs {::avrin::ng::cpu_parts "garbage" 100} "*not a /proc stat line*"]

puts "$passed passed, $failed failed"
