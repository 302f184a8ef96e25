# Tests of benches/unit/cp_mc.tcl: the log's figures, the spread and the worst, and the charge measure
# on a circuit of known answer (the offsets are benches/lib/mismatch.tcl's, tested in test_mismatch.tcl).
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches unit cp_mc.tcl]
source [file join $here check.tcl]
set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] avrin-test-cp_mc-[pid]]
file mkdir $work
proc slurp {path} { set fh [open $path]; set t [read $fh]; close $fh; return $t }

# the log's figures
set got [ok {::cp_mc::parse [slurp [file join $here cases cp_mc_log_good.txt]] {0 1 2}}]
check "parse: three seeds" [expr {[dict size $got] == 3}]
check "parse: seed 2's static phase" [expr {[lindex [dict get $got 2] 2] == -5.0}]
check "parse: a seed not printed is an error" [catch {::cp_mc::parse [slurp [file join $here cases cp_mc_log_good.txt]] {0 1 2 3}}]
check "parse: a garbled line is an error" [catch {::cp_mc::parse [slurp [file join $here cases cp_mc_log_garbled.txt]] {0 1}}]
check "parse: a seed printed twice is an error" [catch {::cp_mc::parse "cp_mc seed 1 q_fc=1 icp_ua=2 spe_ps=3\ncp_mc seed 1 q_fc=1 icp_ua=2 spe_ps=3" {1}}]
check "parse: an empty log is an error" [catch {::cp_mc::parse "" {1}}]

# spread and worst, unequal values in both orders
set st [::cp_mc::stats {1 3.0 2 -5.0 3 1.0}]
check "stats: mean -1/3" [near [dict get $st mean] [expr {-1.0/3}] 1e-9]
check "stats: sample sigma 4.163" [near [dict get $st sigma] 4.16333 1e-4]
check "stats: worst |x| 5 at seed 2" [expr {[dict get $st worst] == 5.0 && [dict get $st worst_seed] == 2}]
set st2 [::cp_mc::stats {3 1.0 2 -5.0 1 3.0}]
check "stats: the other order, the same worst" [expr {[dict get $st2 worst] == 5.0 && [dict get $st2 worst_seed] == 2}]
set st3 [::cp_mc::stats {1 5.0 2 -3.0}]
check "stats: a positive worst is found too" [expr {[dict get $st3 worst] == 5.0 && [dict get $st3 worst_seed] == 1}]
check "stats: one value is an error" [catch {::cp_mc::stats {1 2.0}}]
check "stats: a value that is not a number is an error" [catch {::cp_mc::stats {1 2.0 2 x}}]

# the charge measure: 10 uA for 21 ps at 5 and 9 ns into out (0.21 fC a cycle), then 50 uA from
# 13.5 ns (the up-alone window): 4.2 ps; the pulses out of the node instead: -4.2 ps
proc known_deck {dir sign} {
    set into [expr {$sign > 0 ? "0 out" : "out 0"}]
    set lines [list "* cp_mc measure test" "Vout out 0 0.35" \
        "I1 $into pulse(0 10u 5n 1p 1p 20p 4n 2)" "I2 0 out pwl(0 0 13.5n 0 13.51n 50u)" ".control" \
        {*}[::cp_mc::measure_lines 1] ".endc" ".end"]
    set fh [open [file join $dir known.sp] w]; puts $fh [join $lines \n]; close $fh
    catch {exec sh -c "cd '$dir' && ngspice -b known.sp 2>&1"} out
    return [::cp_mc::parse $out {1}]
}
set k [ok {known_deck $work 1}]
check "measure: 0.21 fC a cycle" [expr {$k ne "" && [near [lindex [dict get $k 1] 0] 0.21 0.005]}]
check "measure: Icp 50 uA" [expr {$k ne "" && [near [lindex [dict get $k 1] 1] 50.0 0.01]}]
check "measure: 4.2 ps" [expr {$k ne "" && [near [lindex [dict get $k 1] 2] 4.2 0.1]}]
set k2 [ok {known_deck $work -1}]
check "measure: the charge out of the node gives -4.2 ps" [expr {$k2 ne "" && [near [lindex [dict get $k2 1] 2] -4.2 0.1]}]

# the deck: ref's four edges, fb's fourth 1.6 ns late; the pump's output on the held source
set d [::cp_mc::deck /r 0 0.7 0.35]
check "deck: fb's last edge at 14.6 ns, ref's at 13 ns" [expr {[string match "*14.6e-9 0 1.462e-8 0.7)*" $d] && [string match "*13e-9 0 1.302e-8 0.7 *" $d]}]
check "deck: out held at 0.35 V" [string match "*\nVout out 0 0.35\n*" $d]

# -only: a seed's netlist file with the offsets of the units outside the patterns set to 0
source [file join $here .. benches unit cp_icp_mc.tcl]
set onet [join {
    ".subckt charge_pump__xcp up upb dn dnb vbn vbp out vdd vss"
    "N1 ps vbp vdd vdd pmos_lvt l=80n nfin=1 delvtrand=3.0e-03"
    "N8_1 a1 out tn vss nmos_slvt l=40n nfin=4 delvtrand=-4.0e-03"
    "N8_2 a1 out tn vss nmos_slvt l=40n nfin=4 delvtrand=5.0e-03"
    "N80 x y z w nmos_lvt l=40n nfin=1 delvtrand=6.0e-03"
    ".ends charge_pump__xcp"} \n]
set otable [join {"# seed 1" "xcp.n1 pmos_lvt -3.0 3.0e-03" "xcp.n8_1 nmos_slvt 4.0 -4.0e-03"
    "xcp.n8_2 nmos_slvt -5.0 5.0e-03" "xcp.n80 nmos_lvt -6.0 6.0e-03"} \n]
set nf [file join $work only.net]; set tf [file join $work only.table]
set fh [open $nf w]; puts -nonewline $fh $onet; close $fh
set fh [open $tf w]; puts -nonewline $fh $otable; close $fh
set kept [ok {::cp_mc::only_offsets $nf $tf {xcp.n8 xcp.n8_*}}]
set after [slurp $nf]
check "only_offsets xcp.n8 xcp.n8_*: the two units of N8 kept (-4e-3, 5e-3), N1 and N80 set to 0" \
    [expr {$kept == 2 && [string match "*N8_1 a1 out tn vss nmos_slvt l=40n nfin=4 delvtrand=-4.0e-03*" $after]
           && [string match "*N8_2 * delvtrand=5.0e-03*" $after] && [string match "*N1 ps vbp vdd vdd pmos_lvt l=80n nfin=1 delvtrand=0*" $after]
           && [string match "*N80 x y z w nmos_lvt l=40n nfin=1 delvtrand=0*" $after]}]
set fh [open $nf w]; puts -nonewline $fh $onet; close $fh
check "only_offsets: patterns that keep no unit are an error" [refused {::cp_mc::only_offsets $nf $tf {xcp.n99}} "*keeps no unit*"]

file delete -force $work
puts "$passed passed, $failed failed"
