# The oscillator fixture shared by the benches: the vco with its bias, both out_buffers and the divider
# (in the fixture's frequency runs its input stage alone: oscillator_deck's key divider), its control
# voltage held by a source referenced to vdd (the loop filter's rail), band and ratio pins driven from
# the rails through resistors. It serves the loop bench's band search and preset, as the logic's band search
# serves the PLL.
source [file join [file dirname [file normalize [info script]]] overrides.tcl]
# the divider's input stage of the oscillator bench (divider_lines), where it is not loaded yet
if {[info commands ::avrin::vcoramp::divider_stage] eq ""} { source [file join [file dirname [file normalize [info script]]] vco_ramp.tcl] }
namespace eval ::avrin::fixture {
    # Blocks that stand as their behavioural models (model/bhv_NAME.sp) in place of the transistors: the
    # swap of the design flow (AVRIN_BHV="pfd charge_pump ..."), read through benches/lib/overrides.tcl:
    # under `signoff sim` the bench says so in a note and runs; anywhere else (`signoff run`) the bench
    # stops here, at its start, as it does for every other figure-changing override set.
    variable bhv [::avrin::overrides::value AVRIN_BHV {}]
    variable blocks {pfd charge_pump loop_filter vco out_buffer divider bias_cgm}
    foreach name $bhv {
        if {$name ni $blocks} { error "AVRIN_BHV names $name; the blocks are: $blocks" }
    }
}

# The subcircuit that stands for block NAME: the transistor one, or its behavioural model.
proc ::avrin::fixture::block {name} {
    variable bhv
    return [expr {$name in $bhv ? "bhv_$name" : $name}]
}

# The lines that bring in the behavioural models in use, and the .control line that loads the compiled
# oscillator model (pre_osdi must come before the circuit is parsed).
proc ::avrin::fixture::model_includes {} {
    global root
    variable bhv
    set lines {}
    # The hand-written levels, where they are not replaced.
    foreach name {vco divider} { if {$name ni $bhv} { lappend lines ".include $root/spice/$name.spice" } }
    foreach name $bhv { lappend lines ".include $root/model/bhv_$name.sp" }
    return $lines
}
proc ::avrin::fixture::model_control {} {
    global root
    variable bhv
    return [expr {"vco" in $bhv ? [list "pre_osdi $root/build/model/bhv_vco.osdi"] : {}}]
}

# The pll subcircuit with the behavioural blocks in place, as text; spice/pll.spice itself when none.
proc ::avrin::fixture::pll_text {} {
    global root
    variable bhv
    set fh [open [file join $root spice pll.spice]]; set text [read $fh]; close $fh
    if {$bhv eq ""} { return $text }
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^(x\S+\s.*\s)(\S+)\s*$} $line -> head model] && $model in $bhv} { set line "${head}bhv_$model" }
        lappend out $line
    }
    return [join $out \n]
}

# Bits of CODE, least significant first, as a list of WIDTH 0/1 values.
proc ::avrin::fixture::code_bits {code width} {
    if {![string is integer -strict $code] || $code < 0 || $code >= (1 << $width)} { error "code $code does not fit in $width bits" }
    set bits {}
    for {set i 0} {$i < $width} {incr i} { lappend bits [expr {($code >> $i) & 1}] }
    return $bits
}

# A static input held at a rail through 1 kOhm, as a logic output holds it. (Kit tie cells are latches of
# two states, and ngspice's operating point of a deck full of them failed; see docs/failures.)
proc ::avrin::fixture::tie {name bit supply} {
    return [expr {$bit ? "rtie_$name $supply $name 1k" : "rtie_$name $name 0 1k"}]
}

# How a deck's operating point is found, and what stays in the run (docs/failures/node-shunt-current.md).
# The divider's dynamic (TSPC) and latched nodes have no DC path but off transistors' leakage while the
# clock stands still, and a whole PLL's operating point failed without a node shunt (rshunt: a resistor
# from every node to ground), at any value from 1e10 to 1e12 Ohm and with none (docs/failures/vco-bench-op.md,
# docs/failures/loop-op.md). A shunt left in the run also loads every node for the whole transient: at
# 1 GOhm the ~450 nodes at vctrl's potential drew about 170 nA that the pump supplied in lock, 12 ps of
# static phase at tt. So a transient deck's operating point is found with a shunt and the run is made
# without one:
#   free   the finding run: the deck cut to one time step (op_find_deck), with a node shunt of each of
#          RSHUNTS in turn until its operating point converges (`noopiter gminsteps=0`: straight to source
#          stepping, which converged the whole PLL where gmin stepping took longer or failed). Its node
#          voltages at t = 0 (its listing, op_listing) start the deck's own run, which has no shunt
#          (ic_lines, beside the deck's own .ic and .nodeset, which stay): the divider's, the PFD's and
#          the kit cells' nodes held (.ic: held_prefixes), the analog blocks' nodes and the top-level nets
#          solved afresh from there (.nodeset), so that their operating point is the circuit's own; if that
#          fails, every node held, with a note (a node that is slow to move, such as vbn behind its
#          filter, then keeps the shunt's offset: -104 ppm of vbn on the vco and bias at tt, for a while).
#          From t = 0 on no node carries a shunt's current. A deck with no transient (.dc, .ac, .op)
#          has no t = 0 to carry over: its free try is ngspice's own operating point, without a shunt.
#   R      a number: the deck run with a node shunt of R Ohm throughout, as before; a fallback, which
#          prints "note: NAME: operating point with a node shunt of R Ohm" on stdout.
# TRIES is the default sequence; RSHUNTS are the finding runs' shunts and the fallbacks'. SERVED holds the
# try that served run_shunted's last call (free or R); FOUND, where that was free, the finding run's
# shunt that served it (empty for a start taken from another run, "start FILE", and for a numeric try).
namespace eval ::avrin::fixture {
    variable rshunts {1e9 1e10 1e8 3e9 3e8}
    variable tries [list free {*}$rshunts]
    variable served {}
    variable found {}
    # the batch run of a finding deck (a command prefix called with deck and log)
    variable find_run ::avrin::ng::run
}

# The options line of a deck for one of run_shunted's tries (SETTING, what run_shunted passes to a
# writer): a number R, a node shunt of R Ohm in the operating point and the whole run;
# "find R", the finding run's shunt of R Ohm with the operating point straight to source stepping;
# "ic FILE", no shunt, and FILE (the .ic and .nodeset of every node from a finding run) included, the
# operating point from there by Newton alone (no gmin or source stepping); "none", no shunt.
proc ::avrin::fixture::op_options {setting} {
    if {[string is double -strict $setting]} {
        if {!($setting > 0)} { error "op_options: '$setting' is not a shunt in Ohm" }
        return ".options method=trap rshunt=$setting"
    }
    if {[catch {lindex $setting 0} kind] || [catch {llength $setting} n]} { error "op_options: '$setting' is not a setting" }
    if {$kind eq "none" && $n == 1} { return ".options method=trap" }
    if {$kind eq "find" && $n == 2 && [string is double -strict [lindex $setting 1]] && [lindex $setting 1] > 0} {
        return ".options method=trap noopiter gminsteps=0 rshunt=[lindex $setting 1]"
    }
    if {$kind eq "ic" && $n == 2 && [lindex $setting 1] ne ""} {
        return ".options method=trap gminsteps=0 srcsteps=0\n.include [lindex $setting 1]"
    }
    error "op_options: '$setting' is not a setting (a shunt in Ohm, find R, ic FILE or none)"
}

# Whether deck TEXT has a transient (a .tran line): only a transient's t = 0 can be carried over.
proc ::avrin::fixture::has_tran {text} {
    return [regexp -nocase -line {^\s*\.tran\s} $text]
}

# The finding deck made of deck TEXT: its .tran cut to one time step (1 ps of 2 ps), its .meas lines and
# its .control section's commands dropped (the compiled models it loads kept), and a .control section
# that runs the transient: ngspice lists the initial transient solution in the log.
proc ::avrin::fixture::op_find_deck {text} {
    set out {}
    set ntran 0
    set in_control 0
    set keep {}
    set ended 0
    foreach line [split $text \n] {
        set t [string trim $line]
        if {$in_control} {
            if {[regexp -nocase {^\.endc\M} $t]} { set in_control 0; continue }
            if {[regexp -nocase {^(pre_osdi|osdi)\s} $t]} { lappend keep $t }
            continue
        }
        if {[regexp -nocase {^\.control\M} $t]} { set in_control 1; continue }
        if {[regexp -nocase {^\.tran\s} $t]} { incr ntran; lappend out ".tran 1p 2p"; continue }
        if {[regexp -nocase {^\.meas} $t]} { continue }
        if {[regexp -nocase {^\.end$} $t]} { set ended 1; break }
        lappend out $line
    }
    if {$in_control} { error "op_find_deck: a .control section with no .endc" }
    if {$ntran != 1} { error "op_find_deck: the deck has $ntran .tran lines, not one" }
    if {!$ended} { error "op_find_deck: the deck has no .end line" }
    # (optran 0 0 1 0 ...: straight to source stepping, as the options line asks, and no transient
    # operating point after it: at ss_hot a failed try took 39 CPU-s with it, 25 without)
    lappend out "* the operating point alone: one time step, whose initial solution ngspice lists" \
        ".control" {*}$keep "optran 0 0 1 0 10u 0" "run" ".endc" ".end"
    return [join $out \n]
}

# The node voltages of the initial transient solution that ngspice lists in log TEXT, as a dict (node
# name as listed -> V); the sources' branch currents (NAME#branch) and devices' internal quantities
# (any name with #) are left out. A log with no listing, an empty one or a row that is not a name and a
# number is refused.
proc ::avrin::fixture::op_listing {text} {
    set lines [split $text \n]
    set start [lsearch -regexp $lines {^\s*Initial Transient Solution\s*$}]
    if {$start < 0} { error "op_listing: the log lists no initial transient solution" }
    set nodes [dict create]
    set rows 0
    foreach line [lrange $lines [expr {$start + 1}] end] {
        set t [string trim $line]
        if {$t eq ""} { if {$rows} break; continue }
        if {[regexp {^-+$} $t] || [regexp {^Node\s+Voltage$} $t] || [regexp {^-+\s+-+$} $t]} { continue }
        if {[llength $t] != 2 || ![string is double -strict [lindex $t 1]]} {
            error "op_listing: a row that is not a node and a voltage: '$t'"
        }
        incr rows
        lassign $t node v
        if {[string first # $node] >= 0} { continue }
        if {[dict exists $nodes $node]} { error "op_listing: node $node listed twice" }
        dict set nodes $node $v
    }
    if {[dict size $nodes] == 0} { error "op_listing: the listing holds no node" }
    return $nodes
}

# The blocks whose nodes a run from a finding run holds at the finding run's voltages: the divider and
# the PFD (dynamic and latched nodes with no DC path but leakage while the clock stands still) and the
# kit's cells; the analog blocks' nodes are solved afresh without the shunt.
namespace eval ::avrin::fixture { variable held_blocks {divider div2_tspc div_counter pfd bhv_divider bhv_pfd} }
proc ::avrin::fixture::held_block {subckt} {
    variable held_blocks
    return [expr {[string tolower $subckt] in $held_blocks || [string match -nocase *_asap7_* $subckt]}]
}

# The instance paths (lower case, each ending in ".") of deck TEXT whose nodes are held (held_block): its
# top-level instances of such blocks, and such instances in the subcircuits that the deck defines itself
# (the pll: xpll.xdiv., xpll.xpfd.). Its other instances' nodes, and its top-level nets, are solved.
# A PFD with no divider and no kit cell beside it (the model bench's PFD-and-pump decks) is not held:
# none. Held, that deck from the loop bench's model part at ss_hot (vout at vpre, 0.3034 V) stopped at
# 6.99 ns, a falling reference edge, with the time step at 2.5e-24 s at vout's branch (.ci/run on a
# clean clone of 5a5886f); with the PFD's nodes solved from the finding run's guess, that deck and the
# model bench's eleven other PFD decks of that run (m_pfd, m_wide_coarse, m_wide_fine at tt, ss_hot,
# ff_cold) ran whole, the pump's charge in their second reference cycle within 1e-5 of the held start's.
proc ::avrin::fixture::held_prefixes {text} {
    set prefixes {}
    set others 0
    foreach h [held_instances $text] {
        lassign $h prefix s
        lappend prefixes $prefix
        incr others [expr {![pfd_block $s]}]
    }
    # a PFD alone is not held (above)
    if {!$others} { return {} }
    return $prefixes
}
# 1 when deck TEXT's held blocks (held_instances) are PFDs alone: no divider and no kit cell beside
# them; else 0 (also for a deck with no held block at all).
proc ::avrin::fixture::pfd_alone {text} {
    set pfds 0
    set others 0
    foreach h [held_instances $text] {
        if {[pfd_block [lindex $h 1]]} { incr pfds } else { incr others }
    }
    return [expr {$pfds > 0 && $others == 0}]
}
# Deck TEXT's instances of held blocks (held_block), each {PREFIX SUBCKT}: its top-level instances of
# such blocks ("x1."), and such instances in the subcircuits that the deck defines itself ("x1.x2.").
proc ::avrin::fixture::held_instances {text} {
    set body {}
    set top {}
    set in ""
    foreach line [split $text \n] {
        set t [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)} $t -> s]} { set in [string tolower $s]; dict set body $in {}; continue }
        if {[regexp -nocase {^\.ends\M} $t]} { set in ""; continue }
        if {![regexp -nocase {^x\S*\s} $t]} continue
        set words [lsearch -all -inline -not -glob [regexp -all -inline {\S+} $t] *=*]
        if {[llength $words] < 2} continue
        set inst [list [string tolower [lindex $words 0]] [lindex $words end]]
        if {$in eq ""} { lappend top $inst } else { dict lappend body $in $inst }
    }
    set held {}
    foreach inst $top {
        lassign $inst i s
        if {[held_block $s]} { lappend held [list "$i." $s]; continue }
        if {![dict exists $body [string tolower $s]]} continue
        foreach sub [dict get $body [string tolower $s]] {
            lassign $sub j t
            if {[held_block $t]} { lappend held [list "$i.$j." $t] }
        }
    }
    return $held
}
proc ::avrin::fixture::pfd_block {subckt} {
    return [expr {[string tolower $subckt] in {pfd bhv_pfd}}]
}

# The lines that start deck TEXT from the finding run's node voltages NODES (a dict node -> V), eight
# nodes a line: .ic (held in the operating point) for the nodes under PREFIXES (held_prefixes; "all":
# every node), .nodeset (a first guess, then solved) for the others. A node that the deck gives an .ic
# itself keeps the deck's. A node that the deck guesses (.nodeset) keeps the deck's guess where it is
# solved, and where it is held is held at the finding run's value, which started from that guess: the
# loop bench's divider deck (m_div, benches/lib/model_blocks.tcl) guesses its counter's state, and with
# the divider's other nodes held and those left to the guess its start failed ("trouble with node
# xdiv.x2.c0"), then every node held failed, and the run fell back to a 1 GOhm shunt (the .ci/run of
# d69e777, tt); from that run's finding listing with the counter held too it ran without a shunt, its
# delay 57.26 ps against the shunted run's 57.25.
proc ::avrin::fixture::ic_lines {nodes text {prefixes all}} {
    set own_ic {}
    set own_guess {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.(ic|nodeset)\s} $line -> card]} {
            foreach {- n} [regexp -all -inline -nocase {v\(\s*([^)\s]+)\s*\)} $line] {
                lappend [expr {[string tolower $card] eq "ic" ? "own_ic" : "own_guess"}] [string tolower $n]
            }
        }
    }
    set held {}
    set guess {}
    dict for {n v} $nodes {
        set ln [string tolower $n]
        if {$ln in $own_ic} continue
        set h [expr {$prefixes eq "all"}]
        if {!$h} { foreach p $prefixes { if {[string first $p $ln] == 0} { set h 1; break } } }
        if {!$h && $ln in $own_guess} continue
        lappend [expr {$h ? "held" : "guess"}] "v($n)=$v"
    }
    set lines {}
    foreach {card parts} [list .ic $held .nodeset $guess] {
        for {set i 0} {$i < [llength $parts]} {incr i 8} { lappend lines "$card [join [lrange $parts $i [expr {$i + 7}]] { }]" }
    }
    return [join $lines \n]
}

# Whether a run's error MESSAGE is its operating point's failure.
proc ::avrin::fixture::op_failed {message} {
    return [regexp {singular matrix|op failed|operating point|initial timepoint|source stepping failed|gmin stepping failed} $message]
}

# Run the deck that the command prefix MAKE writes as DIR/NAME.sp and return what RUN returns. MAKE is
# called with one more argument, the setting (which the writer passes to op_options), and returns the
# deck's text. RUN, a command prefix called with the deck, its log and MAYFAIL, does the run: by default
# ::avrin::ng::run, which judges a batch run whole and returns its figures (pll_run.tcl's main run gives
# first_step T, which starts an ngspice -p run and returns its handle). TRIES (default: the variable
# tries, "free" then the shunts) are tried in turn until one serves; a try fails on its operating point
# only (any other error is raised at once):
#   free  the finding runs DIR/NAME.op.sp (log NAME.op.log, each failed one kept as NAME.op.rR.log) and
#         then DIR/NAME.sp without a shunt, its start in DIR/NAME.ic (renamed NAME.ic.used once the run
#         has read it): the held blocks' nodes held, then (log NAME.ic.held.log kept if that fails)
#         every node held, noted; a deck with no .tran runs with "none";
#   free R  as free, the finding runs' shunts in the order R, then RSHUNTS' others: a later run of
#         the same circuit (the loop bench's second pre-run) first takes the shunt that served the run
#         before it, whose finding runs at the shunts ahead of it failed;
#   start FILE  no finding run: FILE, the start of a run that served free (its NAME.ic.used), copied to
#         DIR/NAME.ic, and DIR/NAME.sp run from it without a shunt, as a free try runs from its own (the
#         .ic and .nodeset lines that served that run). Only for a deck whose operating point is that
#         run's (the loop bench's main run and its second pre-run: the same deck up to the reference's
#         first edge); a FILE that can't be read is an error, not a try that failed;
#   R     DIR/NAME.sp with a node shunt of R Ohm; the note line says so; a failed try's log is kept as
#         NAME.rR.log.
# A writer that does not take its options from op_options (its text lacks op_options' line) is run with
# the numeric tries alone, as before. The try that served is left in ::avrin::fixture::served (free for
# "free R" and "start FILE": no shunt in the run), the finding run's shunt in ::avrin::fixture::found.
# One setting for a group of runs (the two runs of a pushing pair): run_group, or
#     set a [run_shunted $dir lo $make_lo]
#     set b [run_shunted $dir hi $make_hi {} ::avrin::ng::run [list $::avrin::fixture::served]]
# which fails (error code AVRIN OP) rather than take another setting; run_group reruns the whole group.
proc ::avrin::fixture::run_shunted {dir name make {mayfail {}} {run ::avrin::ng::run} {tries ""}} {
    variable rshunts
    variable served
    variable find_run
    variable found
    if {$tries eq ""} { set tries $::avrin::fixture::tries }
    set served {}
    set found {}
    set deck [file join $dir $name.sp]
    set log  [file join $dir $name.log]
    # a writer of its own options line takes a shunt only
    set probe [{*}$make [list find [lindex $rshunts 0]]]
    if {[string first [op_options [list find [lindex $rshunts 0]]] $probe] < 0} {
        set tries [lsearch -all -inline -not -regexp $tries {^(free|start)\M}]
        if {![llength $tries]} { error "$name: the deck writes its own options line, and only the shunt-free try was asked" }
    }
    set figures "no try"
    foreach try $tries {
        if {[lindex $try 0] eq "start" && [llength $try] == 2} {
            set from [lindex $try 1]
            if {![file readable $from]} { error "$name: the start $from can't be read" }
            set icfile [file normalize [file join $dir $name.ic]]
            set fh [open $from]; set st [read $fh]; close $fh
            set fh [open $icfile w]
            puts $fh "* $name.sp's start: [file tail $from], the start of a run with the same operating point"
            puts -nonewline $fh $st
            close $fh
            set fh [open $deck w]; puts $fh [{*}$make [list ic $icfile]]; close $fh
            set status [catch {{*}$run $deck $log $mayfail} figures]
            file rename -force $icfile $icfile.used
            if {!$status} { set served free; return $figures }
            catch {file copy -force $log [file join $dir $name.start.log]}
            if {![op_failed $figures]} { error $figures }
            puts stderr "$name: the run from [file tail $from]: $figures"
            continue
        }
        set order $rshunts
        if {[lindex $try 0] eq "free" && [llength $try] == 2} {
            set first [lindex $try 1]
            if {![string is double -strict $first] || !($first > 0)} { error "run_shunted: a try 'free $first' whose first shunt is not a shunt in Ohm" }
            set order [list $first {*}[lsearch -all -inline -not -exact $rshunts $first]]
            set try free
        }
        if {$try eq "free"} {
            if {![has_tran $probe]} {
                set fh [open $deck w]; puts $fh [{*}$make none]; close $fh
                if {![catch {{*}$run $deck $log $mayfail} figures]} { set served free; return $figures }
                if {![op_failed $figures]} { error $figures }
                catch {file copy -force $log [file join $dir $name.none.log]}
                puts stderr "$name: no shunt: $figures"
                continue
            }
            # a PFD alone in its deck (the model's PFD-and-pump decks): first ngspice's own operating
            # point, without a shunt. From the finding run's guess the loop bench's m_pfd at ss_hot
            # stopped at a falling reference edge at 6.99 ns in the .ci/run of d69e777 (as in that of
            # 5a5886f, held), and ran from ngspice's own operating point; its message voided the run.
            # The model bench's decks at tt, ss_hot, ff_cold and the loop bench's at tt of that run,
            # from ngspice's own point (copies, transistors): the pump's charge from the second
            # reference cycle on within 1e-4 of the guessed start's (the first cycle differs at ff_cold).
            if {[pfd_alone $probe]} {
                set fh [open $deck w]; puts $fh [{*}$make none]; close $fh
                if {![catch {{*}$run $deck $log $mayfail} figures]} { set served free; return $figures }
                if {![op_failed $figures]} { error $figures }
                catch {file copy -force $log [file join $dir $name.none.log]}
                puts stderr "$name: ngspice's own operating point, no shunt: $figures"
            }
            set fdeck [file join $dir $name.op.sp]
            set flog  [file join $dir $name.op.log]
            set ok 0
            foreach r $order {
                set text [{*}$make [list find $r]]
                set fh [open $fdeck w]; puts $fh [op_find_deck $text]; close $fh
                if {![catch {{*}$find_run $fdeck $flog} figures]} { set ok 1; break }
                catch {file copy -force $flog [file join $dir $name.op.r$r.log]}
                if {![op_failed $figures]} { error $figures }
                puts stderr "$name: finding run at rshunt $r: $figures"
            }
            if {!$ok} { continue }
            set fh [open $flog]; set ltext [read $fh]; close $fh
            set nodes [op_listing $ltext]
            set icfile [file normalize [file join $dir $name.ic]]
            set text [{*}$make [list ic $icfile]]
            set fh [open $deck w]; puts $fh $text; close $fh
            # first the analog blocks' nodes solved (a first guess each) and the held blocks' nodes held;
            # then, if that operating point fails, every node held
            set stopped 0
            foreach held [list [held_prefixes $text] all] what {"the held blocks' nodes" "every node"} {
                set fh [open $icfile w]
                puts $fh "* $name.sp's start from the finding run $name.op.sp (rshunt $r Ohm): $what held (.ic), the others guessed (.nodeset)"
                puts $fh [ic_lines $nodes $text $held]
                close $fh
                set status [catch {{*}$run $deck $log $mayfail} figures]
                # the voltages serve this deck alone: kept, renamed, so that a setting "ic FILE" passed on
                # to another deck fails (no such file) rather than start it from this one's voltages
                file rename -force $icfile $icfile.used
                if {!$status} {
                    set served free
                    set found $r
                    if {$held eq "all"} { puts "note: $name: every node held at t = 0 at a run's with a node shunt of $r Ohm (no shunt in the run)" }
                    return $figures
                }
                catch {file copy -force $log [file join $dir $name.ic.[expr {$held eq "all" ? "all" : "held"}].log]}
                if {[regexp {Timestep too small} $figures]} {
                    # the transient from this start stopped (the model bench's PFD and pump deck at
                    # ss_hot on the unit-array pump and bias: a falling reference edge at 6.99 ns), where
                    # the same deck from ngspice's own operating point runs: that is tried next
                    puts stderr "$name: the run from the finding run's voltages, $what held: $figures"
                    set stopped 1
                    break
                }
                if {![op_failed $figures]} { error $figures }
                puts stderr "$name: the run from the finding run's voltages, $what held: $figures"
            }
            if {!$stopped} { continue }
            # a transient that stopped from that start: ngspice's own operating point, without a shunt
            set fh [open $deck w]; puts $fh [{*}$make none]; close $fh
            if {![catch {{*}$run $deck $log $mayfail} figures]} {
                set served free
                puts "note: $name: operating point by ngspice's own search, without a shunt (the start from the finding run did not serve)"
                return $figures
            }
            catch {file copy -force $log [file join $dir $name.none.log]}
            if {![op_failed $figures] && ![regexp {Timestep too small} $figures]} { error $figures }
            puts stderr "$name: no shunt: $figures"
            continue
        }
        if {![string is double -strict $try]} { error "run_shunted: a try '$try' that is neither free nor a shunt in Ohm" }
        set fh [open $deck w]; puts $fh [{*}$make $try]; close $fh
        if {![catch {{*}$run $deck $log $mayfail} figures]} {
            set served $try
            puts "note: $name: operating point with a node shunt of $try Ohm"
            return $figures
        }
        catch {file copy -force $log [file join $dir $name.r$try.log]}
        if {![op_failed $figures]} { error $figures }
        puts stderr "$name: rshunt $try: $figures"
    }
    return -code error -errorcode {AVRIN OP} "$name: the operating point failed with every try of $tries: $figures"
}

# A group of runs that must share one setting (the two runs of a pushing pair): RUNS is a list of
# {name make ?mayfail? ?run?}, each as run_shunted takes them, all in DIR. Each try of TRIES (default:
# the variable tries) is given to every run in turn; a run whose operating point fails under it sends
# the whole group on to the next try. Returns the runs' results in order; the try that served all is
# left in ::avrin::fixture::served.
proc ::avrin::fixture::run_group {dir runs {tries ""}} {
    variable served
    if {$tries eq ""} { set tries $::avrin::fixture::tries }
    set message "no try"
    foreach try $tries {
        set results {}
        set ok 1
        foreach r $runs {
            lassign $r name make mayfail run
            if {$run eq ""} { set run ::avrin::ng::run }
            if {[catch {run_shunted $dir $name $make $mayfail $run [list $try]} result opts]} {
                if {[dict get $opts -errorcode] ne {AVRIN OP}} { return -options $opts $result }
                set ok 0; set message $result
                break
            }
            lappend results $result
        }
        if {$ok} { set served $try; return $results }
    }
    set served {}
    return -code error -errorcode {AVRIN OP} "the group [lmap r $runs {lindex $r 0}] found no one try of $tries that served every run: $message"
}

# A deck that runs the oscillator in BAND at control VCTRL (absolute, at nominal vdd; held vdd - VCTRL
# below vdd) and prints f_hz, the frequency at the divider's out_buffer over the 8 cycles from the 3rd
# rising edge after T_RING (within the run's RUN_AFTER beyond it down to 11 cycles in 8 ns, 1.4 GHz,
# below every band that the band search visits at any corner; 0.1 ps of crossing error is 5e-5 at
# 4 GHz). Largest step: the loop bench's TMAX where it is set, so that the preset is found on the main
# run's own step (trap's frequency error moves with the step: the fixture's runs at tt read 0.06 to
# 0.23 % lower at 7 ps than at 5 ps, transistors, docs/failures/ci-time.md), else TMAX_DEFAULT.
# T_RING: after the ring's start the bias comes back over several ns (the oscillator bench's T_SETTLE,
# benches/lib/vco_ramp.tcl, 5.5 ns); counted from 1 ns, the fixture read 0.10 % (tt) and 0.21 % (ss_hot)
# high, and the loop then locked 1.5 and 4 mV above its preset, a start that the slow zero took hundreds
# of ns to work off (docs/failures/loop-fixture-unsettled.md).
# The corner dict may hold the key divider (whole or stage, below) and three keys more, which only the
# loop bench's preset sets (every other run's deck is as without them):
#   ic    a dict NODE -> V: those nodes of the fixture (vbn, vcm) started at V (.ic), not where the
#         operating point puts them: the bias's slow outputs started where the running ring holds them
#         (benches/lib/pll_run.tcl, slow_start; docs/failures/loop-ff-cold-vbn-creep.md);
#   slow  a list of nodes whose creep the run measures: NODE_0, the node at t = 0 (the start), and NODE_a,
#         NODE_b, its means over the windows of SLOW_L from SLOW_A and from SLOW_A + SLOW_L, with NODE_d,
#         their difference (a param, so that it keeps every digit: the means print 7). An avg measure
#         turns autostop off, so such a run goes to T_RING + RUN_AFTER (15 ns, not about 10).
#   long  {N F_LOW}: f_hz over N cycles, not 8, from each of LONG_STARTS (the 3rd, 12th, 21st and 30th
#         rising edges after T_RING) and averaged: t_a the mean of those four edges, t_b the mean of the
#         four N cycles later, f_hz = N / (t_b - t_a); the run long enough for a ring at F_LOW (Hz) at
#         least. On the loop bench's largest step the divided edges wander about the ring's own phase
#         in a sawtooth of about 1.2 ps peak to peak and about 37 cycles (the fixture at ff_cold, band 7,
#         0.4037 V, 120 ns: docs/failures/loop-ff-cold-vbn-creep.md): over 8 cycles that is up to a few
#         hundred ppm of the frequency, which the preset then carries to the loop's start.
namespace eval ::avrin::fixture { variable T_RING 7e-9; variable RUN_AFTER 8e-9; variable TMAX_DEFAULT 5e-12
    variable SLOW_A 7e-9; variable SLOW_L 3.5e-9; variable LONG_STARTS {3 12 21 30} }
proc ::avrin::fixture::tmax {} {
    variable TMAX_DEFAULT
    return [expr {[info exists ::TMAX] ? $::TMAX : $TMAX_DEFAULT}]
}
# The divider of the oscillator deck, the corner dict's key divider (divider_kind; divider_lines writes it):
#   whole  the divider as the PLL has it (spice/divider.spice: div2_tspc, then the counter at M = 8 with
#          its ratio pins tied, and fb with its wire): the default, and the deck that the mismatch
#          bench's ring deck cuts down itself (benches/lib/mismatch_bench.tcl, ring_deck);
#   stage  its input stage alone, as the oscillator bench loads its buffer (::avrin::vcoramp::divider_stage:
#          div2_tspc, on its q2 the counter's clock load C_CNT in place of the counter, and on q2 and q2b
#          the wires that the divider gives them), where the divider's instance stood.
# The frequency is read at divclk, the buffer's output, ahead of div2_tspc: the counter, two stages behind
# the buffer, moved the ring's periods by under 1e-7 in the oscillator bench's check of the same cut
# (benches/lib/vco_ramp.tcl, C_CNT; docs/vco-ramp-check.md), and it is 166 of the fixture deck's
# transistor instances; docs/failures/fixture-counter-cut.md has the fixture's own check (f, CPU, and the
# loop bench's preset at each corner with and without it).
# Every fixture run (oscillator_run) takes the stage (run_divider), but where its corner dict holds a
# transform (the loop_mc bench's seeds: the deck mapped onto the PLL deck's devices at their paths, where
# the stage has no instance of its own) or the divider stands as its behavioural model (AVRIN_BHV: the
# stage is transistors): there the whole divider stays.
proc ::avrin::fixture::divider_kind {corner} {
    if {![dict exists $corner divider]} { return whole }
    set kind [dict get $corner divider]
    if {$kind ni {whole stage}} { error "oscillator_deck: the divider is whole or stage, not '$kind'" }
    return $kind
}
proc ::avrin::fixture::run_divider {corner} {
    variable bhv
    return [expr {[dict exists $corner transform] || "divider" in $bhv ? "whole" : "stage"}]
}
# The divider's lines of the oscillator deck for KIND (whole or stage): {TIES INSTANCE WIRES}, the ratio
# pins' ties (before the vco), the instance lines (after both buffers) and the wires (among the deck's).
proc ::avrin::fixture::divider_lines {kind} {
    switch -- $kind {
        whole {
            set ties {}
            foreach name {m0 m1 m2 m3} bit [code_bits 8 4] { lappend ties [tie $name $bit vdd_b] }
            return [list $ties [list "xdiv divclk m0 m1 m2 m3 fb vdd 0 [block divider]"] [list "cw8 fb 0 {cwire}"]]
        }
        stage {
            if {"divider" in $::avrin::fixture::bhv} { error "oscillator_deck: the divider's input stage is transistors, and AVRIN_BHV names the divider" }
            return [list {} [list "* the divider's input stage alone (its counter's clock load on q2), as the oscillator bench loads its buffer" \
                {*}[::avrin::vcoramp::divider_stage divclk $::avrin::vcoramp::C_CNT]] \
                [list "cw_q2 q2 0 {cwire}" "cw_q2b q2b 0 {cwire}"]]
        }
    }
    error "oscillator_deck: the divider is whole or stage, not '$kind'"
}
proc ::avrin::fixture::oscillator_deck {corner band vctrl rshunt} {
    variable T_RING
    variable RUN_AFTER
    global root
    set lines [list "* Avrin oscillator fixture at [dict get $corner corner], band $band, vctrl $vctrl" \
        ".include [dict get $corner header]" ".include [dict get $corner netlist]" \
        {*}[model_includes] \
        [op_options $rshunt] \
        "* the run ends once its measures are done (the 11th rising edge after T_RING, 9.4 to 11.3 ns in" \
        "* every run of the CI run of be10c37): the same transient up to there, a third less of it" \
        ".options autostop" \
        "vsup vdd 0 {vdd}" "vtie vdd_b 0 {vdd}" \
        "* vctrl held to vdd, as the loop filter's capacitors hold it" \
        "vctl vdd vctrl {vdd-$vctrl}" \
        [tie en 1 vdd_b] "xbias en vbn vbp vmid vcm vdd 0 [block bias_cgm]"]
    foreach name {b0 b1 b2 b3} bit [code_bits $band 4] { lappend lines [tie $name $bit vdd_b] }
    set divider [divider_kind $corner]
    lassign [divider_lines $divider] ties div wires
    lappend lines {*}$ties "xvco vctrl b0 b1 b2 b3 vbn vcm outp outn vdd 0 [block vco]" \
        "xbo outp outn clk_out vbn vdd 0 [block out_buffer]" "xbd outp outn divclk vbn vdd 0 [block out_buffer]" \
        {*}$div \
        "xroot 0 vdd_b clk_out root BUFx12f_ASAP7_75t_R" "croot root 0 {20f*cscale}" \
        "cw1 vbn 0 {cwire}" "cw2 vbp 0 {cwire}" "cw3 vmid 0 {cwire}" "cw4 outp 0 {cwire}" "cw5 outn 0 {cwire}" \
        "cw6 clk_out 0 {cwire}" "cw7 divclk 0 {cwire}" {*}$wires "cw9 root 0 {cwire}" "cw10 vctrl 0 {cwire}" "cw11 vcm 0 {cwire}" \
        ".ic v(outp)={vdd} v(outn)={vdd-0.3}"
    if {![dict exists $corner long]} {
        lappend lines ".tran 1p [expr {$T_RING + $RUN_AFTER}] 0 [tmax]" \
            ".meas tran t_a when v(divclk)={vdd/2} rise=3 from=$T_RING" \
            ".meas tran t_b when v(divclk)={vdd/2} rise=11 from=$T_RING" \
            ".meas tran f_hz param='8/(t_b-t_a)'"
    } else {
        variable LONG_STARTS
        if {[llength [dict get $corner long]] != 2} { error "oscillator_deck: long is {N F_LOW}: '[dict get $corner long]'" }
        lassign [dict get $corner long] n flow
        if {![string is integer -strict $n] || $n < 8} { error "oscillator_deck: long's N '$n' is not a count of at least 8" }
        set flow [::avrin::meas::num $flow F_LOW]
        if {!($flow > 0)} { error "oscillator_deck: long's F_LOW '$flow' is not positive" }
        set last [expr {[lindex $LONG_STARTS end] + $n + 2}]
        lappend lines "* the frequency over $n cycles from each of the rising edges [join $LONG_STARTS {, }] after T_RING, averaged" \
            ".tran 1p [format %.6g [expr {max($T_RING + $RUN_AFTER, $T_RING + $last / $flow)}]] 0 [tmax]"
        set ta {}; set tb {}
        foreach k $LONG_STARTS j {0 1 2 3} {
            lappend lines ".meas tran t_a$j when v(divclk)={vdd/2} rise=$k from=$T_RING" \
                ".meas tran t_b$j when v(divclk)={vdd/2} rise=[expr {$k + $n}] from=$T_RING"
            lappend ta t_a$j; lappend tb t_b$j
        }
        lappend lines ".meas tran t_a param='([join $ta +])/[llength $ta]'" ".meas tran t_b param='([join $tb +])/[llength $tb]'" \
            ".meas tran f_hz param='$n/(t_b-t_a)'"
    }
    if {[dict exists $corner ic] && [dict size [dict get $corner ic]]} {
        set parts {}
        dict for {node v} [dict get $corner ic] {
            if {![regexp {^[a-z][a-z0-9_]*$} $node]} { error "oscillator_deck: the start's node '$node' is not a fixture node" }
            lappend parts "v($node)=[::avrin::meas::num $v "the start of $node"]"
        }
        lappend lines "* the bias's slow outputs started so that after the ring's start they sit where the running ring holds them" ".ic [join $parts { }]"
    }
    if {[dict exists $corner slow]} {
        variable SLOW_A
        variable SLOW_L
        set a $SLOW_A; set b [expr {$SLOW_A + $SLOW_L}]; set c [expr {$SLOW_A + 2 * $SLOW_L}]
        if {$c > $T_RING + $RUN_AFTER} { error "oscillator_deck: the creep's windows end after the run" }
        foreach node [dict get $corner slow] {
            if {![regexp {^[a-z][a-z0-9_]*$} $node]} { error "oscillator_deck: '$node' is not a fixture node" }
            lappend lines ".meas tran ${node}_0 find v($node) at=0" \
                ".meas tran ${node}_a avg v($node) from=$a to=$b" ".meas tran ${node}_b avg v($node) from=$b to=$c" \
                ".meas tran ${node}_d param='${node}_b-${node}_a'"
        }
    }
    if {[model_control] ne ""} { lappend lines ".control" {*}[model_control] "run" ".endc" }
    lappend lines ".end"
    return [join $lines \n]
}

# The text of deck NAME that the command prefix MAKE writes for SETTING (run_shunted's), through the
# corner's transform where the corner dict holds one (key transform: a command prefix called with the
# text and NAME, returning the text to run: the loop_mc bench's seed, whose fixture decks run on that
# seed's PLL devices, ::avrin::mismatch::onto); MAKE's text itself where it holds none, as for every
# sign-off bench but loop_mc. frequency, bias_vmid and reference_path_delay write through it, so the
# band search, the preset and the reference path do.
proc ::avrin::fixture::through {corner name make setting} {
    set text [{*}$make $setting]
    if {[dict exists $corner transform]} { set text [{*}[dict get $corner transform] $text $name] }
    return $text
}

# oscillator_run CORNER BAND VCTRL -> the fixture run's figures (f_hz, and the creep's measures where the
# corner asks for them); frequency: its f_hz alone. The run's divider is the corner's key divider where
# it names one, else run_divider's choice.
proc ::avrin::fixture::oscillator_run {corner band vctrl} {
    if {![dict exists $corner divider]} { dict set corner divider [run_divider $corner] }
    set name [format "osc_b%02d_%s" $band [string map {. p - m} [format %.3f $vctrl]]]
    set figures [run_shunted [dict get $corner dir] $name [list ::avrin::fixture::through $corner $name [list ::avrin::fixture::oscillator_deck $corner $band $vctrl]]]
    if {![dict exists $figures f_hz]} { error "the fixture printed no f_hz for band $band" }
    return $figures
}
proc ::avrin::fixture::frequency {corner band vctrl} {
    return [dict get [oscillator_run $corner $band $vctrl] f_hz]
}

# ---- The band search, by the logic's rule ----
# The rule and its numbers are the logic's (rtl/avrin_params.svh, its `localparam int NAME = value;`
# lines, read here, never copied): with hold high, vctrl sits at the bias's vmid; the logic counts the
# divided clock's rising edges over SEARCH_WINDOW reference cycles, C = floor(W f / (N x 250 MHz))
# (W = SEARCH_WINDOW, f the ring's frequency); a code is slow when C < W. A successive-approximation
# search over the four bits, most significant first, keeps a trial code when it is slow, giving k_s, the
# highest slow code. The candidates: k_hi = k_s + 1 (fast or equal at vmid: the loop pulls vctrl down,
# into the steep part of the tuning curve) and k_lo = k_s (slow: the loop pulls vctrl up, into the flat
# part). The choice is the candidate with the larger margin left to its end of the control range: the
# reach from vmid (BAND_REACH_DOWN_PCT below, BAND_REACH_UP_PCT above) less its error, each count taken
# at the middle of its step (C stands for W f / FTARGET in C .. C + 1): with e_hi = C_hi - W and
# e_lo = W - C_lo, k_hi iff (e_lo - e_hi - 1) x 100 >= (BAND_REACH_UP_PCT - BAND_REACH_DOWN_PCT) x W;
# where only one exists (every code slow: k_lo = 15; code 0 already fast: k_hi = 0), that one. The choice holds the
# target iff (C_hi - W) x 100 < BAND_DOWN_PCT x W (k_hi) or (W - C_lo) x 100 < BAND_UP_PCT x W (k_lo);
# otherwise calibration has failed, and the loop bench can't run.

# The logic's numbers from FILE: a dict NAME -> integer of its `localparam int NAME = value;` lines.
# Refused: a missing file, a localparam line that does not parse, a name given twice, and a file without
# SEARCH_WINDOW, BAND_DOWN_PCT, BAND_UP_PCT, BAND_REACH_DOWN_PCT or BAND_REACH_UP_PCT or with one of
# them not positive.
proc ::avrin::fixture::read_params {file} {
    if {![file readable $file]} { error "the logic's parameters $file can't be read" }
    set fh [open $file]; set text [read $fh]; close $fh
    set params [dict create]
    set n 0
    foreach line [split $text \n] {
        incr n
        if {![regexp {^\s*localparam\M} $line]} continue
        if {![regexp {^\s*localparam\s+int\s+([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([0-9]+)\s*;\s*(//.*)?$} $line -> name value]} {
            error "$file: line $n is a localparam that does not parse as `localparam int NAME = value;`: [string trim $line]"
        }
        if {[dict exists $params $name]} { error "$file: $name is given twice" }
        dict set params $name [scan $value %d]
    }
    foreach name {SEARCH_WINDOW BAND_DOWN_PCT BAND_UP_PCT BAND_REACH_DOWN_PCT BAND_REACH_UP_PCT} {
        if {![dict exists $params $name]} { error "$file: no localparam $name" }
        if {[dict get $params $name] <= 0} { error "$file: $name is not positive" }
    }
    return $params
}

# The logic's count of divided edges over W reference cycles, for a ring at F where the target is
# FTARGET = N x 250 MHz: floor(W F / FTARGET).
proc ::avrin::fixture::search_count {f ftarget w} {
    foreach x [list $f $ftarget] { if {![string is double -strict $x] || !($x > 0 && $x < Inf)} { error "search_count: '$x' is not a positive frequency" } }
    if {![string is integer -strict $w] || $w <= 0} { error "search_count: W '$w' is not a positive integer" }
    return [expr {int(floor($w * double($f) / $ftarget))}]
}

# The logic's search and choice, over codes 0..15, with COUNT a command prefix called with a code that
# returns its count. PARAMS as read_params gives. Returns {band K count C tried {code C ...} k_lo K k_hi K}
# (tried in the order counted; k_lo or k_hi empty where that candidate does not exist); an error
# "calibration failed" where the choice does not hold the target.
proc ::avrin::fixture::band_choice {count params} {
    set w [dict get $params SEARCH_WINDOW]
    set up [dict get $params BAND_UP_PCT]
    set down [dict get $params BAND_DOWN_PCT]
    set rup [dict get $params BAND_REACH_UP_PCT]
    set rdown [dict get $params BAND_REACH_DOWN_PCT]
    set tried [dict create]
    set get [list apply {{count tried code} {
        upvar 1 $tried t
        if {![dict exists $t $code]} {
            set c [{*}$count $code]
            if {![string is integer -strict $c] || $c < 0} { error "band_choice: the count of code $code is not a count: '$c'" }
            dict set t $code $c
        }
        return [dict get $t $code]
    }} $count tried]
    set ks 0
    for {set bit 3} {$bit >= 0} {incr bit -1} {
        set trial [expr {$ks | (1 << $bit)}]
        if {[{*}$get $trial] < $w} { set ks $trial }
    }
    # k_s = 0 was never counted by the trials: code 0 may be fast as well
    if {$ks == 0 && [{*}$get 0] >= $w} {
        set k_lo {}; set k_hi 0
    } elseif {$ks == 15} {
        set k_lo 15; set k_hi {}
    } else {
        set k_lo $ks; set k_hi [expr {$ks + 1}]
        {*}$get $k_hi
    }
    if {$k_lo eq ""} {
        set band $k_hi
    } elseif {$k_hi eq ""} {
        set band $k_lo
    } else {
        # the larger margin left, reach less error, each count at the middle of its step
        set c_hi [dict get $tried $k_hi]; set c_lo [dict get $tried $k_lo]
        set band [expr {(($w - $c_lo) - ($c_hi - $w) - 1) * 100 >= ($rup - $rdown) * $w ? $k_hi : $k_lo}]
    }
    set c [dict get $tried $band]
    if {$band eq $k_hi} {
        set ok [expr {($c - $w) * 100 < $down * $w}]
    } else {
        set ok [expr {($w - $c) * 100 < $up * $w}]
    }
    if {!$ok} {
        error "calibration failed: band $band counts $c of $w at vmid, beyond the pump's reach ([expr {$band eq $k_hi ? "fast; BAND_DOWN_PCT $down" : "slow; BAND_UP_PCT $up"}] %); counts [dict get $tried]"
    }
    return [dict create band $band count $c tried $tried k_lo $k_lo k_hi $k_hi]
}

# The bias's vmid at this corner (the level that hold ties vctrl to): bias_cgm alone on its supply, en
# high through 1 kOhm, from its operating point, read at the end of a 5 ns run.
proc ::avrin::fixture::vmid_deck {corner rshunt} {
    set lines [list "* Avrin bias vmid at [dict get $corner corner]" \
        ".include [dict get $corner header]" ".include [dict get $corner netlist]" {*}[model_includes] \
        [op_options $rshunt] "vsup vdd 0 {vdd}" [tie en 1 vdd] \
        "xbias en vbn vbp vmid vcm vdd 0 [block bias_cgm]" \
        "cw1 vbn 0 {cwire}" "cw2 vbp 0 {cwire}" "cw3 vmid 0 {cwire}" \
        ".tran 10p 5n" ".meas tran vmid_v find v(vmid) at=5n"]
    if {[model_control] ne ""} { lappend lines ".control" {*}[model_control] "run" ".endc" }
    lappend lines ".end"
    return [join $lines \n]
}
proc ::avrin::fixture::bias_vmid {corner} {
    set figures [run_shunted [dict get $corner dir] vmid [list ::avrin::fixture::through $corner vmid [list ::avrin::fixture::vmid_deck $corner]]]
    if {![dict exists $figures vmid_v]} { error "the vmid deck printed no vmid_v" }
    return [dict get $figures vmid_v]
}

# The loop bench's band search, by the logic's rule (above), on the oscillator fixture with vctrl held
# at the bias's vmid, the counts computed from the fixture's frequencies. PARAMS_FILE: the logic's
# numbers. Returns band_choice's dict with vmid V, window W and f_hz (the chosen band's frequency at vmid).
proc ::avrin::fixture::band_search {corner ftarget {params_file ""}} {
    global root
    if {$params_file eq ""} { set params_file [file join $root rtl avrin_params.svh] }
    set params [read_params $params_file]
    set vmid [bias_vmid $corner]
    set w [dict get $params SEARCH_WINDOW]
    set count [list apply {{corner vmid ftarget w code} {
        set f [::avrin::fixture::frequency $corner $code $vmid]
        set ::avrin::fixture::search_f($code) $f
        return [::avrin::fixture::search_count $f $ftarget $w]
    }} $corner $vmid $ftarget $w]
    variable search_f
    array unset search_f
    set result [band_choice $count $params]
    dict set result vmid $vmid
    dict set result window $w
    dict set result f_hz $search_f([dict get $result band])
    return $result
}

# The control voltage where the parabola through three points (V, F: lists of three, V rising) reaches
# FTARGET, with its slope there: {v dfdv}. The tuning curve of a band is smooth and bends (the varactor
# flattens toward high vctrl), so a chord through two points misses by tens of mV (docs/failures/
# loop-preset.md); a parabola through three, 0.1 V apart, is within a few mV. The root taken is the one
# on the rising part of the parabola within the points' span widened by half a span each side; none
# there is an error.
proc ::avrin::fixture::parabola_root {v f ftarget} {
    if {[llength $v] != 3 || [llength $f] != 3} { error "parabola_root needs three points" }
    foreach x [concat $v $f] { if {![string is double -strict $x]} { error "parabola_root: $x is not a number" } }
    lassign $v v0 v1 v2
    lassign $f f0 f1 f2
    if {!($v0 < $v1 && $v1 < $v2)} { error "parabola_root: the voltages must rise ($v)" }
    # Newton's divided differences: f(x) = f0 + d1 (x - v0) + d2 (x - v0)(x - v1)
    set d01 [expr {($f1 - $f0) / ($v1 - $v0)}]
    set d12 [expr {($f2 - $f1) / ($v2 - $v1)}]
    set d2  [expr {($d12 - $d01) / ($v2 - $v0)}]
    # a x^2 + b x + c = 0 in x = vctrl
    set qa $d2
    set qb [expr {$d01 - $d2 * ($v0 + $v1)}]
    set qc [expr {$f0 - $d01 * $v0 + $d2 * $v0 * $v1 - $ftarget}]
    set lo [expr {$v0 - ($v2 - $v0) / 2.0}]
    set hi [expr {$v2 + ($v2 - $v0) / 2.0}]
    set roots {}
    if {abs($qa) < 1e-30 * abs($qb) || $qa == 0} {
        if {$qb != 0} { lappend roots [expr {-$qc / $qb}] }
    } else {
        set disc [expr {$qb * $qb - 4 * $qa * $qc}]
        if {$disc >= 0} {
            lappend roots [expr {(-$qb + sqrt($disc)) / (2 * $qa)}] [expr {(-$qb - sqrt($disc)) / (2 * $qa)}]
        }
    }
    foreach x $roots {
        set slope [expr {2 * $qa * $x + $qb}]
        if {$x >= $lo && $x <= $hi && $slope > 0} { return [list $x $slope] }
    }
    error "parabola_root: no rising crossing of $ftarget within $lo .. $hi V (points $v, $f)"
}

# The control voltage for FTARGET in BAND: the parabola through fixture runs at VM (the band search's
# control, vmid, where it ran FMID) and 0.1 V either side, then one more run there and a Newton step
# with the parabola's slope, held within the control range. Returns {vctrl V f_check F v_check V1 dfdv
# K held {{v f} ...}}: F is the run at the parabola's root V1 (the step from it is the last
# correction), K the parabola's slope there (Hz/V: the oscillator's gain at the lock point, which the
# loop bench's start uses), held the four runs.
proc ::avrin::fixture::preset_vctrl {corner band ftarget vm fmid} {
    set vdd [dict get $corner vdd]
    set va [expr {$vm - 0.1}]
    set vb [expr {$vm + 0.1}]
    set fa [frequency $corner $band $va]
    set fb [frequency $corner $band $vb]
    if {!($fa < $fmid && $fmid < $fb)} { error "band $band: the frequency does not rise with vctrl ($fa, $fmid, $fb Hz at $va, $vm, $vb V)" }
    lassign [parabola_root [list $va $vm $vb] [list $fa $fmid $fb] $ftarget] v1 slope
    set v1 [expr {min(max($v1, 0.15), $vdd - 0.15)}]
    set f1 [frequency $corner $band $v1]
    set v [expr {$v1 - ($f1 - $ftarget) / $slope}]
    return [dict create vctrl [expr {min(max($v, 0.15), $vdd - 0.15)}] f_check $f1 v_check $v1 dfdv $slope \
        held [list [list $va $fa] [list $vm $fmid] [list $vb $fb] [list $v1 $f1]]]
}

# The delay from the reference source's edge to the PFD's ref input through the source resistance and
# the two kit buffers of the loop bench, the PFD itself as the load. RSRC, CSRC, EDGE and TMAX are the loop bench's.
proc ::avrin::fixture::reference_path_deck {corner rshunt} {
    global RSRC CSRC EDGE TMAX
    set lines [list "* Avrin reference path delay at [dict get $corner corner]" \
        ".include [dict get $corner header]" ".include [dict get $corner netlist]" \
        [op_options $rshunt] \
        "vsup vdd 0 {vdd}" \
        "vref ref_src 0 PWL(0 0 [expr {1e-9 - $EDGE / 1.6}] 0 [expr {1e-9 + $EDGE / 1.6}] {vdd})" \
        "rref ref_src ref_a $RSRC" "csrc ref_a 0 {$CSRC*cscale}" \
        "xrefb1 0 vdd ref_a ref_b BUFx2_ASAP7_75t_R" "xrefb2 0 vdd ref_b ref BUFx4_ASAP7_75t_R" \
        "cw_ref_a ref_a 0 {cwire}" "cw_ref_b ref_b 0 {cwire}" "cw_ref ref 0 {cwire}" \
        {*}[model_includes] [tie fb 0 vdd] [tie clr 0 vdd] "xpfd ref fb clr up upb dn dnb wide vdd 0 [block pfd]" \
        "* the loop bench's largest step, so that the delay is the one its main run sees" \
        ".tran 1p 2n 0 $TMAX" \
        ".meas tran t_src when v(ref_src)={vdd/2} rise=1" \
        ".meas tran t_ref when v(ref)={vdd/2} rise=1" \
        ".meas tran path_s param='t_ref-t_src'"]
    if {[model_control] ne ""} { lappend lines ".control" {*}[model_control] "run" ".endc" }
    lappend lines ".end"
    return [join $lines \n]
}
proc ::avrin::fixture::reference_path_delay {corner} {
    set figures [run_shunted [dict get $corner dir] refpath [list ::avrin::fixture::through $corner refpath [list ::avrin::fixture::reference_path_deck $corner]]]
    if {![dict exists $figures path_s]} { error "the reference path deck printed no path_s" }
    return [dict get $figures path_s]
}

# Initial conditions that put the loop filter's capacitors at the control voltage V, as the logic's hold
# leaves them: C1 (node n1 behind R1), C2 (the pump's output, icp) and C3 (vctrl); C1 at V1 instead where
# V1 is given (the loop bench's start that cancels its step's slow mode). PATH is the filter's
# instance, e.g. xpll.xlf, whose level above names the pump's output icp.
proc ::avrin::fixture::loop_filter_ic {path v {v1 ""}} {
    set above [join [lrange [split $path .] 0 end-1] .]
    set nodes [list "$above.vctrl" "$above.icp" "$path.n1"]
    set parts {}
    foreach node $nodes value [list $v $v [expr {$v1 eq "" ? $v : $v1}]] { lappend parts "v($node)=$value" }
    return ".ic [join $parts { }]"
}

# ---- Runs side by side: the loop bench's fixture runs in up to SLOTS ngspice processes at once ----
# side_by_side SCRIPTS -> the list of their results, in order. Each script runs in a child tclsh that
# sources ngspice.tcl, measure.tcl and this file (with the project's root and the loop bench's
# stimulus globals TMAX, RSRC, CSRC and EDGE where they are set), so a run is the one that the script
# would make in the bench's own process (the same decks, the same tries of run_shunted). What a child
# prints on stdout (run_shunted's notes) is passed on to the bench's stdout, its stderr to the bench's;
# its CPU time, with its ngspice runs', counts in the bench's children's time (::avrin::ng::cpu_s). A
# script that fails: the others running are waited for, then an error naming each failure.
# REPORT: a command prefix, called with a line to show what the runs do (the loop bench's progress).
# While designing, AVRIN_FIXTURE_SLOTS may set SLOTS lower (1: one run at a time) where cores are short;
# it changes no figure (the same decks, in the same order), so overrides.tcl lets it into a sign-off too.
# SLOTS is never more than the machine's cores (::avrin::ng::workers), and each ngspice run holds one of
# the machine's slots (::avrin::ng::slotted), so a 2-core machine runs two at once.
namespace eval ::avrin::fixture {
    variable SLOTS [::avrin::overrides::value AVRIN_FIXTURE_SLOTS 3]
    if {![string is integer -strict $SLOTS] || $SLOTS < 1} { error "AVRIN_FIXTURE_SLOTS is not a count of at least 1: '$SLOTS'" }
    if {[info commands ::avrin::ng::workers] eq ""} { source [file join [file dirname [file normalize [info script]]] ngspice.tcl] }
    set SLOTS [::avrin::ng::workers $SLOTS]
    variable report {}
    variable sbs
}
proc ::avrin::fixture::say {text} {
    variable report
    if {$report ne ""} { {*}$report $text }
}
proc ::avrin::fixture::side_by_side {scripts} {
    variable SLOTS
    variable sbs
    global root
    set prelude [list set root $root]
    foreach g {TMAX RSRC CSRC EDGE} { if {[info exists ::$g]} { append prelude "\n" [list set ::$g [set ::$g]] } }
    append prelude "\nforeach lib {ngspice measure fixture} { source \[file join \$root benches lib \$lib.tcl\] }"
    array unset sbs
    set sbs(scripts) $scripts
    set sbs(next) 0
    set sbs(prelude) $prelude
    set sbs(results) [lrepeat [llength $scripts] {}]
    set sbs(failures) {}
    ::avrin::ng::pool ::avrin::fixture::side_next ::avrin::fixture::side_done $SLOTS
    if {[llength $sbs(failures)]} { error "runs side by side failed: [join $sbs(failures) {; }]" }
    return $sbs(results)
}
# The pool's NEXT and DONE for side_by_side: the next script in a child tclsh (its stdout read back,
# its stderr passed to the bench's), and each child's result put in its place; a failed script is kept
# as a failure, and no further script starts.
proc ::avrin::fixture::side_next {} {
    variable sbs
    if {$sbs(next) >= [llength $sbs(scripts)] || [llength $sbs(failures)]} { return "" }
    set i $sbs(next)
    incr sbs(next)
    set input "$sbs(prelude)\n[list set ::script [lindex $sbs(scripts) $i]]\n"
    append input {if {[catch $::script r]} {puts "@@error [string map {\n { }} $r]"; exit 1}} \n {puts "@@result $r"; exit 0} \n
    return [dict create name $i cmd [list tclsh] input $input stderr pass]
}
proc ::avrin::fixture::side_done {i out status} {
    variable sbs
    set result ""; set err ""; set ok 0
    foreach line [split $out \n] {
        if {[string match "@@result *" $line]} { set result [string range $line 9 end]; set ok 1; continue }
        if {[string match "@@error *" $line]} { set err [string range $line 8 end]; continue }
        if {$line ne ""} { puts $line }
    }
    if {$status ne "" || !$ok} {
        lappend sbs(failures) "run [expr {$i + 1}] of [llength $sbs(scripts)]: [expr {$err ne "" ? $err : $status}]"
    } else {
        lset sbs(results) $i $result
    }
}

# frequencies CORNER RUNS -> f_hz of each run of RUNS ({band vctrl} pairs), side by side (frequency's
# runs, the same decks).
proc ::avrin::fixture::frequencies {corner runs} {
    set scripts {}
    foreach r $runs {
        lassign $r band v
        say [format "fixture: band %d at vctrl %.4f V" $band $v]
        lappend scripts [list ::avrin::fixture::frequency $corner $band $v]
    }
    return [side_by_side $scripts]
}

# The loop bench's band search, as band_search, its runs side by side: each round runs the code that the
# search needs next with the two codes that may follow it (SLOTS at most; with one slot, the serial
# search's runs alone), so that the four or five counts of the successive approximation take two or
# three rounds; the search and its choice are
# band_choice's, on the same counts. Returns band_search's dict, with runs (the fixture runs made).
proc ::avrin::fixture::band_search_side {corner ftarget {params_file ""}} {
    global root
    variable search_f
    if {$params_file eq ""} { set params_file [file join $root rtl avrin_params.svh] }
    set params [read_params $params_file]
    say "fixture: the bias's vmid (bias alone, 5 ns)"
    set vmid [bias_vmid $corner]
    set w [dict get $params SEARCH_WINDOW]
    array unset search_f
    set counts [dict create]
    set want {8 4 12}
    set runs 0
    for {set round 0} {$round < 16} {incr round} {
        set todo {}
        foreach c $want { if {$c >= 0 && $c <= 15 && ![dict exists $counts $c] && $c ni $todo} { lappend todo $c } }
        # the code needed first, and of those that may follow as many as there are slots beside it
        variable SLOTS
        set todo [lrange $todo 0 [expr {$SLOTS - 1}]]
        if {[llength $todo]} {
            say "fixture: band search at vmid [format %.4f $vmid] V, codes [join $todo {, }] side by side"
            set fs [frequencies $corner [lmap c $todo {list $c $vmid}]]
            incr runs [llength $todo]
            foreach c $todo f $fs {
                set search_f($c) $f
                dict set counts $c [search_count $f $ftarget $w]
            }
        }
        set count [list apply {{counts code} {
            if {![dict exists $counts $code]} { error "@@need $code" }
            return [dict get $counts $code]
        }} $counts]
        if {![catch {band_choice $count $params} result]} {
            dict set result vmid $vmid
            dict set result window $w
            dict set result f_hz $search_f([dict get $result band])
            dict set result runs $runs
            return $result
        }
        if {![regexp {^@@need (\d+)$} $result -> c]} { error $result }
        # the code needed, and the trials that may follow it: a trial at bit b (its lowest set bit) is
        # followed by the trial at bit b - 1 with bit b kept (slow) or cleared (fast); after the last
        # bit, the search's k_hi, one above
        set want [list $c]
        set b 0
        while {$b < 4 && !(($c >> $b) & 1)} { incr b }
        if {$b >= 1 && $b < 4} {
            lappend want [expr {$c | (1 << ($b - 1))}] [expr {($c & ~(1 << $b)) | (1 << ($b - 1))}]
        } else {
            lappend want [expr {$c + 1}]
        }
    }
    error "band_search_side: the search did not end in 16 rounds"
}

# preset_vctrl, its first two runs side by side (with EXTRA, scripts run beside them: their results are
# returned as extra), then the run at the parabola's root beside LAST (scripts, results as last).
# SLOW (the loop bench's; empty: as before): {NODES START N}. Every run of the preset measures the creep
# of NODES (the corner's key slow); START, a command prefix called with runs ({{v figures} ...}) and a
# control voltage, returns the start there (the corner's key ic: a dict node -> V): the root's from the
# first two runs, the next one's from the root's. The root's run and one more read the frequency over N
# cycles (the corner's key long), and the preset is a second step from the second: the root at V1 reads
# F1, the Newton step with the parabola's slope gives V2, a run there F2, and the preset is V2 less
# (F2 - FTARGET) over the secant's slope (F2 - F1) / (V2 - V1) (the parabola's where V2 is within 0.5 mV
# of V1). Returns, beside preset_vctrl's keys, figures (each run's {v figures}, the root's third), start
# (the last run's start, {} without SLOW); with SLOW also f_check2 and v_check2 (the second run),
# dfdv_parabola (the parabola's slope at V1), dfdv then being the secant's where it served.
proc ::avrin::fixture::preset_vctrl_side {corner band ftarget vm fmid {extra {}} {last {}} {slow {}}} {
    set vdd [dict get $corner vdd]
    set va [expr {$vm - 0.1}]
    set vb [expr {$vm + 0.1}]
    set rc $corner
    if {[llength $slow]} {
        if {[llength $slow] != 3} { error "preset_vctrl_side: SLOW is {NODES START N}: '$slow'" }
        lassign $slow nodes startcmd nlong
        dict set rc slow $nodes
    }
    say [format "fixture: preset, band %d at vctrl %.4f and %.4f V side by side%s" $band $va $vb [expr {[llength $extra] ? " with [llength $extra] more" : ""}]]
    set r [side_by_side [list [list ::avrin::fixture::oscillator_run $rc $band $va] [list ::avrin::fixture::oscillator_run $rc $band $vb] {*}$extra]]
    lassign $r ga gb
    set fa [dict get $ga f_hz]; set fb [dict get $gb f_hz]
    if {!($fa < $fmid && $fmid < $fb)} { error "band $band: the frequency does not rise with vctrl ($fa, $fmid, $fb Hz at $va, $vm, $vb V)" }
    lassign [parabola_root [list $va $vm $vb] [list $fa $fmid $fb] $ftarget] v1 slope
    set v1 [expr {min(max($v1, 0.15), $vdd - 0.15)}]
    set start {}
    if {[llength $slow]} {
        set start [{*}$startcmd [list [list $va $ga] [list $vb $gb]] $v1]
        dict set rc ic $start
        # the long runs lie within about 0.2 % of the target (the parabola's root, the Newton step): long
        # enough for a ring at 0.9 times it (a slower one fails its measures, and the bench with them)
        dict set rc long [list $nlong [expr {0.9 * $ftarget}]]
    }
    say [format "fixture: preset, band %d at the parabola's root %.4f V%s%s" $band $v1 \
        [expr {[dict size $start] ? " ([join [lmap {n x} $start {format "%s %.7f V" $n $x}] {, }] at its start)" : ""}] \
        [expr {[llength $last] ? " with [llength $last] more" : ""}]]
    set r2 [side_by_side [list [list ::avrin::fixture::oscillator_run $rc $band $v1] {*}$last]]
    set g1 [lindex $r2 0]
    set f1 [dict get $g1 f_hz]
    set v [expr {min(max($v1 - ($f1 - $ftarget) / $slope, 0.15), $vdd - 0.15)}]
    set out [dict create f_check $f1 v_check $v1 dfdv $slope \
        held [list [list $va $fa] [list $vm $fmid] [list $vb $fb] [list $v1 $f1]] \
        extra [lrange $r 2 end] last [lrange $r2 1 end] \
        figures [list [list $va $ga] [list $vb $gb] [list $v1 $g1]] start $start]
    if {[llength $slow]} {
        set v2 $v
        set start [{*}$startcmd [list [list $v1 $g1]] $v2]
        dict set rc ic $start
        say [format "fixture: preset, band %d at the Newton step's %.4f V (%s at its start)" $band $v2 [join [lmap {n x} $start {format "%s %.7f V" $n $x}] {, }]]
        set g2 [lindex [side_by_side [list [list ::avrin::fixture::oscillator_run $rc $band $v2]]] 0]
        set f2 [dict get $g2 f_hz]
        set k $slope
        if {abs($v2 - $v1) >= 0.5e-3} {
            set k [expr {($f2 - $f1) / ($v2 - $v1)}]
            if {!($k > 0)} { error "band $band: the frequency does not rise with vctrl between the preset's last two runs ($f1 Hz at $v1 V, $f2 Hz at $v2 V)" }
        }
        set v [expr {min(max($v2 - ($f2 - $ftarget) / $k, 0.15), $vdd - 0.15)}]
        dict set out f_check2 $f2
        dict set out v_check2 $v2
        dict set out dfdv_parabola $slope
        dict set out dfdv $k
        dict lappend out figures [list $v2 $g2]
        dict set out start $start
    }
    dict set out vctrl $v
    return $out
}

# The logic's band search at several targets on one corner's held runs (the oscillator bench's lock
# points): FTARGETS a list of N x 250 MHz, VMID the control that hold ties vctrl to (bias_vmid), PARAMS
# as read_params gives. The count of a code at vmid depends on the code alone (C = floor(W f / FTARGET),
# f the code's held run at vmid), so one held run a code serves every target: each round runs, side by
# side, only the codes that some target's search needs next and that no run has measured yet (none run
# on speculation), until every target's search has ended. RUN: a command prefix called with a list of
# codes, returning their frequencies at vmid in order (default: frequencies at VMID on CORNER).
# Returns {choices {FTARGET band_choice's dict ...} f {code f_hz ...} runs R rounds K}: each choice
# with f_hz (its band's held frequency at vmid) and vmid; an error where a target's search fails
# ("calibration failed" from band_choice, naming the target).
proc ::avrin::fixture::band_search_targets {corner ftargets vmid params {run ""}} {
    if {![llength $ftargets]} { error "band_search_targets: no target" }
    foreach ft $ftargets { if {![string is double -strict $ft] || !($ft > 0 && $ft < Inf)} { error "band_search_targets: '$ft' is not a positive frequency" } }
    if {$run eq ""} {
        set run [list apply {{corner vmid codes} {
            ::avrin::fixture::frequencies $corner [lmap c $codes {list $c $vmid}]
        }} $corner $vmid]
    }
    set w [dict get $params SEARCH_WINDOW]
    set f [dict create]
    set choices [dict create]
    set runs 0
    for {set round 0} {$round < 17} {incr round} {
        set todo {}
        foreach ft $ftargets {
            if {[dict exists $choices $ft]} continue
            set count [list apply {{f ft w code} {
                if {![dict exists $f $code]} { error "@@need $code" }
                return [::avrin::fixture::search_count [dict get $f $code] $ft $w]
            }} $f $ft $w]
            if {[catch {band_choice $count $params} result]} {
                if {![regexp {^@@need (\d+)$} $result -> c]} { error "band_search_targets: target [format %.6g $ft] Hz: $result" }
                if {$c ni $todo} { lappend todo $c }
                continue
            }
            dict set result f_hz [dict get $f [dict get $result band]]
            dict set result vmid $vmid
            dict set choices $ft $result
        }
        if {![llength $todo]} {
            return [dict create choices $choices f $f runs $runs rounds $round]
        }
        set todo [lsort -integer $todo]
        say "fixture: held runs at vmid [format %.4f $vmid] V for the band search, codes [join $todo {, }]"
        set fs [{*}$run $todo]
        if {[llength $fs] != [llength $todo]} { error "band_search_targets: [llength $todo] codes run, [llength $fs] frequencies back" }
        foreach c $todo x $fs {
            if {![string is double -strict $x] || !($x > 0 && $x < Inf)} { error "band_search_targets: code $c's held run gave '$x', not a frequency" }
            dict set f $c $x
        }
        incr runs [llength $todo]
    }
    error "band_search_targets: the searches did not end in 17 rounds"
}
