# Tests of the pure parts of benches/lib/fixture.tcl: the code bits that drive the band and ratio pins.
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib fixture.tcl]
set passed 0; set failed 0
proc check {name ok} {
    upvar passed passed failed failed
    if {$ok} { incr passed } else { incr failed; puts "FAIL $name" }
}
check "8 is m3 alone, least significant first" [expr {[::avrin::fixture::code_bits 8 4] eq {0 0 0 1}}]
check "1 is b0 alone (not b3: the order is not swapped)" [expr {[::avrin::fixture::code_bits 1 4] eq {1 0 0 0}}]
check "9 is m3 and m0" [expr {[::avrin::fixture::code_bits 9 4] eq {1 0 0 1}}]
check "16 does not fit in 4 bits" [catch {::avrin::fixture::code_bits 16 4}]
check "a negative code is refused" [catch {::avrin::fixture::code_bits -1 4}]
check "a garbled code is refused" [catch {::avrin::fixture::code_bits 3x 4}]
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
