# Tests of benches/lib/fixture.tcl's oscillator deck: it ends at its measures (autostop, which ngspice
# turns off where a max, min, avg, rms or integ measure is given: the run would then go on to its end
# unseen), and it runs on the loop bench's largest step where that is set (the preset must be found on
# the main run's step).
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib fixture.tcl]
source [file join $here check.tcl]
set root [file normalize [file join $here ..]]
set corner [dict create corner tt header /h.spice netlist /n.spice dir /d vdd 0.7]
set deck [::avrin::fixture::oscillator_deck $corner 11 0.35 1e9]
check "the run ends at its measures (.options autostop)" [regexp {(?m)^\.options autostop$} $deck]
set kinds {}
foreach line [split $deck \n] { if {[regexp {^\.meas\s+tran\s+\S+\s+(\S+)} $line -> k]} { lappend kinds $k } }
check "three measures, each a when or a param (autostop holds)" \
    [expr {[llength $kinds] == 3 && [lsearch -all -inline -not -regexp $kinds {^(when|param=.*)$}] eq ""}]
check "the measures end at the 11th rising edge after T_RING" [regexp {(?m)^\.meas tran t_b when v\(divclk\)=\{vdd/2\} rise=11 from=7e-9$} $deck]
check "largest step 5 ps where the loop bench's TMAX is not set" [regexp {(?m)^\.tran 1p \S+ 0 5e-12$} $deck]
set TMAX 4e-12
check "the loop bench's TMAX (4 ps here) where it is set" [regexp {(?m)^\.tran 1p \S+ 0 4e-12$} [::avrin::fixture::oscillator_deck $corner 11 0.35 1e9]]
unset TMAX
check "5 ps again once TMAX is unset" [regexp {(?m)^\.tran 1p \S+ 0 5e-12$} [::avrin::fixture::oscillator_deck $corner 11 0.35 1e9]]
check "a garbled band is refused" [catch {::avrin::fixture::oscillator_deck $corner 16 0.35 1e9}]
# through: a corner's transform is given the deck's text and name; without one the text is the writer's
set make [list ::avrin::fixture::oscillator_deck $corner 11 0.35]
check "through: no transform, the writer's text itself" [expr {[::avrin::fixture::through $corner osc $make 1e9] eq $deck}]
proc mark {tag text name} { return "$tag $name\n$text" }
set tc [dict replace $corner transform [list mark T1]]
set td [::avrin::fixture::through $tc osc_b11 $make 1e9]
check "through: the transform's text, given the writer's text and the deck's name" [expr {$td eq "T1 osc_b11\n$deck"}]
check "through: the setting reaches the writer (1e10 gives its own options line)" \
    [expr {[::avrin::fixture::through $tc osc $make 1e10] ne [::avrin::fixture::through $tc osc $make 1e9]}]
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
