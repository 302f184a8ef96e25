# Tests of the pure parts of benches/lib/fixture.tcl: the code bits that drive the band and ratio pins,
# and the parabola through three tuning points that the preset control voltage comes from.
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib fixture.tcl]
source [file join $here check.tcl]
check "8 is m3 alone, least significant first" [expr {[::avrin::fixture::code_bits 8 4] eq {0 0 0 1}}]
check "1 is b0 alone (not b3: the order is not swapped)" [expr {[::avrin::fixture::code_bits 1 4] eq {1 0 0 0}}]
check "9 is m3 and m0" [expr {[::avrin::fixture::code_bits 9 4] eq {1 0 0 1}}]
check "16 does not fit in 4 bits" [catch {::avrin::fixture::code_bits 16 4}]
check "a negative code is refused" [catch {::avrin::fixture::code_bits -1 4}]
check "a garbled code is refused" [catch {::avrin::fixture::code_bits 3x 4}]
# parabola_root: f = 3.0e9 + 2.0e9 (v - 0.35) - 3.0e9 (v - 0.35)^2 (a bending tuning curve, GHz/V)
proc curve {v} { expr {3.0e9 + 2.0e9 * ($v - 0.35) - 3.0e9 * ($v - 0.35) ** 2} }
set vs {0.25 0.35 0.45}
set fs [lmap v $vs { curve $v }]
# Root of 3.1e9: 2 x - 3 x^2 = 0.1 (x = v - 0.35) -> x = (2 - sqrt(4 - 1.2)) / 6 = 0.054452
lassign [::avrin::fixture::parabola_root $vs $fs 3.1e9] v slope
check "parabola root of a known curve (0.404452 V)" [expr {abs($v - 0.404452) < 1e-5}]
check "slope at the root (2.0e9 - 6.0e9 x = 1.673e9 Hz/V)" [expr {abs($slope - 1.67329e9) < 1e6}]
# The chord through the outer points gives 0.25 + 0.2 x (3.1 - 2.77) / (3.17 - 2.77) = 0.415 V, not the root
set chord [expr {0.25 + (3.1e9 - [lindex $fs 0]) * 0.2 / ([lindex $fs 2] - [lindex $fs 0])}]
check "the root is not the chord's (bending taken)" [expr {abs($v - $chord) > 5e-3}]
lassign [::avrin::fixture::parabola_root $vs $fs 2.8e9] vlow
check "a target below mid control (x = -0.088304 -> 0.261696 V)" [expr {abs($vlow - 0.261696) < 1e-5}]
check "points given in falling order are refused" [catch {::avrin::fixture::parabola_root {0.45 0.35 0.25} [lreverse $fs] 3.1e9}]
check "a target out of reach is refused" [catch {::avrin::fixture::parabola_root $vs $fs 9e9}]
check "a garbled frequency is refused" [catch {::avrin::fixture::parabola_root $vs {3e9 x 3.2e9} 3.1e9}]
check "two points are refused" [catch {::avrin::fixture::parabola_root {0.25 0.45} {2.8e9 3.2e9} 3.1e9}]
check "a straight line's root (linear case)" [expr {abs([lindex [::avrin::fixture::parabola_root $vs {2.8e9 3.0e9 3.2e9} 3.1e9] 0] - 0.4) < 1e-9}]
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
