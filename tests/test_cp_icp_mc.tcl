# Tests of benches/unit/cp_icp_mc.tcl: a seed's log figures, the spread and the worst of the seeds'
# deviations, the offsets kept by -only, and the .nodeset lines of the nominal's listing (the decks and
# their offsets are the mismatch bench's own procedures, tested in test_mismatch.tcl and
# test_mismatch_bench.tcl).
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches unit cp_icp_mc.tcl]
source [file join $here .. benches unit cp_mc.tcl]
source [file join $here check.tcl]
proc slurp {path} { set fh [open $path]; set t [read $fh]; close $fh; return $t }

# a seed's log (seed 3 of a run at tt, cut to the lines around its figures)
set good [slurp [file join $here cases cp_icp_mc_log_good.txt]]
set f [ok {::cp_icp_mc::parse $good}]
check "parse: up 60.35863 uA, down 60.68742 uA, off -8.0501e-14 A" \
    [expr {[dict get $f up] == 6.035863e-05 && [dict get $f dn] == 6.068742e-05 && [dict get $f off] == -8.05010e-14}]
check "parse: a garbled value (6.068742e-05u) is an error" [catch {::cp_icp_mc::parse [slurp [file join $here cases cp_icp_mc_log_garbled.txt]]}]
check "parse: a missing figure (no icp_dn_a) is an error" [catch {::cp_icp_mc::parse [regsub -line {^icp_dn_a.*$} $good {}]}]
check "parse: a figure printed twice is an error" [catch {::cp_icp_mc::parse "$good\nicp_up_a = 5e-05"}]
check "parse: an empty log is an error" [catch {::cp_icp_mc::parse ""}]

# statistics: known answers, and the worst in both orders
set nom [dict create up 50e-6 dn 50e-6]
set s [dict create 1 [dict create up 55e-6 dn 45e-6] 2 [dict create up 45e-6 dn 60e-6]]
set st [ok {::cp_icp_mc::stats $nom $s}]
check "stats: up +10 and -10 %: mean 0, sigma 14.142 %" [expr {[near [dict get $st up_mean] 0 1e-9] && [near [dict get $st up_sigma] 14.1421356 1e-6]}]
check "stats: down -10 and +20 %: mean 5, sigma 21.213 %" [expr {[near [dict get $st dn_mean] 5 1e-9] && [near [dict get $st dn_sigma] 21.2132034 1e-6]}]
check "stats: the worst is seed 2's down current, 20 %" [expr {[dict get $st worst_seed] == 2 && [dict get $st worst_dir] eq "dn" && [near [dict get $st worst] 20 1e-9]}]
set s2 [dict create 2 [dict create up 45e-6 dn 60e-6] 1 [dict create up 55e-6 dn 45e-6]]
set st2 [ok {::cp_icp_mc::stats $nom $s2}]
check "stats: the same worst with the seeds in the other order" [expr {[dict get $st2 worst_seed] == 2 && [dict get $st2 worst_dir] eq "dn"}]
set s3 [dict create 1 [dict create up 50e-6 dn 50e-6] 2 [dict create up 100e-6 dn 50e-6]]
set st3 [ok {::cp_icp_mc::stats $nom $s3}]
check "stats: twice the current is +100 %, up" [expr {[near [dict get $st3 worst] 100 1e-9] && [dict get $st3 worst_dir] eq "up"}]
set s4 [dict create 1 [dict create up 50e-6 dn 20e-6] 2 [dict create up 60e-6 dn 50e-6]]
set st4 [ok {::cp_icp_mc::stats $nom $s4}]
check "stats: a low current's deviation is negative (-60 %) and its size the worst" \
    [expr {[near [dict get $st4 worst] 60 1e-9] && [dict get $st4 worst_seed] == 1 && [dict get $st4 dn_mean] < 0}]
check "stats: one seed is an error" [catch {::cp_icp_mc::stats $nom [dict create 1 [dict create up 50e-6 dn 50e-6]]}]
check "stats: a current of 0 is an error" [catch {::cp_icp_mc::stats $nom [dict create 1 [dict create up 0 dn 5e-5] 2 [dict create up 5e-5 dn 5e-5]]}]
check "stats: a negative nominal is an error" [catch {::cp_icp_mc::stats [dict create up -5e-5 dn 5e-5] $s]}]

# keep_only: two subcircuit copies, patterns by instance path
set net [join {
    "* test netlist"
    ".subckt bias_cgm__xbias en vbn vbp vmid vdd vss"
    "N1_1 na na vss vss nmos_lvt l=40n nfin=1 delvtrand=1.0e-02"
    "N1_2 na na vss vss nmos_lvt l=40n nfin=1 delvtrand=-2.0e-02"
    ".ends bias_cgm__xbias"
    ".subckt charge_pump__xcp up upb dn dnb vbn vbp out vdd vss"
    "N1_1 ps vbp vdd vdd pmos_lvt l=80n nfin=1 delvtrand=3.0e-03"
    ".ends charge_pump__xcp"} \n]
set table [join {
    "# seed 1, sigma 15 mV: instance path, model, dvth (mV), delvtrand (V)"
    "xbias.n1_1 nmos_lvt -10.0 1.0e-02"
    "xbias.n1_2 nmos_lvt 20.0 -2.0e-02"
    "xcp.n1_1 pmos_lvt -3.0 3.0e-03"} \n]
set k [ok {::cp_icp_mc::keep_only $net $table {xcp.*}}]
check "keep_only xcp.*: the pump's unit kept, the bias's two set to 0" [expr {[dict get $k kept] == 1 && [dict get $k zeroed] == 2}]
check "keep_only xcp.*: the pump's offset as it was" [string match "*N1_1 ps vbp vdd vdd pmos_lvt l=80n nfin=1 delvtrand=3.0e-03*" [dict get $k text]]
check "keep_only xcp.*: the bias's offsets 0" [expr {[regexp -all {delvtrand=0\M} [dict get $k text]] == 2}]
set k2 [ok {::cp_icp_mc::keep_only $net $table {xbias.n1_2}}]
check "keep_only xbias.n1_2: that unit alone kept (-2.0e-02), not n1_1 of either copy" \
    [expr {[dict get $k2 kept] == 1 && [string match "*N1_2 na na vss vss nmos_lvt l=40n nfin=1 delvtrand=-2.0e-02*" [dict get $k2 text]]}]
check "keep_only: a unit outside every copy is an error" [catch {::cp_icp_mc::keep_only "$net\nN9 a b c d nmos_lvt delvtrand=1e-3" $table {*}}]

# nodeset lines from a listing
set listing [join {"xbias.na = 2.901340e-01" "n.xbias.n1#di = 1.270961e-09" "vmeas#branch = -5.1e-05" "icp = 3.2107e-01" "Warning: whatever"} \n]
set n [ok {::cp_icp_mc::nodeset_lines $listing}]
check "nodeset_lines: the two node voltages, no device node or branch" \
    [expr {$n eq ".nodeset v(xbias.na)=2.901340e-01\n.nodeset v(icp)=3.2107e-01"}]
check "nodeset_lines: a listing with no node is an error" [catch {::cp_icp_mc::nodeset_lines "vmeas#branch = 1e-3"}]

# the runner shared with cp_mc.tcl: a count of jobs under 1 is refused before anything runs
check "run_chains: 0 jobs is an error" [catch {::cp_mc::run_chains /nonexistent {1 2} 0 icp tag}]
check "run_chains: a job count that is not a number is an error" [catch {::cp_mc::run_chains /nonexistent {1 2} two icp tag}]

puts "test_cp_icp_mc: $passed passed, $failed failed"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
