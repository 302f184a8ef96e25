# Tests of benches/lib/fixture.tcl's oscillator deck: it ends at its measures (autostop, which ngspice
# turns off where a max, min, avg, rms or integ measure is given: the run would then go on to its end
# unseen), and it runs on the loop bench's largest step where that is set (the preset must be found on
# the main run's step); its blocks' instances are named as the PLL's (spice/pll.spice), so that a
# device's path below the fixture's top is its path below the PLL's; and the corner's transform, where
# it has one, is what every fixture deck is run through (the mismatch bench's seed), and nothing
# where it has none.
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

# ---- the blocks' instance names are the PLL's ----
set fh [open [file join $root spice pll.spice]]; set pll [read $fh]; close $fh
set same 1
foreach {inst sub} {xbias bias_cgm xvco vco xbuf_out out_buffer xbuf_div out_buffer xdiv divider} {
    # the instance, with the same subcircuit, in both; the fixture's with the same nets as well
    if {![regexp -nocase "(?n)^$inst \[^\n\]* $sub\$" $pll]} { set same 0; puts "  pll.spice has no $inst ... $sub" }
    if {![regexp "(?n)^$inst \[^\n\]* $sub\$" $deck]} { set same 0; puts "  the fixture has no $inst ... $sub" }
}
check "the fixture's xbias, xvco, xbuf_out, xbuf_div and xdiv are the PLL's instances of the same blocks" $same
regexp -nocase {(?n)^xbuf_div (\S+ \S+ \S+) } $pll -> pnets
regexp {(?n)^xbuf_div (\S+ \S+ \S+) } $deck -> fnets
check "xbuf_div drives the divider in both (outp outn divclk), xbuf_out clk_out" \
    [expr {$pnets eq "outp outn divclk" && $fnets eq "outp outn divclk" && [regexp {(?n)^xbuf_out outp outn clk_out } $deck]}]
check "no instance keeps the old names (xbo, xbd)" [expr {![regexp {(?n)^xb[od] } $deck]}]

# ---- the corner's transform ----
set make [list ::avrin::fixture::oscillator_deck $corner 11 0.35]
check "no transform: the deck as written" [expr {[::avrin::fixture::through $corner osc $make 1e9] eq $deck}]
proc mark {tag text name} { return "$text\n* $tag $name" }
set tcorner [dict replace $corner transform [list mark T1]]
check "a transform: called with the deck's text and its name, its result run" \
    [expr {[::avrin::fixture::through $tcorner osc_x $make 1e9] eq "$deck\n* T1 osc_x"}]
# every fixture deck goes through it: a transform that records the deck's name and stops the run
# before ngspice, in a folder of the test's own
proc slurp_file {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] avrin-test-fixture-deck-[pid]]
file mkdir $work
proc stop_here {text name} { lappend ::seen $name [string match "*xbias *" $text]; error "stopped at $name" }
set scorner [dict replace $corner dir $work transform stop_here]
set RSRC 100; set CSRC 20e-15; set EDGE 25e-12; set TMAX 5e-12
set seen {}
catch {::avrin::fixture::frequency $scorner 8 0.346}
catch {::avrin::fixture::bias_vmid $scorner}
catch {::avrin::fixture::reference_path_delay $scorner}
check "the oscillator, vmid and reference path decks each go through the transform (osc_b08_0p346, vmid, refpath)" \
    [expr {$seen eq {osc_b08_0p346 1 vmid 1 refpath 0}}]
check "a transform's error stops the run (no ngspice run: no log)" [expr {![file exists [file join $work osc_b08_0p346.log]]}]
unset TMAX

# ---- run_shunted: the shunts in turn, then again with .options noopiter ----
# A stand-in for ngspice: RULE says which tries pass (the deck's shunt and whether it has the aid);
# each try is recorded as SHUNT or SHUNT+noopiter; a failing try says "op failed" (or KIND).
proc fake_run {rule kind deck log mayfail} {
    set fh [open $deck]; set text [read $fh]; close $fh
    regexp {rshunt=(\S+)} $text -> r
    set aid [regexp {(?n)^\.options noopiter$} $text]
    lappend ::tries [if {$aid} { string cat $r +noopiter } else { set r }]
    set fh [open $log w]; puts $fh "log of $r"; close $fh
    if {[apply [list {r aid text} $rule] $r $aid $text]} { return [dict create f_hz 1.0 title [lindex [split $text \n] 0]] }
    error "ngspice failed on [file tail $deck]: Error: $kind (see $log)"
}
proc toy {rshunt} { return "* toy deck\n.options rshunt=$rshunt\nr1 a 0 1k\n.end" }
file mkdir $work
set tries {}
set f [::avrin::fixture::run_shunted $work toy toy {} [list fake_run {expr 1} "op failed"]]
check "run_shunted: a deck that passes as written is run once, at the first shunt, without the aid" \
    [expr {$tries eq {1e9} && ![regexp noopiter [slurp_file [file join $work toy.sp]]]}]
set tries {}
set f [::avrin::fixture::run_shunted $work toy toy {} [list fake_run {expr {$r eq "3e9"}} "Transient op failed, timestep too small"]]
check "run_shunted: the shunts in their order, as written, until one passes (1e9 1e10 1e8 3e9)" [expr {$tries eq {1e9 1e10 1e8 3e9}}]
set tries {}
set f [::avrin::fixture::run_shunted $work toy toy {} [list fake_run {expr {$aid}} "Transient op failed, timestep too small"]]
check "run_shunted: every shunt as written first, then with noopiter from the first shunt" \
    [expr {$tries eq {1e9 1e10 1e8 3e9 3e8 1e9+noopiter}}]
set text [slurp_file [file join $work toy.sp]]
check "run_shunted: the aid is the deck's second line, after its title" [regexp {^\* toy deck\n\.options noopiter\n\.options rshunt=1e9\n} $text]
check "run_shunted: the title stays the first line" [expr {[dict get $f title] eq "* toy deck"}]
check "run_shunted: each failed try's log kept (toy.r3e8.log as written)" [file exists [file join $work toy.r3e8.log]]
set tries {}
check "run_shunted: an operating point that fails every try is an error" \
    [expr {[catch {::avrin::fixture::run_shunted $work toy toy {} [list fake_run {expr 0} "op failed"]} msg] && [regexp {every shunt.*noopiter} $msg]}]
check "run_shunted: ... after ten tries (five shunts, twice)" [expr {[llength $tries] == 10}]
check "run_shunted: ... their logs kept with the aid's name (toy.noopiter.r3e8.log)" [file exists [file join $work toy.noopiter.r3e8.log]]
set tries {}
check "run_shunted: a failure that is not the operating point's is an error at once" \
    [expr {[catch {::avrin::fixture::run_shunted $work toy toy {} [list fake_run {expr 0} "no such vector v(x)"]}] && $tries eq {1e9}}]
file delete -force $work

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
