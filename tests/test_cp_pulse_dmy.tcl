# Tests of benches/unit/cp_pulse_dmy.tcl: the pump's netlist with the dummy node's buffer replaced by an
# ideal follower (the devices and wire loads it removes, the ones it keeps, its refusals), and the
# cp_pulse deck pointed at the copy.
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches unit cp_pulse_dmy.tcl]
source [file join $here check.tcl]
proc slurp {path} { set fh [open $path]; set t [read $fh]; close $fh; return $t }
proc names {text} {
    set n {}
    foreach line [split $text \n] { if {[regexp {^([A-Za-z]\S*)} $line -> x]} { lappend n $x } }
    return $n
}

set net [slurp [file join $here cases cp_pulse_dmy_pump.spice]]
set t [ok {::cp_pulse_dmy::transform $net}]
set got [names $t]
check "transform: the ten buffer devices N7..N16 are gone" \
    [expr {[llength [lsearch -all -inline -regexp $got {^N(7|8|9|1[0-6])$}]] == 0}]
check "transform: the wire loads on tn, a1, tp, a2 (CW6..CW9) are gone" \
    [expr {[llength [lsearch -all -inline -regexp $got {^CW[6-9]$}]] == 0}]
check "transform: N1, N4, N6, NR1, C1, CW5, CW10 are kept" \
    [expr {[llength [lsearch -all -inline -regexp $got {^(N1|N4|N6|NR1|C1|CW5|CW10)$}]] == 7}]
check "transform: NR1's continuation line (+ m=74) is kept with it" [string match "*NR1 pr vbp*\n+ m=74*" $t]
check "transform: one ideal follower dmy = out (Edmy dmy vss out vss 1), inside the subcircuit" \
    [regexp {\nEdmy dmy vss out vss 1\n\.ends} $t]
check "transform: 14 element lines fewer, one more (the follower)" \
    [expr {[llength $got] == [llength [names $net]] - 14 + 1}]
check "transform: a netlist without N11 is refused" \
    [refused {::cp_pulse_dmy::transform [regsub -line {^N11 .*$} $net {}]} "*no N11*"]
check "transform: a buffer device twice is refused" \
    [refused {::cp_pulse_dmy::transform [regsub -line {^(N9 .*)$} $net "\\1\n\\1"]} "*N9 twice*"]
check "transform: no .subckt charge_pump is refused" \
    [refused {::cp_pulse_dmy::transform [regsub {\.subckt charge_pump} $net {.subckt other_cell}]} "*no .subckt*"]
check "transform: an unclosed subcircuit is refused" \
    [refused {::cp_pulse_dmy::transform [regsub {\.ends} $net {}]} "*no .ends*"]
check "transform: an empty netlist is refused" [refused {::cp_pulse_dmy::transform ""}]

set pulse [slurp [file join $here .. benches unit cp_pulse.sp]]
set d [ok {::cp_pulse_dmy::deck $pulse /x/charge_pump_idmy.spice}]
check "deck: the pump's .include points at the copy, the bias's stays" \
    [expr {[string match "*\n.include /x/charge_pump_idmy.spice\n*" $d] && [string match "*bias_cgm.spice*" $d]
           && ![string match "*netlists/charge_pump.spice*" $d]}]
check "deck: a deck without the pump's .include is refused" \
    [refused {::cp_pulse_dmy::deck [regsub -all {netlists/charge_pump} $pulse {netlists/other}] /x/y.spice} "*0 pump .include*"]

puts "$passed passed, $failed failed"
