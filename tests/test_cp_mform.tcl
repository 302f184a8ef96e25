# Tests of benches/unit/cp_mform.tcl: the log's figures, the difference of the unit form against the
# m-form and its judgement at 0.1 % (the forms themselves are benches/lib/mismatch.tcl's, tested in
# test_mismatch.tcl).
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches unit cp_mform.tcl]
source [file join $here check.tcl]
proc slurp {path} { set fh [open $path]; set t [read $fh]; close $fh; return $t }

# the log's figures
set good [slurp [file join $here cases cp_mform_log_good.txt]]
set a [ok {::cp_mform::parse $good}]
check "parse: the eleven figures" [expr {[dict size $a] == 11}]
check "parse: Icp up at mid rail 52.529 uA, the bias's vbn unit 9.45643 uA" \
    [expr {[dict get $a iup_mid_ua] == 52.529 && [dict get $a ivbn_unit_ua] == 9.45643}]
check "parse: a garbled value (52.529u) is an error" [catch {::cp_mform::parse [slurp [file join $here cases cp_mform_log_garbled.txt]]}]
check "parse: a missing figure is an error" [catch {::cp_mform::parse [join [lrange [split [string trim $good] \n] 0 end-1] \n]}]
check "parse: a figure printed twice is an error" [catch {::cp_mform::parse "$good\nmform vbn_v = 0.44"}]
check "parse: an empty log is an error" [catch {::cp_mform::parse ""}]

# the difference and its judgement, unequal values in both orders
set b $a
dict set b iup_mid_ua [expr {52.529 * 1.0005}]
dict set b idn_hi_ua [expr {43.9419 * (1 - 0.0002)}]
set d [::cp_mform::compare $a $b]
check "compare: +0.05 % where the unit form is 0.05 % higher" [near [dict get $d iup_mid_ua] 0.0005 1e-9]
check "compare: -0.02 % where it is lower (the sign kept)" [near [dict get $d idn_hi_ua] -0.0002 1e-9]
check "compare: 0 where equal" [expr {[dict get $d vbn_v] == 0.0}]
set j [ok {::cp_mform::judge $d 1e-3}]
check "judge: within 0.1 %, the worst is iup_mid_ua at 0.05 %" [expr {[lindex $j 0] eq "iup_mid_ua" && [near [lindex $j 1] 0.0005 1e-9]}]
set d2 [dict create x -0.0004 y 0.0001]
check "judge: a larger negative difference is the worst (x)" [expr {[lindex [::cp_mform::judge $d2 1e-3] 0] eq "x"}]
set d3 [dict create y 0.0001 x -0.0004]
check "judge: the same in the other order" [expr {[lindex [::cp_mform::judge $d3 1e-3] 0] eq "x"}]
dict set b vbp_v [expr {0.174391 * 1.002}]
check "judge: 0.2 % is refused" [catch {::cp_mform::judge [::cp_mform::compare $a $b] 1e-3}]
dict set b vbp_v [expr {0.174391 / 2}]
check "judge: a factor of 2 is refused" [catch {::cp_mform::judge [::cp_mform::compare $a $b] 1e-3}]
check "judge: no figures is an error" [catch {::cp_mform::judge {} 1e-3}]
check "judge: a figure that is not a number is an error" [catch {::cp_mform::judge {x nan?} 1e-3}]
set z $a
dict set z vbn_v 0
check "compare: a zero in the m-form is an error" [catch {::cp_mform::compare $z $a}]

puts "test_cp_mform: $passed passed, $failed failed"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
