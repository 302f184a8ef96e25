# Tests of how benches/lib/fixture.tcl finds a deck's operating point (op_options, op_find_deck,
# op_listing, ic_lines, run_shunted, run_group): the finding run's deck cut to one step, the listing of its
# initial transient solution read (tests/cases/op_listing_pll.log: rows of a whole-PLL run at tt), every
# node's .ic beside the deck's own, and the order of the tries with fake runs in place of ngspice.
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib fixture.tcl]
source [file join $here check.tcl]
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
# what SCRIPT prints on stdout, as {result output}
proc capture {script} {
    set ::captured ""
    rename ::puts ::puts_real
    proc ::puts {args} {
        if {[llength $args] == 1} { append ::captured [lindex $args 0] \n; return }
        if {[llength $args] == 2 && [lindex $args 0] eq "stderr"} { return }
        ::puts_real {*}$args
    }
    set status [catch {uplevel #0 $script} r opts]
    rename ::puts {}
    rename ::puts_real ::puts
    if {$status} { return -options $opts $r }
    return [list $r $::captured]
}

# ---- op_options ----
check "a shunt: the line as before" [expr {[::avrin::fixture::op_options 1e9] eq ".options method=trap rshunt=1e9"}]
check "find: straight to source stepping, with the shunt" \
    [expr {[::avrin::fixture::op_options {find 1e10}] eq ".options method=trap noopiter gminsteps=0 rshunt=1e10"}]
check "ic: no shunt, Newton alone, the file included" \
    [expr {[::avrin::fixture::op_options {ic /r/x.ic}] eq ".options method=trap gminsteps=0 srcsteps=0\n.include /r/x.ic"}]
check "ic: no rshunt at all" [expr {[string first rshunt [::avrin::fixture::op_options {ic /r/x.ic}]] < 0}]
check "none: no shunt" [expr {[::avrin::fixture::op_options none] eq ".options method=trap"}]
foreach bad {0 -1e9 1e9x free find {find -1} {find 1e9 2} ic {ic {}} {none 1} "\{"} {
    check "op_options refuses '$bad'" [refused [list ::avrin::fixture::op_options $bad] "op_options: *"]
}

# ---- op_find_deck ----
set deck [slurp [file join $here cases op_deck.sp]]
check "has_tran: the case deck" [::avrin::fixture::has_tran $deck]
check "has_tran: a .dc deck has none" [expr {![::avrin::fixture::has_tran "* x\n.dc v1 0 1 0.1\n.end"]}]
set f [ok { ::avrin::fixture::op_find_deck $deck }]
set flines [split $f \n]
check "finding deck: the .tran cut to one step" [expr {[lsearch -all -regexp $flines {^\.tran}] eq [lsearch -exact -all $flines ".tran 1p 2p"] && [llength [lsearch -all -regexp $flines {^\.tran}]] == 1}]
check "finding deck: no .meas or .measure left" [expr {[lsearch -regexp $flines {^\.meas}] < 0}]
check "finding deck: no wrdata (the record is the deck's own run's)" [expr {[string first wrdata $f] < 0}]
check "finding deck: the compiled model still loaded, before the run" \
    [expr {[lsearch -exact $flines "pre_osdi /x/bhv_vco.osdi"] >= 0 && [lsearch -exact $flines "pre_osdi /x/bhv_vco.osdi"] < [lsearch -exact $flines run]}]
check "finding deck: no transient operating point after source stepping" [expr {[lsearch -exact $flines "optran 0 0 1 0 10u 0"] >= 0}]
check "finding deck: one .control section, .end last" \
    [expr {[llength [lsearch -all -exact $flines .control]] == 1 && [lindex $flines end] eq ".end"}]
check "finding deck: the deck's .ic and .nodeset kept" \
    [expr {[lsearch -exact $flines ".ic v(A)=0.35 v(xpll.outp)=0.7"] >= 0 && [lsearch -exact $flines ".nodeset v(ref)=0"] >= 0}]
check "finding deck: no .tran refused" [refused { ::avrin::fixture::op_find_deck "* x\n.dc v1 0 1 0.1\n.end" } "*0 .tran lines*"]
check "finding deck: two .tran refused" [refused { ::avrin::fixture::op_find_deck "* x\n.tran 1p 1n\n.tran 1p 2n\n.end" } "*2 .tran lines*"]
check "finding deck: an open .control refused" [refused { ::avrin::fixture::op_find_deck "* x\n.tran 1p 1n\n.control\nrun\n.end" } "*no .endc*"]
check "finding deck: no .end refused" [refused { ::avrin::fixture::op_find_deck "* x\n.tran 1p 1n" } "*no .end*"]

# ---- op_listing ----
set log [slurp [file join $here cases op_listing_pll.log]]
set nodes [ok { ::avrin::fixture::op_listing $log }]
check "listing: 15 nodes (the 4 branch currents left out)" [expr {[dict size $nodes] == 15}]
check "listing: vdd_pll 0.7" [expr {[dict get $nodes vdd_pll] == 0.7}]
check "listing: ref_a 1.14154e-10 (not swapped with its neighbour)" [expr {[dict get $nodes ref_a] == 1.14154e-10}]
check "listing: xrefb1.n_m0_s 0.699867" [expr {[dict get $nodes xrefb1.n_m0_s] == 0.699867}]
check "listing: a kit cell's node with % kept" [expr {[dict get $nodes xwidel.x_pm_invx1_asap7_75t_r%y.14] == 0.699962}]
check "listing: no branch" [expr {[llength [lsearch -all -glob [dict keys $nodes] *#*]] == 0}]
check "listing: the first node first (the order kept)" [expr {[lindex [dict keys $nodes] 0] eq "vdd_pll"}]
check "listing: a log without one refused" [refused { ::avrin::fixture::op_listing "Note: x\nNo. of Data Rows : 3\n" } "*no initial transient solution*"]
check "listing: an empty one refused" [refused { ::avrin::fixture::op_listing "Initial Transient Solution\n----\n\nNode    Voltage\n----    -------\n\n\nNo. of Data Rows : 3" } "op_listing: *"]
check "listing: only branches refused" [refused { ::avrin::fixture::op_listing "Initial Transient Solution\n\nv1#branch  1e-3\n\n" } "*no node*"]
check "listing: a garbled row refused" [refused { ::avrin::fixture::op_listing [string map {"0.699867\n" "0.69x867\n"} $log] } "*not a node and a voltage*"]
check "listing: a row of three refused" [refused { ::avrin::fixture::op_listing [string map {"vdd_b " "vdd_b 0.7 "} $log] } "*not a node and a voltage*"]
check "listing: a node twice refused" [refused { ::avrin::fixture::op_listing "Initial Transient Solution\n\na 0.1\na 0.2\n\n" } "*twice*"]

# ---- ic_lines ----
set ics [ok { ::avrin::fixture::ic_lines [dict create a 0.1 b 0.2 xpll.outp 0.3 c 0.4 d 0.5 e 0.6 f 0.7 g 0.8 h 0.9 i 1.0] $deck }]
set ilines [split $ics \n]
check "ic_lines: the deck's own .ic nodes left to the deck (A as a, xpll.outp)" [expr {[string first v(a)= $ics] < 0 && [string first v(xpll.outp)= $ics] < 0}]
check "ic_lines: eight a line, two lines for eight nodes" [expr {[llength $ilines] == 1 && [llength [lindex $ilines 0]] == 9}]
check "ic_lines: values kept with their nodes" [expr {[lindex $ilines 0] eq ".ic v(b)=0.2 v(c)=0.4 v(d)=0.5 v(e)=0.6 v(f)=0.7 v(g)=0.8 v(h)=0.9 v(i)=1.0"}]
set ics9 [::avrin::fixture::ic_lines [dict create a 1 b 2 c 3 d 4 e 5 f 6 g 7 h 8 k 9] "* no ic\n"]
check "ic_lines: nine nodes on two lines" [expr {[llength [split $ics9 \n]] == 2 && [lindex [split $ics9 \n] 1] eq ".ic v(k)=9"}]

# ---- held_prefixes, and ic_lines with them ----
set pdeck [join {
    "* a deck"
    ".subckt pll vdd vss ref fb"
    "xbias en vbn vbp vmid vcm vdd vss bias_cgm"
    "xpfd ref fb hold up upb dn dnb wide vdd vss pfd"
    "XDiv divclk m0 m1 m2 m3 fb vdd vss divider"
    "xvco vctrl b0 b1 b2 b3 vbn vcm outp outn vdd vss vco"
    ".ends pll"
    ".subckt other a b"
    "xinner a b divider"
    ".ends"
    "xpll vdd_pll 0 ref en hold pll"
    "xrefb1 0 vdd_b ref_a ref_b BUFx2_ASAP7_75t_R"
    "xd2 divclk q2 q2b vdd 0 div2_tspc"
    "xbo outp outn clk_out vbn vdd 0 out_buffer"
    "xq a b bhv_pfd w=1 l=2"
    ".ic v(XPLL.XVCO.cm)=0.5"
    ".nodeset v(ref)=0"
    ".tran 1p 1n"
    ".end"} \n]
set pre [ok { ::avrin::fixture::held_prefixes $pdeck }]
check "held: the pll's divider and PFD, the kit cell, the TSPC stage, a behavioural PFD (its parameters left out)" \
    [expr {[lsort $pre] eq [lsort {xpll.xpfd. xpll.xdiv. xrefb1. xd2. xq.}]}]
check "held: not the analog blocks, nor a subcircuit the deck does not use" \
    [expr {[lsearch -glob $pre *xbias*] < 0 && [lsearch -glob $pre *xvco*] < 0 && [lsearch -glob $pre xbo*] < 0 && [lsearch -glob $pre *xinner*] < 0}]
set pfd_alone [join {
    "* a PFD and pump deck"
    "xb vdd vbn vbp vmid vcm vdd 0 bias_cgm"
    "xpfd ref fb clr up upb dn dnb wide vdd 0 pfd"
    "xcp up upb dn dnb vbn vbp out vdd 0 charge_pump"
    ".tran 1p 1n"
    ".end"} \n]
check "held: a PFD alone (no divider, no kit cell) is not held" [expr {[ok { ::avrin::fixture::held_prefixes $pfd_alone }] eq {}}]
set pfd_kit "$pfd_alone\nxrefb1 0 vdd ref_a ref BUFx2_ASAP7_75t_R"
check "held: a PFD with a kit cell beside it is held, and the kit cell" \
    [expr {[lsort [ok { ::avrin::fixture::held_prefixes $pfd_kit }]] eq [lsort {xpfd. xrefb1.}]}]
check "pfd_alone: a PFD and pump deck" [expr {[ok { ::avrin::fixture::pfd_alone $pfd_alone }] == 1}]
check "pfd_alone: not with a kit cell beside it" [expr {[ok { ::avrin::fixture::pfd_alone $pfd_kit }] == 0}]
check "pfd_alone: not the pll with its divider" [expr {[ok { ::avrin::fixture::pfd_alone $pdeck }] == 0}]
check "pfd_alone: not a deck with no held block" [expr {[ok { ::avrin::fixture::pfd_alone "xb vdd vbn vbp vmid vcm vdd 0 bias_cgm\n.tran 1p 1n\n.end" }] == 0}]
check "pfd_alone: a PFD inside the deck's own subcircuit, alone" [expr {[ok { ::avrin::fixture::pfd_alone ".subckt top a b\nxp a b pfd\n.ends\nxt a b top\n.tran 1p 1n" }] == 1}]
set pnodes [dict create xpll.xdiv.a 0.1 xpll.xvco.b 0.2 xrefb1.n1 0.3 ref 0.0 vbn 0.45 xpll.xvco.cm 0.49 xpll.xdivx.q 0.6]
set pl [split [ok { ::avrin::fixture::ic_lines $pnodes $pdeck $pre }] \n]
check "held: the held blocks' nodes as .ic" [expr {[lindex $pl 0] eq ".ic v(xpll.xdiv.a)=0.1 v(xrefb1.n1)=0.3"}]
check "held: the others as .nodeset (a name that only starts like a held one, xdivx, among them)" \
    [expr {[lindex $pl 1] eq ".nodeset v(xpll.xvco.b)=0.2 v(vbn)=0.45 v(xpll.xdivx.q)=0.6" && [llength $pl] == 2}]
check "held: the deck's own .ic (any case) and, for a solved node, its .nodeset kept" [expr {[string first cm) $pl] < 0 && [string first v(ref)= $pl] < 0}]
set pall [split [::avrin::fixture::ic_lines $pnodes $pdeck all] \n]
check "held all: every node as .ic, the deck's guessed ref too; the deck's own .ic (cm) kept" \
    [expr {[llength $pall] == 1 && [string match ".ic *" [lindex $pall 0]] && [llength [lindex $pall 0]] == 7 && [string first v(ref)=0.0 [lindex $pall 0]] > 0 && [string first cm) [lindex $pall 0]] < 0}]
set gdeck "$pdeck\n.nodeset v(xpll.xdiv.a)=0.7 v(vbn)=0.4"
set gl [split [ok { ::avrin::fixture::ic_lines $pnodes $gdeck $pre }] \n]
check "held: a held node that the deck guesses is held at the finding run's value (xdiv.a 0.1, not its 0.7)" \
    [expr {[lindex $gl 0] eq ".ic v(xpll.xdiv.a)=0.1 v(xrefb1.n1)=0.3"}]
check "held: a solved node that the deck guesses keeps the deck's guess (vbn left out)" \
    [expr {[lindex $gl 1] eq ".nodeset v(xpll.xvco.b)=0.2 v(xpll.xdivx.q)=0.6"}]
check "held none: every node as .nodeset" [expr {[string match ".nodeset *" [::avrin::fixture::ic_lines $pnodes $pdeck {}]]}]

# ---- run_shunted with fake runs ----
set dir [file join [pwd] build tests op_start]
file delete -force $dir; file mkdir $dir
# a writer: the case deck with the options line of SETTING in place of its own
proc writer {kind setting} {
    set text [slurp [file join $::here cases op_deck.sp]]
    if {$kind eq "dc"} { set text [string map {".tran 1p 2e-9 0 5e-12" ".dc v1 0 0.7 0.1"} $text] }
    if {$kind eq "own"} { return [string map [list ".options method=trap" ".options sparse rshunt=$setting"] $text] }
    return [string map [list ".options method=trap" [::avrin::fixture::op_options $setting]] $text]
}
# the finding run: fails where its deck's shunt is in ::fail_find, else writes the case's listing
set fail_find {}
set find_seen {}
proc fake_find {deck log} {
    set text [slurp $deck]
    regexp {rshunt=(\S+)} $text -> r
    lappend ::find_seen $r
    set fh [open $log w]
    if {$r in $::fail_find} { puts $fh "Warning: source stepping failed"; close $fh; error "ngspice failed on [file tail $deck]: Warning: source stepping failed" }
    puts $fh [slurp [file join $::here cases op_listing_pll.log]]; close $fh
    return {}
}
set ::avrin::fixture::find_run fake_find
# the deck's run: an op failure where its text matches one of ::fail_run's patterns, another error for
# ::crash_run; records what it ran
set fail_run {}
set crash_run {}
set runs_seen {}
proc fake_run {deck log mayfail} {
    set text [slurp $deck]
    set inc ""
    regexp {\.include (\S+\.ic)} $text -> inc
    set r none
    regexp {rshunt=(\S+)} $text -> r
    lappend ::runs_seen [list [file tail $deck] $r $inc \
        [expr {$inc ne "" && [file exists $inc] ? [slurp $inc] : ""}]]
    set fh [open $log w]; puts $fh "log"; close $fh
    foreach p $::crash_run { if {[string match $p $text]} { error "ngspice failed on [file tail $deck]: no such vector v(q)" } }
    foreach p $::fail_run { if {[string match $p $text]} { error "ngspice failed on [file tail $deck]: Error: Transient op failed, timestep too small" } }
    return [list f 1.5]
}

lassign [ok { capture { ::avrin::fixture::run_shunted $dir d1 {writer tran} {} fake_run } }] r out
check "free: the run's result returned" [expr {$r eq {f 1.5}}]
check "free: served free" [expr {$::avrin::fixture::served eq "free"}]
check "free: no note (no shunt in the run)" [expr {$out eq ""}]
check "free: one finding run at 1e9" [expr {$find_seen eq {1e9}}]
lassign [lindex $runs_seen end] rdeck rsh rinc rictext
check "free: the deck run without rshunt" [expr {$rdeck eq "d1.sp" && $rsh eq "none"}]
check "free: the deck includes its .ic file" [expr {$rinc eq [file join $dir d1.ic]}]
check "free: the .ic file holds the listing's nodes but the deck's own" \
    [expr {[string first "v(vdd_pll)=0.7" $rictext] >= 0 && [string first "v(ref_a)=1.14154e-10" $rictext] >= 0 && [string first "v(xpll.outp)" $rictext] < 0 && [string first "#branch" $rictext] < 0}]
check "free: first try: no held block in the case deck, so every node a .nodeset" \
    [expr {[string first "\n.ic " "\n$rictext"] < 0 && [string first ".nodeset v(vdd_pll)=0.7" $rictext] >= 0}]
check "free: the finding deck is one step" [expr {[string first ".tran 1p 2p" [slurp [file join $dir d1.op.sp]]] >= 0}]
check "free: the .ic file renamed once read" [expr {![file exists [file join $dir d1.ic]] && [file exists [file join $dir d1.ic.used]]}]

set find_seen {}; set fail_find {1e9 1e10}
lassign [ok { capture { ::avrin::fixture::run_shunted $dir d2 {writer tran} {} fake_run } }] r out
check "free: the finding runs go on through the shunts (1e9 1e10 1e8)" [expr {$find_seen eq {1e9 1e10 1e8}}]
check "free: served free after failed finding runs, no note" [expr {$::avrin::fixture::served eq "free" && $out eq ""}]
check "free: a failed finding run's log kept" [file exists [file join $dir d2.op.r1e10.log]]
check "free: the .ic file names the finding run's shunt" [string match "*rshunt 1e8 Ohm*" [slurp [file join $dir d2.ic.used]]]

set find_seen {}; set fail_find {}; set fail_run [list "*.ic\n*"]; set runs_seen {}
lassign [ok { capture { ::avrin::fixture::run_shunted $dir d3 {writer tran} {} fake_run } }] r out
check "fallback: the free run's op failure goes on to the shunt 1e9" [expr {$::avrin::fixture::served eq "1e9" && [lindex $runs_seen end 1] eq "1e9"}]
check "fallback: the note says so" [expr {$out eq "note: d3: operating point with a node shunt of 1e9 Ohm\n"}]

# the first start (nodesets) failing, every node held serves, and a note says so
set fail_run {}; set runs_seen {}
proc fake_run2 {deck log mayfail} {
    set inc ""
    regexp {\.include (\S+\.ic)} [slurp $deck] -> inc
    set t [slurp $inc]
    lappend ::runs_seen $t
    set fh [open $log w]; puts $fh "log"; close $fh
    if {[string first "\n.nodeset " $t] >= 0} { error "ngspice failed on [file tail $deck]: Error: Transient op failed, timestep too small" }
    return ok
}
lassign [ok { capture { ::avrin::fixture::run_shunted $dir d3b {writer tran} {} fake_run2 } }] r out
check "every node held: served free, after the nodeset start" [expr {$r eq "ok" && $::avrin::fixture::served eq "free" && [llength $runs_seen] == 2}]
check "every node held: the note says so" [expr {$out eq "note: d3b: every node held at t = 0 at a run's with a node shunt of 1e9 Ohm (no shunt in the run)\n"}]
check "every node held: the second start has .ic lines only" [expr {[string first "\n.nodeset " [lindex $runs_seen 1]] < 0 && [string first "\n.ic v(vdd_pll)=0.7" [lindex $runs_seen 1]] >= 0}]
check "every node held: the first start's log kept" [file exists [file join $dir d3b.ic.held.log]]

set fail_run [list "*.ic\n*" "*rshunt=1e9\n*"]
lassign [ok { capture { ::avrin::fixture::run_shunted $dir d4 {writer tran} {} fake_run } }] r out
check "fallback: 1e9 failing too, 1e10 serves and is noted" [expr {$::avrin::fixture::served eq "1e10" && $out eq "note: d4: operating point with a node shunt of 1e10 Ohm\n"}]

set fail_run {}; set crash_run [list "*.ic\n*"]; set runs_seen {}
check "free: another failure is raised at once" [refused { capture { ::avrin::fixture::run_shunted $dir d5 {writer tran} {} fake_run } } "*no such vector*"]
check "free: ... and not retried with a shunt" [expr {[llength $runs_seen] == 1}]
set crash_run {}

set fail_find {1e9}; set crash_run {}; set find_seen {}
proc crash_find {deck log} { error "ngspice failed on [file tail $deck]: Unable to open x" }
set ::avrin::fixture::find_run crash_find
check "free: a finding run's other failure is raised" [refused { capture { ::avrin::fixture::run_shunted $dir d6 {writer tran} {} fake_run } } "*Unable to open*"]
set ::avrin::fixture::find_run fake_find; set fail_find {}

# a PFD alone: ngspice's own operating point first, no finding run; its op failure goes on to the finding run
proc pwriter {setting} { return "[::avrin::fixture::op_options $setting]\n$::pfd_alone" }
set runs_seen {}; set find_seen {}
lassign [ok { capture { ::avrin::fixture::run_shunted $dir d8 pwriter {} fake_run } }] r out
check "PFD alone: served free from ngspice's own point, no finding run, no note" \
    [expr {$r eq {f 1.5} && $::avrin::fixture::served eq "free" && $find_seen eq {} && $out eq ""}]
check "PFD alone: the one run has no shunt and no .ic file" \
    [expr {[llength $runs_seen] == 1 && [lindex $runs_seen 0 1] eq "none" && [lindex $runs_seen 0 2] eq ""}]
set runs_seen {}; set find_seen {}; set fail_run [list "*charge_pump\n.tran*"]
proc fake_run3 {deck log mayfail} {
    set text [slurp $deck]
    lappend ::runs_seen [expr {[regexp {\.include \S+\.ic} $text] ? "ic" : "own"}]
    set fh [open $log w]; puts $fh "log"; close $fh
    if {![regexp {\.include \S+\.ic} $text]} { error "ngspice failed on [file tail $deck]: Error: Transient op failed, timestep too small" }
    return ok
}
lassign [ok { capture { ::avrin::fixture::run_shunted $dir d9 pwriter {} fake_run3 } }] r out
check "PFD alone: its own point failing, the finding run's start serves next" \
    [expr {$r eq "ok" && $runs_seen eq {own ic} && $find_seen eq {1e9} && $::avrin::fixture::served eq "free"}]
set fail_run {}
set runs_seen {}
lassign [ok { capture { ::avrin::fixture::run_shunted $dir d7 {writer own} {} fake_run } }] r out
check "own options line: run with the shunts only, first 1e9" [expr {[llength $runs_seen] == 1 && [lindex $runs_seen 0 1] eq "1e9"}]
check "own options line: noted" [expr {$::avrin::fixture::served eq "1e9" && $out eq "note: d7: operating point with a node shunt of 1e9 Ohm\n"}]
check "own options line: free alone refused" [refused { ::avrin::fixture::run_shunted $dir d7 {writer own} {} fake_run free } "*own options line*"]

set runs_seen {}; set find_seen {}
lassign [ok { capture { ::avrin::fixture::run_shunted $dir d8 {writer dc} {} fake_run } }] r out
check "no transient: no finding run, the deck run without a shunt" [expr {$find_seen eq {} && [lindex $runs_seen 0 1] eq "none" && [lindex $runs_seen 0 2] eq ""}]
check "no transient: served free, no note" [expr {$::avrin::fixture::served eq "free" && $out eq ""}]

set fail_run {*}; set fail_find {1e9 1e10 1e8 3e9 3e8}
check "every try failing: an error, code AVRIN OP" \
    [expr {[catch { capture { ::avrin::fixture::run_shunted $dir d9 {writer tran} {} fake_run } } m opts] && [dict get $opts -errorcode] eq {AVRIN OP} && [string match "*every try*" $m]}]
check "every try failing: nothing served" [expr {$::avrin::fixture::served eq ""}]
set fail_run {}; set fail_find {}

set runs_seen {}; set find_seen {}
lassign [ok { capture { ::avrin::fixture::run_shunted $dir d10 {writer tran} {} fake_run 1e10 } }] r out
check "a fixed setting: that shunt alone, no finding run" [expr {$find_seen eq {} && [llength $runs_seen] == 1 && [lindex $runs_seen 0 1] eq "1e10"}]
set fail_run [list "*rshunt=1e10\n*"]
check "a fixed setting failing: AVRIN OP, not another shunt" \
    [expr {[catch { capture { ::avrin::fixture::run_shunted $dir d10 {writer tran} {} fake_run 1e10 } } m opts] && [dict get $opts -errorcode] eq {AVRIN OP}}]
set fail_run {}
check "a try neither free nor a shunt refused" [refused { capture { ::avrin::fixture::run_shunted $dir d11 {writer tran} {} fake_run {ic} } } "*neither free nor a shunt*"]

# ---- "free R": the finding runs' shunts from R on; FOUND the one that served ----
set runs_seen {}; set find_seen {}; set fail_find {}; set fail_run {}
lassign [ok { capture { ::avrin::fixture::run_shunted $dir d20 {writer tran} {} fake_run [list {free 1e10} 1e9] } }] r out
check "free R: the first finding run at R (1e10), served free" [expr {$find_seen eq {1e10} && $::avrin::fixture::served eq "free" && $out eq ""}]
check "free R: found holds the finding run's shunt (1e10)" [expr {$::avrin::fixture::found eq "1e10"}]
set find_seen {}; set fail_find {1e10}
ok { capture { ::avrin::fixture::run_shunted $dir d21 {writer tran} {} fake_run [list {free 1e10}] } }
check "free R: R failing, the others in RSHUNTS' order (1e9, 1e8 ...)" [expr {$find_seen eq {1e10 1e9} && $::avrin::fixture::found eq "1e9"}]
set find_seen {}; set fail_find {1e9}
ok { capture { ::avrin::fixture::run_shunted $dir d22 {writer tran} {} fake_run } }
check "free: found after a failed 1e9 is 1e10" [expr {$find_seen eq {1e9 1e10} && $::avrin::fixture::found eq "1e10"}]
set fail_find {}
ok { capture { ::avrin::fixture::run_shunted $dir d23 {writer tran} {} fake_run 1e9 } }
check "a numeric try: found empty" [expr {$::avrin::fixture::served eq "1e9" && $::avrin::fixture::found eq ""}]
check "free R with a garbled R refused" [refused { capture { ::avrin::fixture::run_shunted $dir d24 {writer tran} {} fake_run [list {free x}] } } "*not a shunt in Ohm*"]

# ---- "start FILE": another run's start, no finding run ----
set fh [open [file join $dir other.ic.used] w]; puts $fh "* other.sp's start\n.ic v(xd.a)=0.5\n.nodeset v(n1)=0.25"; close $fh
set runs_seen {}; set find_seen {}
lassign [ok { capture { ::avrin::fixture::run_shunted $dir d25 {writer tran} {} fake_run [list [list start [file join $dir other.ic.used]] free 1e9] } }] r out
check "start: the run's result, served free, no finding run, no note" [expr {$r eq {f 1.5} && $::avrin::fixture::served eq "free" && $find_seen eq {} && $out eq ""}]
lassign [lindex $runs_seen end] rdeck rsh rinc rictext
check "start: the deck run without a shunt from its own NAME.ic" [expr {$rdeck eq "d25.sp" && $rsh eq "none" && $rinc eq [file join $dir d25.ic]}]
check "start: NAME.ic holds FILE's lines (.ic and .nodeset as they served)" [expr {[string match "*\n.ic v(xd.a)=0.5\n.nodeset v(n1)=0.25*" $rictext] && [string match "* d25.sp's start: other.ic.used*" $rictext]}]
check "start: NAME.ic renamed once read, FILE kept" [expr {![file exists [file join $dir d25.ic]] && [file exists [file join $dir d25.ic.used]] && [file exists [file join $dir other.ic.used]]}]
check "start: found empty (no finding run of its own)" [expr {$::avrin::fixture::found eq ""}]
set runs_seen {}; set find_seen {}; set fail_run [list "*v(xd.a)=0.5*"]
proc fake_run_ic {deck log mayfail} {
    set inc ""
    regexp {\.include (\S+\.ic)} [slurp $deck] -> inc
    set t [expr {$inc ne "" ? [slurp $inc] : ""}]
    lappend ::runs_seen $t
    set fh [open $log w]; puts $fh "log"; close $fh
    foreach p $::fail_run { if {[string match $p $t]} { error "ngspice failed on [file tail $deck]: Error: Transient op failed, timestep too small" } }
    return ok
}
lassign [ok { capture { ::avrin::fixture::run_shunted $dir d26 {writer tran} {} fake_run_ic [list [list start [file join $dir other.ic.used]] free 1e9] } }] r out
check "start failing on its operating point: the next try (free, its own finding run) serves" \
    [expr {$r eq "ok" && $find_seen eq {1e9} && [llength $runs_seen] == 2 && $::avrin::fixture::served eq "free" && $::avrin::fixture::found eq "1e9"}]
check "start failing: its log kept" [file exists [file join $dir d26.start.log]]
set fail_run {}
check "start: a FILE that can't be read is an error" [refused { capture { ::avrin::fixture::run_shunted $dir d27 {writer tran} {} fake_run [list [list start [file join $dir none.ic.used]] free] } } "*can't be read*"]
set crash_run [list "*.ic\n*"]
check "start: another failure raised at once" [refused { capture { ::avrin::fixture::run_shunted $dir d28 {writer tran} {} fake_run [list [list start [file join $dir other.ic.used]] free] } } "*no such vector*"]
set crash_run {}
set runs_seen {}
lassign [ok { capture { ::avrin::fixture::run_shunted $dir d29 {writer own} {} fake_run [list [list start [file join $dir other.ic.used]] 1e9] } }] r out
check "own options line: a start try left out, the shunt alone" [expr {[llength $runs_seen] == 1 && [lindex $runs_seen 0 1] eq "1e9"}]

# ---- run_group: one setting for a pair ----
proc writer_hi {setting} { return "* hi\n[writer tran $setting]" }
set runs_seen {}; set fail_run [list "\\* hi\n*.ic\n*"]
lassign [ok { capture { ::avrin::fixture::run_group $dir [list [list glo {writer tran} {} fake_run] [list ghi writer_hi {} fake_run]] } }] r out
check "group: the second run's free failure takes both to 1e9" [expr {$::avrin::fixture::served eq "1e9"}]
check "group: both results, in order" [expr {$r eq {{f 1.5} {f 1.5}}}]
set last2 [lrange $runs_seen end-1 end]
check "group: the last two runs glo then ghi, both at 1e9" [expr {[lindex $last2 0 0] eq "glo.sp" && [lindex $last2 1 0] eq "ghi.sp" && [lindex $last2 0 1] eq "1e9" && [lindex $last2 1 1] eq "1e9"}]
check "group: the notes name both runs" [expr {[string match "*note: glo: operating point with a node shunt of 1e9 Ohm*note: ghi: operating point with a node shunt of 1e9 Ohm*" $out]}]
set fail_run {}
lassign [ok { capture { ::avrin::fixture::run_group $dir [list [list glo {writer tran} {} fake_run] [list ghi writer_hi {} fake_run]] } }] r out
check "group: both free when both can be" [expr {$::avrin::fixture::served eq "free" && $out eq ""}]
set crash_run [list "\\* hi\n*"]
check "group: another failure raised" [refused { capture { ::avrin::fixture::run_group $dir [list [list glo {writer tran} {} fake_run] [list ghi writer_hi {} fake_run]] } } "*no such vector*"]
set crash_run {}; set fail_run [list "\\* hi\n*"]
check "group: no one try serving both: AVRIN OP" \
    [expr {[catch { capture { ::avrin::fixture::run_group $dir [list [list glo {writer tran} {} fake_run] [list ghi writer_hi {} fake_run]] } } m opts] && [dict get $opts -errorcode] eq {AVRIN OP} && $::avrin::fixture::served eq ""}]
set fail_run {}

# ---- a transient that stops from the finding run's start: ngspice's own operating point next ----
proc fake_run_stop {deck log mayfail} {
    set text [slurp $deck]
    set r none
    regexp {rshunt=(\S+)} $text -> r
    lappend ::runs_seen [list [file tail $deck] $r [regexp {\.include \S+\.ic} $text]]
    set fh [open $log w]; puts $fh "log"; close $fh
    if {[regexp {\.include \S+\.ic} $text] || ($r eq "none" && $::stop_none)} {
        error "ngspice failed on [file tail $deck]: doAnalyses: TRAN:  Timestep too small; time = 6.99e-09, timestep = 1.25e-17: trouble with node \"xpfd.n3\""
    }
    return [list f 2.5]
}
set runs_seen {}; set find_seen {}; set fail_find {}; set stop_none 0
lassign [ok { capture { ::avrin::fixture::run_shunted $dir d12 {writer tran} {} fake_run_stop } }] r out
check "stopped start: the held start once, then ngspice's own operating point without a shunt" \
    [expr {[llength $runs_seen] == 2 && [lindex $runs_seen 0 2] == 1 && [lindex $runs_seen 1 1] eq "none" && [lindex $runs_seen 1 2] == 0}]
check "stopped start: its result, served free" [expr {$r eq {f 2.5} && $::avrin::fixture::served eq "free"}]
check "stopped start: the note says so" [string match "note: d12: operating point by ngspice's own search, without a shunt*" $out]
set runs_seen {}; set stop_none 1
lassign [ok { capture { ::avrin::fixture::run_shunted $dir d13 {writer tran} {} fake_run_stop } }] r out
check "stopped start and stopped own op: on to the shunt 1e9, noted" \
    [expr {[lindex $runs_seen end 1] eq "1e9" && $::avrin::fixture::served eq "1e9" && [string match "*node shunt of 1e9 Ohm*" $out]}]
set stop_none 0

puts "$passed passed, $failed failed"
