# Mismatch for the loop_mc bench: every transistor instance of a deck gets its own threshold offset.
#
# The specification's mismatch is a threshold offset of 15 mV sigma on each transistor instance,
# whatever its size (n unit instances in parallel average to 15/sqrt(n) mV; one wide instance does
# not). ASAP7 has no mismatch models, so the offsets are drawn here, from a seeded Gaussian, and set
# on each device line as BSIM-CMG's instance parameter delvtrand.
#
# Sign: in the kit's BSIM-CMG (bsimcmg.osdi) a positive delvtrand LOWERS |Vth|: an nmos_lvt or
# pmos_lvt of 2 fins at |Vgs| 0.2 V and |Vds| 0.7 V carries 1.65 times the current with delvtrand =
# +15 mV (a 69 mV/decade slope: -15 mV of threshold), 1.19 times at |Vgs| 0.35 V (one-device deck, tt,
# ngspice 45, this machine). So the offset drawn, dvth (positive: a higher |Vth|, less current), is
# written as delvtrand = -dvth; tests/test_mismatch.tcl keeps that sign test.
#
# A matched array is drawn as one instance of multiplicity n (m=n on its N line: the simulator evaluates
# it once); here, and only here, it is written as its n units, N<name>_1 .. N<name>_n, on the same nodes
# with m=1, each with its own offset (the specification's offset is per unit: n units average theirs
# to 15/sqrt(n) mV). m must be a positive integer; absent or 1, the line stays as it is.
#
# A subcircuit shared by many instances can't hold a value per instance, so the hierarchy is
# flattened into one copy of each subcircuit per instance path that holds a transistor anywhere
# below it, named SUBCKT__PATH (ring_stage__xpll_xvco_xs1 for xpll.xvco.xs1). Instance names stay, so
# a probe such as v(xpll.xlf.n1) or an .ic names the same node. Subcircuits with no transistor below
# them (the kit cells' parasitic networks) stay shared, under their own names.
#
#   ::avrin::mismatch::gaussians SEED N SIGMA      -> N draws, mean 0, SIGMA (Box-Muller on srand/rand)
#   ::avrin::mismatch::apply TEXT SEED SIGMA NETFILE TABLEFILE
#                                                  -> {deck TEXT count N}: the deck with its netlists
#                                                     replaced by the flattened netlist NETFILE
#   ::avrin::mismatch::apply_aside TEXT ASIDE SEED SIGMA NETFILE TABLEFILE
#                                                  -> apply's, with ASIDE (the options lines) stood aside
#   ::avrin::mismatch::onto TEXT NETFILE PATHS      -> deck TEXT of another bench on NETFILE's copies
#   ::avrin::mismatch::worst FIGURES               -> the largest of a dict seed -> figure
namespace eval ::avrin::mismatch {
    # The BSIM-CMG transistors of ASAP7 (the kit's model cards): every N line must name one of them.
    variable models {^(nmos|pmos)_(lvt|rvt|slvt|sram)$}
}

# N values from a Gaussian of mean 0 and SIGMA, in a fixed order for a given SEED (a positive
# integer): Tcl's srand(SEED), then pairs of rand() by Box-Muller, both of each pair used.
proc ::avrin::mismatch::gaussians {seed n sigma} {
    if {![string is integer -strict $seed] || $seed < 1} { error "mismatch: the seed must be a positive integer: '$seed'" }
    if {![string is integer -strict $n] || $n < 0} { error "mismatch: the count must be an integer >= 0: '$n'" }
    if {![string is double -strict $sigma] || !($sigma > 0 && $sigma < 1)} { error "mismatch: sigma must be in (0, 1) V: '$sigma'" }
    expr {srand($seed)}
    set out {}
    set twopi [expr {2 * acos(-1)}]
    while {[llength $out] < $n} {
        # rand() lies in (0, 1): log(u1) is finite
        set u1 [expr {rand()}]
        set u2 [expr {rand()}]
        set r [expr {sqrt(-2.0 * log($u1))}]
        lappend out [expr {$sigma * $r * cos($twopi * $u2)}] [expr {$sigma * $r * sin($twopi * $u2)}]
    }
    return [lrange $out 0 [expr {$n - 1}]]
}

# delvtrand for a threshold offset DVTH (V): the kit's BSIM-CMG lowers |Vth| by delvtrand (above).
proc ::avrin::mismatch::delvtrand_of {dvth} {
    return [expr {-$dvth}]
}

# The logical lines of netlist TEXT: continuation lines (+) joined to the line before, inline $
# comments dropped, whole-line comments and blank lines left out. WHERE names the source in errors.
proc ::avrin::mismatch::logical_lines {text where} {
    set out {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trimright $line "\r"]
        if {[regexp {^\s*\+(.*)$} $line -> rest]} {
            if {[llength $out] == 0} { error "mismatch: $where line $n: a continuation line with no line before it" }
            lset out end [string cat [lindex $out end] " " [strip_comment $rest]]
            continue
        }
        if {[regexp {^\s*(\*|$)} $line]} continue
        lappend out [strip_comment $line]
    }
    return $out
}
proc ::avrin::mismatch::strip_comment {line} {
    regsub {\s\$.*$} $line {} line
    return [string trim $line]
}

# The subcircuits of logical LINES into the array SUBS (lower-case name -> {header ports body}), and the
# lines outside any .subckt, returned. Refused: a .subckt inside another, an .ends with no .subckt or
# naming another, a subcircuit left unclosed, a name defined twice.
proc ::avrin::mismatch::parse {lines where subsvar} {
    upvar 1 $subsvar subs
    set top {}
    set cur ""
    foreach line $lines {
        set low [string tolower $line]
        if {[regexp {^\.subckt\s+(\S+)(.*)$} $low -> name rest]} {
            if {$cur ne ""} { error "mismatch: $where: .subckt $name inside .subckt $cur" }
            if {[info exists subs($name)]} { error "mismatch: $where: subcircuit $name is defined twice" }
            set cur $name
            set body {}
            set header $line
            continue
        }
        if {[regexp {^\.ends\M\s*(\S*)} $low -> name]} {
            if {$cur eq ""} { error "mismatch: $where: .ends with no .subckt open" }
            if {$name ne "" && $name ne $cur} { error "mismatch: $where: .ends $name closes .subckt $cur" }
            set subs($cur) [list $header $body]
            set cur ""
            continue
        }
        if {$cur ne ""} {
            if {[regexp {^\.(include|inc|lib)\M} $low]} { error "mismatch: $where: an .include or .lib inside .subckt $cur" }
            lappend body $line
        } else {
            lappend top $line
        }
    }
    if {$cur ne ""} { error "mismatch: $where: .subckt $cur is not closed" }
    return $top
}

# What kind of element LINE is: {x SUBCKT}, {n MODEL} (a transistor), or {other}. The subcircuit of
# an x line and the model of an N line are the last field before the first NAME=VALUE (or params:).
proc ::avrin::mismatch::element {line where} {
    variable models
    set fields [regexp -all -inline {\S+} $line]
    set first [string tolower [string index [lindex $fields 0] 0]]
    if {$first ni {x n m}} { return other }
    set last ""
    foreach f [lrange $fields 1 end] {
        if {[string first = $f] >= 0 || [string tolower $f] eq "params:"} break
        set last $f
    }
    if {$first eq "m"} { error "mismatch: $where: '[lindex $fields 0]' is an M device; the kit's transistors are OSDI devices named N..." }
    if {$last eq "" || [llength $fields] < 3} { error "mismatch: $where: can't read '$line'" }
    if {$first eq "x"} { return [list x [string tolower $last]] }
    if {![regexp $models [string tolower $last]]} { error "mismatch: $where: N device '[lindex $fields 0]' has model '$last', not one of the kit's transistors" }
    if {[regexp -nocase {\mdelvtrand\s*=} $line]} { error "mismatch: $where: '[lindex $fields 0]' already sets delvtrand" }
    return [list n [string tolower $last]]
}

# Whether subcircuit NAME holds a transistor, itself or below (memoised in HOLDS); an instance of a
# subcircuit that is not defined is an error.
proc ::avrin::mismatch::holds {name subsvar holdsvar {stack {}}} {
    upvar 1 $subsvar subs $holdsvar h
    if {[info exists h($name)]} { return $h($name) }
    if {![info exists subs($name)]} { error "mismatch: unknown subcircuit $name (instantiated, never defined)" }
    if {$name in $stack} { error "mismatch: subcircuit $name instantiates itself" }
    set any 0
    foreach line [lindex $subs($name) 1] {
        set e [element $line "subcircuit $name"]
        if {[lindex $e 0] eq "n"} { set any 1 }
        if {[lindex $e 0] eq "x" && [holds [lindex $e 1] subs h [concat $stack $name]]} { set any 1 }
    }
    set h($name) $any
    return $any
}

# Replace the subcircuit name of x line LINE by NEW.
proc ::avrin::mismatch::rename_x {line new} {
    set fields [regexp -all -inline {\S+} $line]
    set i 1
    set at ""
    foreach f [lrange $fields 1 end] {
        if {[string first = $f] >= 0 || [string tolower $f] eq "params:"} break
        set at $i
        incr i
    }
    return [join [lreplace $fields $at $at $new] " "]
}

# The copy's name for subcircuit NAME at instance PATH (a.b.c): NAME__a_b_c, in lower case.
proc ::avrin::mismatch::copy_name {name path} {
    return [string tolower "${name}__[string map {. _} $path]"]
}

# The multiplicity of N line LINE: the integer of its m=VALUE (1 if it has none). Values in quotes or
# braces (asej='3 *9.18e-16', {expr}) are not read as fields. Refused: a value that is not a positive
# integer (0, 2.5, -1, {n}, a parameter name), m given twice. Returns {N START END}: N and, when m is
# given, the character range of the m=VALUE field in LINE ({} otherwise).
proc ::avrin::mismatch::multiplicity {line where} {
    set bare $line
    foreach r [regexp -all -inline -indices {'[^']*'|\{[^\}]*\}|"[^"]*"} $line] {
        lassign $r a b
        set bare [string replace $bare $a $b [string repeat Q [expr {$b - $a + 1}]]]
    }
    set hits [regexp -all -inline -indices -nocase {(?:^|\s)(m\s*=\s*(\S*))} $bare]
    set name [lindex [regexp -all -inline {\S+} $line] 0]
    if {[llength $hits] == 0} { return {1} }
    if {[llength $hits] > 3} { error "mismatch: $where: '$name' gives m more than once" }
    lassign [lindex $hits 1] a b
    lassign [lindex $hits 2] va vb
    set v [string range $bare $va $vb]
    if {![regexp {^[0-9]+$} $v] || [scan $v %d n] != 1 || $n < 1} {
        error "mismatch: $where: '$name' has m=[string range $line $va $vb]; the multiplicity of a transistor must be a positive integer"
    }
    return [list $n $a $b]
}

# The unit lines of N line LINE of multiplicity MULT ({N START END} from multiplicity): LINE itself when
# it gives no m or m=1, else N lines named NAME_1 .. NAME_N, m=1 in place of m=N, all else as LINE.
proc ::avrin::mismatch::units {line mult} {
    lassign $mult n a b
    if {$n == 1} { return [list $line] }
    regexp {^(\S+)(.*)$} [string replace $line $a $b "m=1"] -> name rest
    set out {}
    for {set k 1} {$k <= $n} {incr k} { lappend out "${name}_$k$rest" }
    return $out
}

# The lines of one flattened level: BODY's x lines renamed to their copies (recursing into them, which
# appends their definitions to OUT), N lines given delvtrand from the next draw (an N line of
# multiplicity n written as its n units, a draw each). PREFIX: the instance path of this level ("" at
# the top). A unit's name that another line of the level already has is refused.
proc ::avrin::mismatch::flatten {body prefix where subsvar holdsvar outvar drawsvar tablevar seenvar} {
    upvar 1 $subsvar subs $holdsvar h $outvar out $drawsvar draws $tablevar table $seenvar seen
    set lines {}
    set names {}
    foreach line $body { dict set names [string tolower [lindex [regexp -all -inline {\S+} $line] 0]] 1 }
    foreach line $body {
        set e [element $line $where]
        set inst [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        set path [expr {$prefix eq "" ? $inst : "$prefix.$inst"}]
        switch -- [lindex $e 0] {
            x {
                set sub [lindex $e 1]
                if {![holds $sub subs h]} {
                    set seen(shared,$sub) 1
                    lappend lines $line
                    continue
                }
                set copy [copy_name $sub $path]
                if {[info exists seen(copy,$copy)]} { error "mismatch: two instance paths give the copy name $copy" }
                set seen(copy,$copy) 1
                lassign $subs($sub) header sbody
                set inner [flatten $sbody $path "subcircuit $sub" subs h out draws table seen]
                set hfields [regexp -all -inline {\S+} $header]
                lappend out [join [lreplace $hfields 1 1 $copy] " "] {*}$inner ".ends $copy"
                lappend lines [rename_x $line $copy]
            }
            n {
                set mult [multiplicity $line $where]
                set ulines [units $line $mult]
                foreach uline $ulines {
                    set uinst [string tolower [lindex [regexp -all -inline {\S+} $uline] 0]]
                    if {[llength $ulines] > 1 && [dict exists $names $uinst]} {
                        error "mismatch: $where: unit $uinst of '[lindex [regexp -all -inline {\S+} $line] 0]' (m=[lindex $mult 0]) has the name of another line"
                    }
                    set upath [expr {$prefix eq "" ? $uinst : "$prefix.$uinst"}]
                    if {[llength $draws] == 0} { error "mismatch: more transistors than draws" }
                    set dvth [lindex $draws 0]
                    set draws [lrange $draws 1 end]
                    set dv [delvtrand_of $dvth]
                    lappend table [list $upath [lindex $e 1] $dvth $dv]
                    lappend lines "$uline delvtrand=[format %.6e $dv]"
                }
            }
            default { lappend lines $line }
        }
    }
    return $lines
}

# The number of transistor units below subcircuit NAME (each instance path counted, an instance of
# multiplicity m as m units).
proc ::avrin::mismatch::count_below {name subsvar} {
    upvar 1 $subsvar subs
    set n 0
    foreach line [lindex $subs($name) 1] {
        set e [element $line "subcircuit $name"]
        if {[lindex $e 0] eq "n"} { incr n [lindex [multiplicity $line "subcircuit $name"] 0] }
        if {[lindex $e 0] eq "x"} { incr n [count_below [lindex $e 1] subs] }
    }
    return $n
}

# Whether FILE (or a file it includes) defines a subcircuit; a file that can't be read is an error.
proc ::avrin::mismatch::defines_subckt {file {depth 0}} {
    if {$depth > 8} { error "mismatch: includes nested too deep at $file" }
    if {![file readable $file]} { error "mismatch: the deck includes $file, which can't be read" }
    set fh [open $file]; set text [read $fh]; close $fh
    if {[regexp -nocase -line {^\s*\.subckt\M} $text]} { return 1 }
    foreach {- inc} [regexp -all -inline -nocase -line {^\s*\.inc(?:lude)?\s+"?([^"\s]+)"?} $text] {
        if {[defines_subckt $inc [expr {$depth + 1}]]} { return 1 }
    }
    if {[regexp -nocase -line {^\s*\.lib\M} $text]} { error "mismatch: $file has a .lib line, which the mismatch netlist can't follow" }
    return 0
}

# The deck TEXT with mismatch: each .include of a file that defines subcircuits (the cells' netlist,
# the hand-written levels) and each .subckt written in the deck itself are read, flattened into per-
# instance copies with a delvtrand on every transistor (threshold offsets from gaussians SEED SIGMA, in
# the order the deck's instances and the subcircuits' lines come), and written to NETFILE; the deck
# includes NETFILE in their place, its instances renamed to their copies, and its second line states
# the seed and the sigma. Other includes (the corner's header, the models) stay, and must define no
# subcircuit. TABLEFILE gets one line a transistor: its instance path, model, dvth (mV) and delvtrand
# (V). The .control section is left as it is. Returns {deck TEXT count N}.
# Refused: an unknown subcircuit, an unclosed or nested .subckt, an M device, an N device of another
# model, a line that already sets delvtrand, an include that can't be read, a .lib line.
proc ::avrin::mismatch::apply {text seed sigma netfile tablefile} {
    set rows [split $text \n]
    set title [lindex $rows 0]
    # the netlist part and the .control part (kept verbatim)
    set net {}; set control {}; set inctl 0; set end {}
    foreach line [lrange $rows 1 end] {
        if {!$inctl && [regexp -nocase {^\s*\.end\s*$} $line]} { set end [list .end]; continue }
        if {[regexp -nocase {^\s*\.control\M} $line]} { set inctl 1 }
        if {$inctl} { lappend control $line } else { lappend net $line }
        if {[regexp -nocase {^\s*\.endc\M} $line]} { set inctl 0 }
    }
    array set subs {}
    set kept {}
    set first_inc ""
    foreach line [logical_lines [join $net \n] deck] {
        if {[regexp -nocase {^\.inc(?:lude)?\s+"?([^"\s]+)"?\s*$} $line -> file]} {
            if {[defines_subckt $file]} {
                set fh [open $file]; set ftext [read $fh]; close $fh
                set ftop [parse [logical_lines $ftext $file] $file subs]
                foreach l $ftop {
                    if {[regexp -nocase {^\.end\s*$} $l]} continue
                    error "mismatch: $file: '$l' outside any .subckt (a netlist file holds subcircuits only)"
                }
                if {$first_inc eq ""} { set first_inc [llength $kept]; lappend kept "@@netlist@@" }
                continue
            }
        } elseif {[regexp -nocase {^\.lib\M} $line]} {
            error "mismatch: the deck has a .lib line, which the mismatch netlist can't follow"
        }
        lappend kept $line
    }
    set top [parse $kept deck subs]
    # the draws: one a transistor instance, in the order flatten meets them
    set ntop 0
    foreach line $top {
        set e [element $line deck]
        if {[lindex $e 0] eq "n"} { incr ntop [lindex [multiplicity $line deck] 0] }
        if {[lindex $e 0] eq "x"} { holds [lindex $e 1] subs h; incr ntop [count_below [lindex $e 1] subs] }
    }
    set draws [gaussians $seed $ntop $sigma]
    set out {}; set table {}
    array set seen {}
    set toplines [flatten $top "" deck subs h out draws table seen]
    if {[llength $draws] != 0 || [llength $table] != $ntop} { error "mismatch: [llength $table] transistors given delvtrand, $ntop counted" }
    # shared (transistor-free) subcircuits, once each, and what they instantiate
    set shared {}
    set todo [lsort [lmap k [array names seen shared,*] { string range $k 7 end }]]
    while {[llength $todo]} {
        set name [lindex $todo 0]; set todo [lrange $todo 1 end]
        if {$name in $shared} continue
        lappend shared $name
        foreach line [lindex $subs($name) 1] {
            set e [element $line "subcircuit $name"]
            if {[lindex $e 0] eq "x"} { lappend todo [lindex $e 1] }
        }
    }
    set sig_mv [format %g [expr {$sigma * 1e3}]]
    set head [list "* Avrin mismatch netlist: seed $seed, threshold offsets of $sig_mv mV sigma, one for each of $ntop" \
        "* transistor instances (delvtrand = -dvth: the kit's BSIM-CMG lowers |Vth| by delvtrand), the hierarchy" \
        "* flattened into a copy of each subcircuit per instance path; generated by benches/lib/mismatch.tcl"]
    foreach name $shared {
        lassign $subs($name) header body
        lappend out $header {*}$body ".ends $name"
    }
    set fh [open $netfile w]; puts $fh [join [concat $head $out] \n]; close $fh
    set fh [open $tablefile w]
    puts $fh "# seed $seed, sigma $sig_mv mV: instance path, model, dvth (mV), delvtrand (V)"
    foreach row $table {
        lassign $row path model dvth dv
        puts $fh [format "%s %s %.4f %.6e" $path $model [expr {$dvth * 1e3}] $dv]
    }
    close $fh
    if {$first_inc eq ""} { error "mismatch: the deck includes no netlist that defines subcircuits" }
    set deck [list $title "* mismatch: seed $seed, threshold offset Gaussian of $sig_mv mV sigma on each of the $ntop transistor instances (table [file tail $tablefile])"]
    foreach line $toplines {
        if {$line eq "@@netlist@@"} { lappend deck ".include $netfile" } else { lappend deck $line }
    }
    return [dict create deck [join [concat $deck $control $end] \n] count $ntop]
}

# apply, with the text ASIDE of deck TEXT (its options lines: op_options' "ic FILE" includes a file that
# the operating-point search writes only after the deck, which apply would read) stood aside while the
# offsets are applied, and put back where it was. Returns apply's dict. Refused: TEXT without ASIDE.
proc ::avrin::mismatch::apply_aside {text aside seed sigma netfile tablefile} {
    set at [string first $aside $text]
    if {$aside eq "" || $at < 0} { error "mismatch: the deck lacks the lines to stand aside ($aside)" }
    set mark ".options avrin_options_line"
    set text [string replace $text $at [expr {$at + [string length $aside] - 1}] $mark]
    set r [apply $text $seed $sigma $netfile $tablefile]
    set deck [dict get $r deck]
    set at [string first $mark $deck]
    if {$at < 0} { error "mismatch: the lines stood aside were lost in the offsets' writer" }
    dict set r deck [string replace $deck $at [expr {$at + [string length $mark] - 1}] $aside]
    return $r
}

# Deck TEXT of another bench (an oscillator fixture deck, say) run on the devices of a deck that apply
# flattened, so that it holds that deck's offsets device by device (the same die): TEXT's includes of
# files that define subcircuits are replaced by one .include of NETFILE (apply's netlist), and each of
# its top-level instances of a subcircuit that NETFILE does not define as it stands (a subcircuit with
# transistors: only its copies are there) is renamed to the copy of that subcircuit at the instance's
# path in the flattened deck. PATHS, a dict, gives that path for each instance name (lower case), e.g.
# xbias -> xpll.xbias: the fixture's bias is then bias_cgm__xpll_xbias, the PLL deck's own. An instance
# of a shared (transistor-free) subcircuit stays as it is, and so does an include that can't be read
# yet (a run's start, NAME.ic, is written after its deck: ::avrin::fixture::run_shunted). Returns the text.
# Refused: NETFILE unreadable; TEXT with no include of a file that defines subcircuits, with a .subckt
# of its own or a transistor (N line) at its top; an instance of a subcircuit with transistors that
# PATHS gives no path for, or whose copy at that path NETFILE does not define.
proc ::avrin::mismatch::onto {text netfile paths} {
    if {![file readable $netfile]} { error "mismatch: the flattened netlist $netfile can't be read" }
    set fh [open $netfile]; set net [read $fh]; close $fh
    set defined {}
    foreach {- name} [regexp -all -inline -nocase -line {^\s*\.subckt\s+(\S+)} $net] { dict set defined [string tolower $name] 1 }
    set out {}
    set included 0
    set inctl 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.control\M} $line]} { set inctl 1 }
        if {$inctl} {
            if {[regexp -nocase {^\s*\.endc\M} $line]} { set inctl 0 }
            lappend out $line
            continue
        }
        if {[regexp -nocase {^\s*\.inc(?:lude)?\s+"?([^"\s]+)"?\s*$} $line -> file] && [file readable $file] && [defines_subckt $file]} {
            if {!$included} { lappend out ".include $netfile"; set included 1 }
            continue
        }
        if {[regexp -nocase {^\s*\.subckt\M} $line]} { error "mismatch: onto: the deck defines a subcircuit of its own ([string trim $line])" }
        set e [element $line deck]
        if {[lindex $e 0] eq "n"} { error "mismatch: onto: the deck has a transistor of its own ([lindex [regexp -all -inline {\S+} $line] 0]), with no offset from the flattened deck" }
        if {[lindex $e 0] eq "x"} {
            set sub [lindex $e 1]
            if {![dict exists $defined $sub]} {
                set inst [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
                if {![dict exists $paths $inst]} { error "mismatch: onto: instance $inst of $sub has no path in the flattened deck" }
                set copy [copy_name $sub [dict get $paths $inst]]
                if {![dict exists $defined $copy]} { error "mismatch: onto: $netfile defines no $copy (instance $inst of $sub at [dict get $paths $inst])" }
                set line [rename_x $line $copy]
            }
        }
        lappend out $line
    }
    if {!$included} { error "mismatch: onto: the deck includes no netlist that defines subcircuits" }
    return [join $out \n]
}

# The largest of FIGURES, a dict seed -> figure (the worst static phase of the seeds); a figure that
# is missing (empty) or not a finite number, or an empty dict, is an error.
proc ::avrin::mismatch::worst {figures} {
    if {[catch {dict size $figures} n] || $n == 0} { error "mismatch: worst of no figures" }
    set best -Inf
    set at ""
    dict for {seed v} $figures {
        if {![string is double -strict $v] || !($v > -Inf && $v < Inf)} { error "mismatch: seed $seed's figure is not a number: '$v'" }
        if {$v > $best} { set best $v; set at $seed }
    }
    return [list $best $at]
}
