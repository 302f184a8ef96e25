# Tests of benches/unit/band_rule.tcl (the logic's band-rule numbers as ngspice let lines for
# benches/unit/vco_lock_op.sp) and of that deck's use of them.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here check.tcl]
proc slurp {path} { set fh [open $path]; set t [read $fh]; close $fh; return $t }
set script [file join $root benches unit band_rule.tcl]
set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] band_rule_test_[pid]]
file mkdir $tmp
# run: {exit-code text-of-outfile-or-empty}
proc run {args} {
    global script root tmp
    set out [file join $tmp rule.ctl]
    file delete $out
    set code [catch {exec tclsh $script {*}$args 2>@1} msg]
    set text [expr {[file exists $out] ? [slurp $out] : ""}]
    return [list $code $text]
}
proc lets {text} {
    set d [dict create]
    foreach line [split $text \n] { if {[regexp {^let (\w+) = (\d+)$} $line -> n v]} { dict set d $n $v } }
    return $d
}
set out [file join $tmp rule.ctl]

# a case with five unlike numbers: each lands under its own name
lassign [run $root $out [file join $here cases band_rule_params.svh]] code text
check "case: exits 0" [expr {$code == 0}]
set d [lets $text]
check "case: five let lines, no more" [expr {[dict size $d] == 5}]
foreach {n v} {search_window 32 band_down_pct 7 band_up_pct 11 band_reach_down_pct 5 band_reach_up_pct 13} {
    check "case: $n = $v" [expr {[dict exists $d $n] && [dict get $d $n] == $v}]
}
check "case: a control block ngspice can source (.control ... .endc)" [regexp {\n\.control\n.*\n\.endc\n\.end} $text]

# the logic's own file: the numbers read_params gives, not copies
lassign [run $root $out] code text
source [file join $root benches lib fixture.tcl]
set p [::avrin::fixture::read_params [file join $root rtl avrin_params.svh]]
set d [lets $text]
check "logic: exits 0" [expr {$code == 0}]
foreach n {SEARCH_WINDOW BAND_DOWN_PCT BAND_UP_PCT BAND_REACH_DOWN_PCT BAND_REACH_UP_PCT} {
    set l [string tolower $n]
    check "logic: $l is avrin_params.svh's" [expr {[dict exists $d $l] && [dict get $d $l] == [dict get $p $n]}]
}

# refusals: nothing written, exit 1
set base [slurp [file join $here cases band_rule_params.svh]]
proc variant {name text} { global tmp; set f [file join $tmp $name.svh]; set fh [open $f w]; puts -nonewline $fh $text; close $fh; return $f }
set f [variant noreach [regsub -line {^localparam int BAND_REACH_UP_PCT.*$} $base {}]]
lassign [run $root $out $f] code text
check "refused: no BAND_REACH_UP_PCT" [expr {$code != 0 && $text eq ""}]
set f [variant garbled [regsub -line {^localparam int BAND_DOWN_PCT = 7;} $base {localparam int BAND_DOWN_PCT = 7.5;}]]
lassign [run $root $out $f] code text
check "refused: a localparam that does not parse" [expr {$code != 0 && $text eq ""}]
set f [variant zero [regsub -line {^localparam int BAND_REACH_DOWN_PCT = 5;} $base {localparam int BAND_REACH_DOWN_PCT = 0;}]]
lassign [run $root $out $f] code text
check "refused: a rule number that is not positive" [expr {$code != 0 && $text eq ""}]
lassign [run $root $out [file join $tmp none.svh]] code text
check "refused: a missing file" [expr {$code != 0 && $text eq ""}]
set fh [open $out w]; puts $fh "stale"; close $fh
set code [catch {exec tclsh $script $root $out [file join $tmp none.svh] 2>@1}]
check "refused: a stale output file is removed" [expr {$code != 0 && ![file exists $out]}]

# the deck: it reads the numbers at its run and copies none
set deck [slurp [file join $root benches unit vco_lock_op.sp]]
check "deck: runs band_rule.tcl, sources its file, removes the circuit source made" \
    [regexp {\nshell rm -f rule\.ctl\nshell tclsh \$ROOT/benches/unit/band_rule\.tcl \$ROOT rule\.ctl\nsource rule\.ctl\nremcirc\n} $deck]
check "deck: the choice by the margin left, in the read numbers" \
    [string match {*(elo - ehi - 1)*100 >= (band_reach_up_pct - band_reach_down_pct)*search_window*} $deck]
check "deck: acceptance by band_down_pct and band_up_pct" \
    [expr {[string match {*ehi*100 >= band_down_pct*search_window*} $deck] && [string match {*elo*100 >= band_up_pct*search_window*} $deck]}]
set code_lines [join [lsearch -all -inline -not -regexp [split $deck \n] {^\*}] \n]
check "deck: no rule number copied into its code (no *9 or *8 weights, no 64)" \
    [expr {![regexp {\*\s*9\s*<=|\*\s*8\s*$|\m64\M} $code_lines]}]
file delete -force $tmp
puts "$passed passed, $failed failed"
