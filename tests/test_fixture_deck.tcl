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
# ---- the divider: whole (the default) or its input stage alone (every fixture run's) ----
set dl [split $deck \n]
check "divider whole by default: the divider's instance, its ratio pins at M = 8, fb's wire" \
    [expr {[lsearch -exact $dl "xdiv divclk m0 m1 m2 m3 fb vdd 0 divider"] >= 0 && [lsearch -exact $dl "cw8 fb 0 {cwire}"] >= 0
           && [lsearch -exact $dl "rtie_m3 vdd_b m3 1k"] >= 0 && [lsearch -exact $dl "rtie_m0 m0 0 1k"] >= 0 && [lsearch -glob $dl "xd2 *"] < 0}]
set sdeck [ok {::avrin::fixture::oscillator_deck [dict replace $corner divider stage] 11 0.35 1e9}]
set sl [split $sdeck \n]
check "divider stage: div2_tspc on divclk, the counter's clock load (C_CNT, 0.4f) on q2, the wires on q2 and q2b" \
    [expr {[lsearch -exact $sl "xd2 divclk q2 q2b vdd 0 div2_tspc"] >= 0 && [lsearch -exact $sl "ccnt q2 0 {0.4f*cscale}"] >= 0
           && [lsearch -exact $sl "cw_q2 q2 0 {cwire}"] >= 0 && [lsearch -exact $sl "cw_q2b q2b 0 {cwire}"] >= 0}]
check "divider stage: no counter, no ratio pins, no fb" \
    [expr {$sdeck ne "" && ![regexp -nocase -line {^(xdiv|rtie_m\d)\M} $sdeck] && ![regexp -nocase -line {^\S+\s+fb\s} $sdeck]}]
check "divider stage: where the divider stood (after both buffers, before the clock root)" \
    [expr {[lsearch -glob $sl "xbd *"] >= 0 && [lsearch -glob $sl "xbd *"] < [lsearch -glob $sl "xd2 *"] && [lsearch -glob $sl "xd2 *"] < [lsearch -glob $sl "xroot *"]}]
check "divider stage: the rest of the deck as the whole divider's (the same lines less the divider's)" \
    [expr {[lsearch -all -inline -not -regexp $sl {^(xd2|ccnt|cw_q2b?|\* the divider's input stage) }] eq [lsearch -all -inline -not -regexp $dl {^(xdiv|rtie_m\d|cw8) }]}]
check "divider stage: the frequency still read at divclk, the buffer's output" [regexp {(?m)^\.meas tran t_a when v\(divclk\)=\{vdd/2\} rise=3 from=7e-9$} $sdeck]
check "divider stage: the finding run's start holds div2_tspc's nodes (xd2.)" [expr {"xd2." in [::avrin::fixture::held_prefixes $sdeck]}]
check "divider whole: the finding run's start holds the divider's nodes (xdiv.)" [expr {"xdiv." in [::avrin::fixture::held_prefixes $deck]}]
check "divider whole named: the default's deck" [expr {[ok {::avrin::fixture::oscillator_deck [dict replace $corner divider whole] 11 0.35 1e9}] eq $deck}]
check "a divider that is neither whole nor stage is refused" [catch {::avrin::fixture::oscillator_deck [dict replace $corner divider counter] 11 0.35 1e9}]
check "run_divider: the stage for a corner with no transform" [expr {[::avrin::fixture::run_divider $corner] eq "stage"}]
check "run_divider: the whole divider for a corner with a transform (loop_mc's seeds)" [expr {[::avrin::fixture::run_divider $tc] eq "whole"}]
set ::avrin::fixture::bhv {divider}
check "run_divider: the whole divider where the divider stands as its model" [expr {[::avrin::fixture::run_divider $corner] eq "whole"}]
check "divider stage with the divider as its model: refused" [catch {::avrin::fixture::oscillator_deck [dict replace $corner divider stage] 11 0.35 1e9}]
set ::avrin::fixture::bhv {}
# oscillator_run: the deck it runs has the stage unless the corner names the divider
rename ::avrin::fixture::run_shunted ::real_run_shunted
proc ::avrin::fixture::run_shunted {dir name make args} { set ::ran [{*}$make 1e9]; return {f_hz 4e9} }
ok {::avrin::fixture::oscillator_run $corner 11 0.35}
check "oscillator_run: the stage in the deck it runs" [expr {[string match "*\nxd2 divclk q2 q2b vdd 0 div2_tspc\n*" $::ran] && ![string match "*\nxdiv *" $::ran]}]
ok {::avrin::fixture::oscillator_run [dict replace $corner divider whole] 11 0.35}
check "oscillator_run: the whole divider where the corner names it" [string match "*\nxdiv divclk m0 m1 m2 m3 fb vdd 0 divider\n*" $::ran]
ok {::avrin::fixture::oscillator_run $tc 11 0.35}
check "oscillator_run: the whole divider under a transform" [string match "*\nxdiv divclk m0 m1 m2 m3 fb vdd 0 divider\n*" $::ran]
rename ::avrin::fixture::run_shunted {}
rename ::real_run_shunted ::avrin::fixture::run_shunted
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
