# The benches' overrides: the AVRIN_* environment variables that a bench reads, each classed by whether
# it can change a figure, and the one reader of them, ::avrin::overrides::value, which refuses to run a
# bench that would measure with a figure-changing override outside a design run.
#
# What happens where:
# - Under `signoff sim` (a design run: `signoff sim signoff/avrin.toml BENCH`, make loop, make vco,
#   make loop_mc) an override works as the design flow uses it: the bench prints a "note:" line that
#   names it and what it changes, once for the bench's process tree, and runs.
# - Under `signoff run` (CI's `make test`, the faults' copies, make wire2x), and wherever no `signoff
#   sim` is found among the bench's parent processes (a bench started by hand, a signoff whose command
#   line this cannot read), a figure-changing override stops the bench: an error naming each one set
#   and why, exit 1, so that the sign-off fails the bench's rows (a bench that can't run fails) and no
#   behavioural block or borrowed parameter is ever reported as the transistors' figure.
# - An override that changes no figure (AVRIN_FIXTURE_SLOTS: how many of the same fixture decks run
#   side by side) is read anywhere, the sign-off too.
# - Unset or empty, a variable is no override: the bench takes its own value.
#
# How a run is told: signoff gives a bench no word of its own verb (the environment under `signoff
# run` and `signoff sim` differs only in the folders' paths: a probe command bench printed both on this
# machine), so this reads the command lines of the bench's process and its parents (/proc): a word whose
# file name is "signoff" and the word after it, the verb ("/opt/signoff sim ..." of signoff's Python,
# "signoff run $config" of make's shell). It is a design run only when at least one signoff is found
# and every one found says "sim"; anything else, a "run" above a "sim" included, is taken as a
# sign-off. A misread can thus only refuse a design run's override, never let one into a sign-off.
#
# Every bench that reads one of these (vco, loop, mismatch, model, loop_mc) sources fixture.tcl, whose
# reading of AVRIN_BHV checks them all at the bench's start (a loop bench with AVRIN_MODEL_PARAMS set
# stops before its transistor runs, not after them). The logic and flow benches read none (flow's
# AVRIN_* are set by flow/run_flow.tcl for its own tools). A new AVRIN_* variable must be classed here:
# value refuses a name that is in neither list.
namespace eval ::avrin::overrides {
    # name -> what it changes; each of these can change a figure that a row bounds
    variable changing [dict create \
        AVRIN_BHV "behavioural blocks (model/bhv_NAME.sp) in place of the transistors in every fixture and PLL deck" \
        AVRIN_SETTLE_NS "the loop's longest settling allowed (pll_run.tcl), which sets whether and where its cycles are judged" \
        AVRIN_MODEL_PARAMS "the loop bench's model parameters taken from a folder, not measured at the corner (model_agreement)" \
        AVRIN_MC_SEEDS "the seeds of loop_mc, whose figure is the worst of them"]
    # name -> why it changes no figure
    variable free [dict create \
        AVRIN_FIXTURE_SLOTS "how many of the loop bench's fixture runs go side by side: the same decks, in the same order" \
        AVRIN_MISMATCH_JOBS "how many of the mismatch bench's seed processes run at once: each seed's decks are its own" \
        AVRIN_OVERRIDES_NOTED "set by this file once it has printed its note, so that a bench's child processes do not repeat it"]
}

# The words of a command line (a list of its arguments), each argument split at white space and the
# shell's quotes and operators, so that a shell's `-c '...; echo "signoff run $config"'` shows its words.
proc ::avrin::overrides::words {argv} {
    set out {}
    foreach arg $argv { lappend out {*}[regexp -all -inline {[^\s"'`;|&()<>]+} $arg] }
    return $out
}

# The verbs of every signoff named in one command line (ARGV, a list of its arguments): the word after
# each word whose file name is "signoff" ("" when it is the last word).
proc ::avrin::overrides::verbs {argv} {
    set w [words $argv]
    set out {}
    for {set i 0} {$i < [llength $w]} {incr i} {
        if {[file tail [lindex $w $i]] eq "signoff"} { lappend out [lindex $w [expr {$i + 1}]] }
    }
    return $out
}

# The command lines (each a list of arguments) of process PID and of each of its parents up to the
# first process, nearest first; a process whose files can't be read ends the list.
proc ::avrin::overrides::ancestry {{pid ""}} {
    if {$pid eq ""} { set pid [pid] }
    set out {}
    for {set n 0} {$n < 64 && [string is integer -strict $pid] && $pid > 0} {incr n} {
        if {[catch {
            set f [open /proc/$pid/cmdline rb]; set raw [read $f]; close $f
            set f [open /proc/$pid/status r]; set status [read $f]; close $f
        }]} break
        lappend out [lrange [split $raw \0] 0 end-1]
        if {![regexp -line {^PPid:\s*(\d+)} $status -> pid]} break
    }
    return $out
}

# The verbs of every signoff named in CHAIN's command lines (as ancestry gives them), nearest first.
proc ::avrin::overrides::found {chain} {
    set out {}
    foreach argv $chain { lappend out {*}[verbs $argv] }
    return $out
}

# sim (every signoff found among CHAIN's command lines says sim), signoff (one says something else) or
# none (no signoff found). CHAIN: command lines as ancestry gives them, the bench's own by default.
proc ::avrin::overrides::mode {{chain ""}} {
    if {$chain eq ""} { set chain [ancestry] }
    set verbs [found $chain]
    if {$verbs eq {}} { return none }
    foreach verb $verbs { if {$verb ne "sim"} { return signoff } }
    return sim
}

# The figure-changing overrides set (not empty) in the environment, as a dict name -> value.
proc ::avrin::overrides::set_now {} {
    variable changing
    set out [dict create]
    foreach name [dict keys $changing] {
        if {[info exists ::env($name)] && [string trim $::env($name)] ne ""} { dict set out $name $::env($name) }
    }
    return $out
}

# Checks the figure-changing overrides against the run: returns those set (a dict) under `signoff sim`,
# printing its note once; with none set returns an empty dict; otherwise an error that names each.
proc ::avrin::overrides::guard {{chain ""}} {
    variable changing
    set found [set_now]
    if {[dict size $found] == 0} { return $found }
    # the command lines are read only when an override is set (a sign-off run with none reads nothing)
    if {$chain eq ""} { set chain [ancestry] }
    set which [mode $chain]
    set lines {}
    dict for {name value} $found { lappend lines "$name is set ('$value'): [dict get $changing $name]" }
    if {$which eq "sim"} {
        if {![info exists ::env(AVRIN_OVERRIDES_NOTED)]} {
            foreach line $lines { puts "note: $line; a design run under signoff sim, not a sign-off" }
            set ::env(AVRIN_OVERRIDES_NOTED) 1
        }
        return $found
    }
    set where [expr {$which eq "signoff" ? "this bench runs under [join [lmap v [lsort -unique [found $chain]] {string cat "`signoff $v`"}] { and }], not a design run"
                     : "no `signoff sim` is among this bench's parent processes"}]
    error "override refused: [join $lines {; }]. That changes the bench's figures, which only a design run under `signoff sim` may do, and $where: unset [join [dict keys $found] {, }] and run again"
}

# The value of override NAME, or DEFAULT where it is unset or empty. A figure-changing one is read only
# through guard (which checks them all): where guard refuses, the bench prints its reason on a line
# "error: override refused: ..." (a line that signoff quotes as the bench's failure) and exits 1. A name
# in neither list is an error.
proc ::avrin::overrides::value {name default} {
    variable changing
    variable free
    if {[dict exists $changing $name]} {
        if {[catch guard msg]} {
            puts stderr "error: $msg"
            exit 1
        }
    } elseif {![dict exists $free $name]} {
        error "overrides.tcl: $name is not classed (benches/lib/overrides.tcl: changing or free)"
    }
    if {[info exists ::env($name)] && [string trim $::env($name)] ne ""} { return $::env($name) }
    return $default
}
