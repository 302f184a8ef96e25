# Tests of the benches' overrides (benches/lib/overrides.tcl): the verbs read from command lines
# (signoff's own Python line, make's shell running "signoff run $config", a bare signoff, none); the
# run told from them (sim only when every signoff found says sim, a run above a sim included); the
# guard on given chains (nothing set passes anywhere; a figure-changing one refused under run and where
# no signoff is found, noted and passed under sim; an empty one is no override; a free one passes
# under run); a name in neither list refused; and in real processes, under a stand-in signoff
# (tests/cases/overrides/launcher.tcl): the parents' command lines read from /proc, fixture.tcl and
# pll_run.tcl stopping at their start under run with AVRIN_BHV or AVRIN_SETTLE_NS and taking them under
# sim. Last, the tree: every AVRIN_* name that benches/, tb/ and model/ mention is classed, and no
# figure-changing one is read from the environment but through overrides.tcl.
# These tests run outside any signoff run (as make test-unit does): a signoff above them would be read.
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
source [file join $here check.tcl]
source [file join $root benches lib overrides.tcl]
foreach p {verbs mode guard value} { interp alias {} $p {} ::avrin::overrides::$p }

# ---- the verbs of one command line ----
set py {/opt/eda/bin/python3 -I -B -c {import sys; sys.path.insert(0, sys.argv.pop(1)); from signoff.cli import main; sys.exit(main())} /opt/signoff sim build/h/probe.toml envdump --out build/h/sim}
check "signoff's Python line (as seen on this machine): sim" [expr {[verbs $py] eq "sim"}]
check "the same with run" [expr {[verbs [lreplace $py 6 6 run]] eq "run"}]
check "make's shell: for ...; signoff run \$config" [expr {[verbs {/bin/bash -c {for config in signoff/avrin.toml; do echo "signoff run $config"; signoff run $config || exit 1; done}}] eq "run run"}]
check "a bare signoff sim" [expr {[verbs {/usr/local/bin/signoff sim signoff/avrin.toml loop --corner tt}] eq "sim"}]
check "make loop_mc's command, no signoff: nothing" [expr {[verbs {make loop_mc}] eq {}}]
check "signoff.cli and signoffs are not signoff" [expr {[verbs {python3 -c {from signoff.cli import main} signoffs run}] eq {}}]
check "signoff as the last word: an empty verb" [expr {[verbs {echo signoff}] eq {{}}}]

# ---- the run, from a chain of command lines ----
check "no signoff in the chain: none" [expr {[mode [list {tclsh benches/loop.tcl} {make loop}]] eq "none"}]
check "an empty chain (no /proc): none" [expr {[mode [list {}]] eq "none"}]
check "under signoff sim: sim" [expr {[mode [list {tclsh benches/loop.tcl} {bash -c x} $py]] eq "sim"}]
check "under signoff run: signoff" [expr {[mode [list {tclsh benches/loop.tcl} [lreplace $py 6 6 run]]] eq "signoff"}]
check "a sim under a run: signoff" [expr {[mode [list {tclsh benches/loop.tcl} $py {bash -c {signoff run signoff/avrin.toml}}]] eq "signoff"}]
check "a run under a sim: signoff" [expr {[mode [list [lreplace $py 6 6 run] $py]] eq "signoff"}]
check "a signoff with no verb: signoff" [expr {[mode [list {echo signoff}]] eq "signoff"}]
check "signoff validate: signoff" [expr {[mode [list {signoff validate x.toml}]] eq "signoff"}]

# ---- the guard on given chains ----
set sim [list {tclsh benches/vco.tcl} $py]
set run [list {tclsh benches/vco.tcl} [lreplace $py 6 6 run]]
set bare [list {tclsh benches/vco.tcl} {bash}]
foreach name {AVRIN_BHV AVRIN_SETTLE_NS AVRIN_MODEL_PARAMS AVRIN_MC_SEEDS AVRIN_FIXTURE_SLOTS AVRIN_MISMATCH_JOBS AVRIN_OVERRIDES_NOTED} {
    catch {unset ::env($name)}
}
check "nothing set: passes under run" [expr {[guard $run] eq {}}]
check "nothing set: passes where no signoff is found" [expr {[guard $bare] eq {}}]
foreach {name value} {AVRIN_BHV "pfd charge_pump" AVRIN_SETTLE_NS 200 AVRIN_MODEL_PARAMS build/no_such_params AVRIN_MC_SEEDS "1 2"} {
    set ::env($name) $value
    set st [catch {guard $run} msg]
    check "$name under run: refused, named, with what it changes and the run" [expr {$st == 1 && [string match "override refused: $name is set ('$value'): *signoff run*unset $name*" $msg]}]
    set st [catch {guard $bare} msg]
    check "$name with no signoff found: refused" [expr {$st == 1 && [string match "*no `signoff sim` is among*" $msg]}]
    catch {unset ::env(AVRIN_OVERRIDES_NOTED)}
    set st [catch {guard $sim} got]
    check "$name under sim: passed, returned" [expr {$st == 0 && [dict get $got $name] eq $value}]
    unset ::env($name)
}
set ::env(AVRIN_BHV) pfd; set ::env(AVRIN_SETTLE_NS) 300
set st [catch {guard $run} msg]
check "two set under run: both named" [expr {$st == 1 && [string match "*AVRIN_BHV is set*AVRIN_SETTLE_NS is set*unset AVRIN_BHV, AVRIN_SETTLE_NS*" $msg]}]
unset ::env(AVRIN_BHV) ::env(AVRIN_SETTLE_NS)
set ::env(AVRIN_BHV) "  "
check "set but empty (blanks): no override, passes under run" [expr {![catch {guard $run} got] && $got eq {}}]
unset ::env(AVRIN_BHV)
set ::env(AVRIN_FIXTURE_SLOTS) 1
check "a free one (AVRIN_FIXTURE_SLOTS) passes under run, and is read" [expr {![catch {value AVRIN_FIXTURE_SLOTS 3} got] && $got == 1}]
unset ::env(AVRIN_FIXTURE_SLOTS)
check "a free one unset: its default" [expr {[value AVRIN_FIXTURE_SLOTS 3] == 3}]
check "a name in neither list is refused" [expr {[catch {value AVRIN_SOMETHING_NEW 1} msg] && [string match "*not classed*" $msg]}]

# ---- real processes under a stand-in signoff ----
set launcher [file join $here cases overrides launcher.tcl]
set probe [file join $here cases overrides probe.tcl]
# under VERB (or none) with the environment ENV (name value ...): {status output}
proc probe {verb action envs} {
    global launcher probe env
    set names {AVRIN_BHV AVRIN_SETTLE_NS AVRIN_MODEL_PARAMS AVRIN_MC_SEEDS AVRIN_OVERRIDES_NOTED}
    foreach name $names { catch {unset env($name)} }
    foreach {name value} $envs { set env($name) $value }
    if {$verb eq ""} {
        set st [catch {exec [info nameofexecutable] $probe $action 2>@1} out]
    } else {
        set st [catch {exec [info nameofexecutable] $launcher /stand/in/signoff $verb $probe $action 2>@1} out]
    }
    foreach name $names { catch {unset env($name)} }
    return [list $st $out]
}
lassign [probe run chain {}] st out
check "real chain under run: its verbs read from /proc, the probe's own line first" [expr {$st == 0 && [string match "*mode: signoff*depth: 2*" $out] && [string match "*verbs: * run*" $out]}]
lassign [probe sim chain {}] st out
check "real chain under sim: sim" [expr {$st == 0 && [string match "*mode: sim*" $out]}]
lassign [probe run guard {AVRIN_MODEL_PARAMS build/no_such_params}] st out
check "real chain, AVRIN_MODEL_PARAMS under run: the child exits non-zero, saying why" [expr {$st != 0 && [string match "*override refused: AVRIN_MODEL_PARAMS*signoff run*" $out]}]
lassign [probe run fixture {AVRIN_BHV pfd}] st out
check "fixture.tcl with AVRIN_BHV under run: stops at its start" [expr {$st != 0 && [string match "*override refused: AVRIN_BHV*" $out] && ![string match "*bhv: pfd*" $out]}]
check "its one line of reason starts 'error: override refused:' (signoff quotes it), with no Tcl trace" [expr {[string match "error: override refused: AVRIN_BHV*signoff run*" [lindex [split $out \n] 0]] && ![string match "*while executing*" $out]}]
lassign [probe run fixture {AVRIN_MC_SEEDS 3}] st out
check "fixture.tcl stops for any of them (AVRIN_MC_SEEDS under run), so every bench stops at its start" [expr {$st != 0 && [string match "*override refused: AVRIN_MC_SEEDS*" $out]}]
lassign [probe sim fixture {AVRIN_BHV {pfd charge_pump}}] st out
check "fixture.tcl with AVRIN_BHV under sim: its blocks, and a note" [expr {$st == 0 && [string match "*bhv: pfd charge_pump; slots: 3*" $out] && [string match "*note: AVRIN_BHV is set*signoff sim*" $out]}]
lassign [probe sim fixture {AVRIN_BHV pfd AVRIN_OVERRIDES_NOTED 1}] st out
check "a child after the note was printed: no second note" [expr {$st == 0 && ![string match "*note:*" $out] && [string match "*bhv: pfd*" $out]}]
lassign [probe sim fixture {AVRIN_BHV nosuchblock}] st out
check "fixture.tcl under sim still refuses an unknown block" [expr {$st != 0 && [string match "*AVRIN_BHV names nosuchblock*" $out]}]
lassign [probe "" fixture {AVRIN_BHV pfd}] st out
check "fixture.tcl with AVRIN_BHV and no signoff above: stops" [expr {$st != 0 && [string match "*no `signoff sim` is among*" $out]}]
lassign [probe "" fixture {}] st out
check "fixture.tcl with nothing set, no signoff above: the transistors, 3 slots" [expr {$st == 0 && [string match "*bhv: ; slots: 3*" $out]}]
lassign [probe run settle {AVRIN_SETTLE_NS 200}] st out
check "pll_run.tcl with AVRIN_SETTLE_NS under run: stops" [expr {$st != 0 && [string match "*override refused: AVRIN_SETTLE_NS*" $out]}]
lassign [probe sim settle {AVRIN_SETTLE_NS 200}] st out
check "pll_run.tcl with AVRIN_SETTLE_NS under sim: 200" [expr {$st == 0 && [string match "*settle: 200*" $out]}]
lassign [probe run settle {}] st out
check "pll_run.tcl with nothing set under run: 400" [expr {$st == 0 && [string match "*settle: 400*" $out]}]

# ---- the tree: every AVRIN_* name classed, the figure-changing ones read only through value ----
set names {}
set direct {}
foreach dir {benches tb model} {
    foreach file [exec find [file join $root $dir] -type f] {
        if {[file tail $file] eq "overrides.tcl"} continue
        set f [open $file]; set text [read $f]; close $f
        foreach name [regexp -all -inline {AVRIN_[A-Z0-9_]+} $text] { dict set names $name 1 }
        foreach name [dict keys $::avrin::overrides::changing] {
            if {[regexp "env\\($name\\)" $text]} { lappend direct "[file tail $file]: $name" }
        }
    }
}
set unclassed [lmap n [dict keys $names] { expr {[dict exists $::avrin::overrides::changing $n] || [dict exists $::avrin::overrides::free $n] ? [continue] : $n }}]
check "every AVRIN_* name in benches/, tb/, model/ is classed ($unclassed)" [expr {$unclassed eq {} && [dict size $names] > 0}]
check "no figure-changing override is read but through overrides.tcl ($direct)" [expr {$direct eq {}}]
foreach name {AVRIN_BHV AVRIN_SETTLE_NS AVRIN_MODEL_PARAMS AVRIN_MC_SEEDS} {
    check "$name is classed as changing a figure" [dict exists $::avrin::overrides::changing $name]
}

puts "$passed passed, $failed failed"
