# The fast behavioural loop: ngspice decks whose every number comes from a model parameter folder
# (blocks.txt, osc_curves.csv, pump_dc.csv: model/README.md), the cold start with the logic in
# d_cosim, and the measurements that the loop bench's comparison uses.
#
#   ::avrin::bhv::read_folder PDIR            -> dict: blocks (key -> value), curves (band -> {v f c}),
#                                                pump {v iup idn}; an error on a missing file, key or
#                                                column, a garbled number, or vctrl / vout not ascending
#   ::avrin::bhv::loop_deck P OPTS            -> the deck's text (OPTS below)
#   ::avrin::bhv::coldstart_all PDIR NS RUNDIR -> dict: coldstart_us, worst_n, per-N results
#   ::avrin::bhv::step_run P RUNDIR OPTS      -> the loop without the logic on a phase step (the loop bench)
#   measurements: phase_record, response_gap, reset_to_lock, preset_at_search, preset_worst (tested in
#   tests/test_bhv_loop.tcl)
#
# The loop, block by block (each from the folder; SI units):
#   reference  bhv_clk_core (model/bhv_osc.va): rising through vdd/2 at t0 + k / 250 MHz, exact
#   PFD        bhv_pfd (model/bhv_pfd.sp, XSPICE): clk-to-up tcq = t_pfd_dly - 1 ps (its input bridge)
#              - tedge / 2 (its output edge to vdd/2); reset tcq + 1 ps + trst = t_pfd_rst; wide after
#              t_wide of up or dn; clr from hold
#   pump       i(out) = on(en) [ s(up) i_up(out) - s(dn) i_dn(out) + min(s(up), s(dn)) q_x / t_pfd_rst ],
#              i_up, i_dn: pwl() of pump_dc.csv against out (of pump_dc_m.csv at the run's M where the
#              folder has that file: a pump whose current follows the ratio), falling to 0 at the rail beyond the table
#              (i_up at vdd, i_dn at 0) where the table stops short of it; s(x) = x / vdd, within 0 .. 1
#              (the pulse's charge its width at vdd/2 times the current at any time step); q_x = q_rst -
#              (i_up - i_dn)(v_q) t_pfd_rst, v_q the pin's level where q_rst was measured (q_rst_v, else
#              vmid): the part of the reset pulse's charge that the DC currents do not give (switching
#              charge and the two paths' unequal delays), put in while both are on
#   filter     R1 from in to n1, C1 n1 to vdd, C2 in to vdd, R3 in to vctrl, C3 vctrl to vdd (the folder's
#              r1 c1 c2 r3 c3 as built); hold ties in and vctrl to vmid through r_hold each, and C1's node
#              n1 through r_hold_n1 (the cell's three hold switches, each measured); vmid: the
#              bias's port as vmid_iv.csv gives it (its current against its voltage) where the folder has
#              it, else an ideal source at the folder's vmid, while en is high; vdd while en is low
#              (bias_cgm ties it to vdd when off). The
#              transistor filter's 100 MOhm bleed (0.04 % of R1's current at 1 mV) is left out.
#   varactor   Q(vctrl, band) = the band's cvar_f integrated over vctrl from vmid (charge_table), pwl()
#              against vctrl, on vctrl beside C3 as a charge, I = dQ/dt (bhv_osc_core): its capacitance
#              dQ/dv is the measured one, varying with vctrl and band; every band's Q is 0 at vmid, where
#              hold ties vctrl while the band changes
#   oscillator f(vctrl, band) = the band's f_hz, pwl() against vctrl (flat beyond the curve's ends),
#   + divider  selected by the band pins; bhv_osc_core integrates f / N and gives fb directly, late by t_div
# A band that the folder leaves out (it holds no N x 250 MHz) takes the nearest measured band's curve
# times the ratio of the two nearest measured bands at each vctrl, to the power of the distance: the
# search only needs it slow or fast, and the loop never settles in it.
namespace eval ::avrin::bhv {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    # blocks.txt keys the loop needs (t_wide too where the logic reads the wide flag: the cold start)
    variable need {corner vdd vmid v_lo v_hi t_pfd_dly t_pfd_rst q_rst t_div r1 c1 c2 r3 c3 r_hold r_hold_n1}
    variable fref 250e6
    # XSPICE: input bridges 1 ps, output edges 10 ps (bhv_pfd's tedge), gates 1 ps
    variable tedge 10e-12
    variable tbridge 1e-12
    # largest time step (s), for the filter and the pump's pulses; the oscillator and the reference bound
    # the step near their edges themselves (to 0.25 ps). On the phase step (example folder, tt, N = 16,
    # 260 ns) the settled phase error at 20 ps and 100 ps moved 1.4 to 1.9 ps from 5 ps, and 5 ps lay
    # within 0.9 ps of 1 ps (CPU 1.7 / 3.1 / 8 / 38 s at 100 / 20 / 5 / 1 ps): the comparison with the
    # transistors runs at 5 ps, the cold start (a lock flag on a 150 ps window) at 50 ps: at 100 ps the
    # oscillator's phase integrator stopped at "Timestep too small" near the start at ff_cold (model
    # bench on commit 5227483, every N; docs/failures/bhv-coldstart-step.md), where 50 ps ran N = 16 to lock.
    variable tmax 5e-12
    variable tmax_cold 50e-12
    # The cold start's limit, by count: a run halts after this many time points. A cold start to lock
    # took 150922 points (N = 10 at ff_cold, 3.3 us: benches/unit/bhv_coldstart.tcl on the ff_cold folder of
    # commit 5227483's model bench); 8 us, the deck's end, would take about 370000 at that rate. A run
    # stalled at one time point (docs/failures/model-xspice-stall.md, bhv-coldstart-step.md) goes on
    # accepting points without advancing, and stops here: a failed run.
    variable cold_points 2000000
}

# ---- reading the folder -----------------------------------------------------------------------------

proc ::avrin::bhv::num {x what} {
    if {![string is double -strict $x] || [string match -nocase *nan* $x] || [string match -nocase *inf* $x]} {
        error "avrin::bhv: $what is not a finite number: '$x'"
    }
    return [expr {double($x)}]
}

# blocks.txt: `key = value` lines, '#' comments; the corner is a name, every other key a number.
proc ::avrin::bhv::read_blocks {file} {
    variable need
    if {![file readable $file]} { error "avrin::bhv: can't read $file" }
    set fh [open $file]; set text [read $fh]; close $fh
    set out [dict create]
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$} $line -> key value]} {
            error "avrin::bhv: $file line $n is not 'key = value': '$line'"
        }
        if {[dict exists $out $key]} { error "avrin::bhv: $file: $key is given twice" }
        if {$key ne "corner"} { set value [num $value "$file: $key"] }
        dict set out $key $value
    }
    foreach key $need {
        if {![dict exists $out $key]} { error "avrin::bhv: $file has no $key" }
    }
    foreach key {vdd t_pfd_dly t_pfd_rst t_wide r1 c1 c2 r3 c3 r_hold r_hold_n1} {
        if {[dict exists $out $key] && [dict get $out $key] <= 0} { error "avrin::bhv: $file: $key must be positive" }
    }
    return $out
}

# A CSV with the header HEADER (a list of names) and rows of numbers; '#' lines are comments.
proc ::avrin::bhv::read_csv {file header} {
    if {![file readable $file]} { error "avrin::bhv: can't read $file" }
    set fh [open $file]; set text [read $fh]; close $fh
    set rows {}
    set head ""
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [split $line ,]
        if {$head eq ""} {
            set head $fields
            if {$head ne $header} { error "avrin::bhv: $file: header '[join $head ,]' is not '[join $header ,]'" }
            continue
        }
        if {[llength $fields] != [llength $header]} { error "avrin::bhv: $file line $n has [llength $fields] fields, not [llength $header]" }
        set row {}
        foreach x $fields name $header { lappend row [num [string trim $x] "$file line $n $name"] }
        lappend rows $row
    }
    if {$head eq ""} { error "avrin::bhv: $file is empty" }
    if {[llength $rows] < 2} { error "avrin::bhv: $file has fewer than 2 rows" }
    return $rows
}

proc ::avrin::bhv::check_ascending {xs what} {
    set prev -Inf
    foreach x $xs {
        if {!($x > $prev)} { error "avrin::bhv: $what is not strictly ascending at $x" }
        set prev $x
    }
}

proc ::avrin::bhv::read_folder {pdir} {
    set blocks [read_blocks [file join $pdir blocks.txt]]
    set curves [dict create]
    foreach row [read_csv [file join $pdir osc_curves.csv] {band vctrl f_hz cvar_f}] {
        lassign $row b v f c
        if {$b != round($b) || $b < 0 || $b > 15} { error "avrin::bhv: osc_curves.csv: band $b is not 0..15" }
        if {$f <= 0 || $c < 0} { error "avrin::bhv: osc_curves.csv: band $b at $v V: f $f or cvar $c out of range" }
        set b [expr {int(round($b))}]
        dict lappend curves $b [list $v $f $c]
    }
    set out [dict create]
    dict for {b rows} $curves {
        set vs {}; set fs {}; set cs {}
        foreach r $rows { lassign $r v f c; lappend vs $v; lappend fs $f; lappend cs $c }
        if {[llength $vs] < 2} { error "avrin::bhv: osc_curves.csv: band $b has fewer than 2 rows" }
        check_ascending $vs "osc_curves.csv band $b vctrl"
        dict set out $b [dict create v $vs f $fs c $cs]
    }
    set pump [read_csv [file join $pdir pump_dc.csv] {vout i_up i_dn}]
    set vs {}; set ups {}; set dns {}
    foreach r $pump {
        lassign $r v u d
        if {$u < 0 || $d < 0} { error "avrin::bhv: pump_dc.csv: a negative current at $v V (both are positive)" }
        lappend vs $v; lappend ups $u; lappend dns $d
    }
    set pumps [dict create 0 [pump_table $vs $ups $dns $blocks pump_dc.csv]]
    # pump_dc_m.csv (optional): the pump at each counter ratio M, where the pump's current follows it
    set file_m [file join $pdir pump_dc_m.csv]
    if {[file exists $file_m]} {
        set rows [dict create]
        foreach row [read_csv $file_m {m vout i_up i_dn}] {
            lassign $row m v u d
            if {$m != round($m) || $m < 5 || $m > 9} { error "avrin::bhv: pump_dc_m.csv: M = $m is not 5..9" }
            if {$u < 0 || $d < 0} { error "avrin::bhv: pump_dc_m.csv: a negative current at M = $m, $v V (both are positive)" }
            dict lappend rows [expr {int(round($m))}] [list $v $u $d]
        }
        dict for {m rs} $rows {
            set vs {}; set ups {}; set dns {}
            foreach r $rs { lassign $r v u d; lappend vs $v; lappend ups $u; lappend dns $d }
            dict set pumps $m [pump_table $vs $ups $dns $blocks "pump_dc_m.csv M = $m"]
        }
    }
    set p [dict create blocks $blocks curves $out pump [dict get $pumps 0] pumps $pumps]
    # vmid_iv.csv (optional): the bias's vmid port, its current into the node against its voltage
    set file_v [file join $pdir vmid_iv.csv]
    if {[file exists $file_v]} {
        set vs {}; set is {}
        foreach row [read_csv $file_v {v i_out}] { lassign $row v i; lappend vs $v; lappend is $i }
        if {[llength $vs] < 2} { error "avrin::bhv: vmid_iv.csv has fewer than 2 rows" }
        check_ascending $vs "vmid_iv.csv v"
        foreach a [lrange $is 0 end-1] b [lrange $is 1 end] {
            if {$b >= $a} { error "avrin::bhv: vmid_iv.csv: the port's current does not fall as v rises" }
        }
        if {!([lindex $is 0] > 0 && [lindex $is end] < 0)} { error "avrin::bhv: vmid_iv.csv: the port's current does not cross zero" }
        dict set p vmid_iv [dict create v $vs i $is]
    }
    return $p
}

# One pump table {v iup idn}, its vout ascending and covering v_lo .. v_hi, or an error naming WHAT.
proc ::avrin::bhv::pump_table {vs ups dns blocks what} {
    if {[llength $vs] < 2} { error "avrin::bhv: $what has fewer than 2 rows" }
    check_ascending $vs "$what vout"
    if {[lindex $vs 0] > [dict get $blocks v_lo] + 1e-9 || [lindex $vs end] < [dict get $blocks v_hi] - 1e-9} {
        error "avrin::bhv: $what covers [lindex $vs 0] .. [lindex $vs end] V, not v_lo .. v_hi"
    }
    return [dict create v $vs iup $ups idn $dns]
}

# The pump at counter ratio M: pump_dc_m.csv's where the folder has it for M, else pump_dc.csv's.
proc ::avrin::bhv::pump_at {p m} {
    if {[dict exists $p pumps $m]} { return [dict get $p pumps $m] }
    return [dict get $p pump]
}

# Linear interpolation in ascending XS (flat beyond the ends), as ngspice's pwl() gives it.
proc ::avrin::bhv::interp {xs ys x} {
    if {$x <= [lindex $xs 0]} { return [lindex $ys 0] }
    if {$x >= [lindex $xs end]} { return [lindex $ys end] }
    set i 1
    while {[lindex $xs $i] < $x} { incr i }
    set x0 [lindex $xs [expr {$i - 1}]]; set x1 [lindex $xs $i]
    set y0 [lindex $ys [expr {$i - 1}]]; set y1 [lindex $ys $i]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# The curve {v f c} of every band 0..15: measured, or for a band left out, the nearest measured band's
# times the ratio of the two nearest measured bands at each of its points, to the power of the distance.
proc ::avrin::bhv::all_bands {p} {
    set curves [dict get $p curves]
    set have [lsort -integer [dict keys $curves]]
    if {[llength $have] < 2} { error "avrin::bhv: osc_curves.csv holds [llength $have] band; 2 at least are needed" }
    set out [dict create]
    for {set b 0} {$b < 16} {incr b} {
        if {[dict exists $curves $b]} { dict set out $b [dict get $curves $b]; continue }
        # the two measured bands nearest to b
        set near [lsort -integer -command [list apply {{b x y} { expr {abs($x - $b) - abs($y - $b)} }} $b] $have]
        set a [lindex $near 0]; set a2 [lindex $near 1]
        set ca [dict get $curves $a]; set ca2 [dict get $curves $a2]
        set k [expr {double($b - $a) / ($a - $a2)}]
        set fs {}
        foreach v [dict get $ca v] f [dict get $ca f] {
            lappend fs [expr {$f * pow($f / [interp [dict get $ca2 v] [dict get $ca2 f] $v], $k)}]
        }
        dict set out $b [dict create v [dict get $ca v] f $fs c [dict get $ca c] from $a]
    }
    return $out
}

# ---- the deck ------------------------------------------------------------------------------------

# The deck's vmid: where the folder has vmid_iv.csv, the bias's port as measured (its current into the
# node against v(vmid), pwl(), flat beyond the sweep), so that the hold switch's current moves vmid as it
# moves the transistor bias's (the diode's pull-up is strong, the sink's pull-down 62 uA); else an ideal
# source at vmid. While en is low the node is tied to vdd (bias_cgm ties vmid to vdd when off).
proc ::avrin::bhv::vmid_lines {p on vmid vdd} {
    if {![dict exists $p vmid_iv]} { return [list "bvmid vmid 0 V = $on * $vmid + (1 - $on) * $vdd"] }
    return [list "* vmid: the bias's port as measured (vmid_iv.csv), tied to vdd through 100 Ohm while en is low" \
        "bvmid 0 vmid I = $on * pwl(v(vmid), [pwl_args [dict get $p vmid_iv v] [dict get $p vmid_iv i] 1])" \
        "bvmoff vmid vdd I = (1 - $on) * (v(vmid) - v(vdd)) / 100"]
}

# The varactors' charge against vctrl from a capacitance table VS, CS (F, VS ascending): the trapezoid
# integral of C from VREF, at each of VS and at two points beyond, VLO below the first and VHI above the
# last, where the end capacitance goes on (pwl() is flat beyond its ends: C would fall to 0 there), less
# its value at VREF as pwl() gives it. Returns {vlist qlist}, q in coulombs.
proc ::avrin::bhv::charge_table {vs cs vref vlo vhi} {
    if {[llength $vs] < 2 || [llength $vs] != [llength $cs]} { error "avrin::bhv: charge_table: [llength $vs] voltages and [llength $cs] capacitances" }
    check_ascending $vs "charge_table vctrl"
    if {$vlo >= [lindex $vs 0] || $vhi <= [lindex $vs end]} { error "avrin::bhv: charge_table: $vlo .. $vhi does not lie beyond the table's ends" }
    set qs [list 0.0]
    for {set i 1} {$i < [llength $vs]} {incr i} {
        set dv [expr {[lindex $vs $i] - [lindex $vs $i-1]}]
        lappend qs [expr {[lindex $qs end] + 0.5 * ([lindex $cs $i] + [lindex $cs $i-1]) * $dv}]
    }
    set vout [list $vlo {*}$vs $vhi]
    set qout [list [expr {[lindex $qs 0] - [lindex $cs 0] * ([lindex $vs 0] - $vlo)}] {*}$qs \
                   [expr {[lindex $qs end] + [lindex $cs end] * ($vhi - [lindex $vs end])}]]
    # Q at vref as the deck's pwl() gives it (linear between points), then taken off: Q(vref) = 0
    set qref [interp $vout $qout $vref]
    return [list $vout [lmap q $qout { expr {$q - $qref} }]]
}

proc ::avrin::bhv::pwl_args {xs ys scale} {
    set parts {}
    foreach x $xs y $ys { lappend parts [format %.6g $x] [format %.8g [expr {$y * $scale}]] }
    return [join $parts ,]
}

# PFD timing from the folder: {tcq trst twide}, or an error where the folder's figures can't be met.
proc ::avrin::bhv::pfd_timing {blocks} {
    variable tedge
    variable tbridge
    set tcq [expr {[dict get $blocks t_pfd_dly] - $tbridge - $tedge / 2}]
    set trst [expr {[dict get $blocks t_pfd_rst] - $tbridge - $tcq}]
    if {$tcq < 1e-12} { error "avrin::bhv: t_pfd_dly [dict get $blocks t_pfd_dly] s is below the model's least (bridge and edge)" }
    if {$trst < 1e-12} { error "avrin::bhv: t_pfd_rst [dict get $blocks t_pfd_rst] s is below the model's least (t_pfd_dly and a gate)" }
    return [list $tcq $trst [expr {[dict exists $blocks t_wide] ? [dict get $blocks t_wide] : ""}]]
}

# The loop's deck. OPTS (a dict):
#   mode       coldstart (the logic in d_cosim drives en, hold, band, m) or step (no logic: en high,
#              band and m tied, hold falling at thold)
#   t0         the reference's first rising edge (s)
#   tstop      the run's end (s)
#   coldstart: m (the ratio written, N = 2 m), vvp (the compiled logic), t_rst (rst_n rising), t_wr
#              (reg_wr high from t_wr for a reference period)
#   step:      band, m, thold, vpre (the filter's nodes at the start), vc1 (C1's start where it is given,
#              else vpre: the loop bench's start that cancels its step's slow mode), tclr (where given and
#              after thold: the PFD held clear until then, apart from hold), phi0 (the divided phase at 0)
#   record     the file that wrdata writes (step), or the 1 ns record (coldstart)
proc ::avrin::bhv::loop_deck {p opts} {
    variable root
    variable fref
    variable tedge
    variable tbridge
    variable tmax
    set blk [dict get $p blocks]
    set vdd [dict get $blk vdd]
    set hv [expr {$vdd / 2}]
    variable cold_points
    set mode [dict get $opts mode]
    # the PFD's clear input: hold, unless the step run holds it apart (tclr, below)
    set clr hold
    lassign [pfd_timing $blk] tcq trst twide
    if {$twide eq ""} {
        # the wide flag is read by the logic only: the loop without it runs with any threshold
        if {$mode eq "coldstart"} { error "avrin::bhv: blocks.txt has no t_wide, which the cold start's logic reads" }
        set twide 1e-9
    }
    set pump [pump_at $p [dict get $opts m]]
    set pv [dict get $pump v]; set pu [dict get $pump iup]; set pd [dict get $pump idn]
    set vmid [dict get $blk vmid]
    # the pump's DC currents where q_rst was measured: q_rst_v (the loop bench's PFD run, at the lock
    # control), else vmid (the model bench's)
    set vq [expr {[dict exists $blk q_rst_v] ? [dict get $blk q_rst_v] : $vmid}]
    set qx [expr {[dict get $blk q_rst] - ([interp $pv $pu $vq] - [interp $pv $pd $vq]) * [dict get $blk t_pfd_rst]}]
    # the pump's currents fall to 0 at the rail beyond the table
    set uv $pv; set uu $pu; set dv $pv; set dd $pd
    if {[lindex $uv end] < $vdd} { lappend uv $vdd; lappend uu 0 }
    if {[lindex $dv 0] > 0} { set dv [linsert $dv 0 0.0]; set dd [linsert $dd 0 0.0] }
    # the step run stays in its band (no logic): that band's measured curve alone, which is all the
    # loop bench measures; the cold start's search needs every band
    if {$mode eq "step"} {
        set sb [dict get $opts band]
        if {![dict exists $p curves $sb]} { error "avrin::bhv: the step run's band $sb has no measured curve in osc_curves.csv" }
        set bands [dict create $sb [dict get $p curves $sb]]
    } else {
        set bands [all_bands $p]
    }
    set L [list "* Avrin behavioural loop ($mode) at [dict get $blk corner]: every number from the parameter folder" \
        "* (generated by benches/lib/bhv_loop.tcl; the blocks' equations are written there)" \
        ".param vdd=$vdd" \
        ".include $root/model/bhv_pfd.sp" \
        "vsup vdd 0 $vdd" \
        "* reference: exact edges at t0 + k / fref" \
        "nref ref vdd 0 bhv_clk_m" \
        ".model bhv_clk_m bhv_clk_core fref=$fref t0=[dict get $opts t0]"]
    # the controls
    if {$mode eq "coldstart"} {
        set m [dict get $opts m]
        set t_rst [dict get $opts t_rst]
        set t_wr [dict get $opts t_wr]
        set e 20e-12
        set tper [expr {1.0 / $fref}]
        lappend L "* the logic, avrin_ctrl in d_cosim (Icarus), clocked by the reference; rst_n rises at t_rst; RATIO" \
            "* (address 1) written with M = $m at the reference edge after t_wr, then STATUS (address 3) read" \
            "vrst rsta 0 pwl(0 0 $t_rst 0 [expr {$t_rst + $e}] $vdd)" \
            "vwr wra 0 pwl(0 0 $t_wr 0 [expr {$t_wr + $e}] $vdd [expr {$t_wr + $tper}] $vdd [expr {$t_wr + $tper + $e}] 0)" \
            "va1 a1a 0 pwl(0 $vdd [expr {$t_wr - $tper / 2}] $vdd [expr {$t_wr - $tper / 2 + $e}] 0 [expr {$t_wr + 1.5 * $tper}] 0 [expr {$t_wr + 1.5 * $tper + $e}] $vdd)" \
            "vhi hia 0 $vdd" "vlo loa 0 0"
        set wbits {}
        for {set i 7} {$i >= 0} {incr i -1} { lappend wbits [expr {(($m >> $i) & 1) ? "hia" : "loa"}] }
        lappend L "ain \[ref rsta fb wide wra a1a hia [join $wbits { }]\]" \
            "+ \[d_ref d_rst d_fb d_wide d_wr d_a1 d_a0 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0\] bhv_adc" \
            ".model bhv_adc adc_bridge(in_low=$hv in_high=$hv rise_delay=$tbridge fall_delay=$tbridge)" \
            "actrl \[d_ref d_rst d_fb d_wide d_wr d_a1 d_a0 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0\]" \
            "+ \[d_en d_hold d_b3 d_b2 d_b1 d_b0 d_m3 d_m2 d_m1 d_m0 d_lock d_lol d_r7 d_r6 d_r5 d_r4 d_r3 d_r2 d_r1 d_r0\] bhv_ctrl" \
            ".model bhv_ctrl d_cosim simulation=\"ivlng\" sim_args=\[\"[dict get $opts vvp]\"\] delay=$tbridge" \
            "aout \[d_en d_hold d_b3 d_b2 d_b1 d_b0 d_m3 d_m2 d_m1 d_m0 d_lock d_r2\] \[en hold b3 b2 b1 b0 m3 m2 m1 m0 lock r2\] bhv_dac" \
            ".model bhv_dac dac_bridge(out_low=0 out_high=$vdd out_undef=$hv input_load=1e-15 t_rise=$e t_fall=$e)" \
            "* calibration failed: STATUS bit 2, read while the address is STATUS's: a guard low from a period" \
            "* before the write to a period after the address returns (reg_rdata follows the address late)" \
            "vgrd grd 0 pwl(0 $vdd [expr {$t_wr - $tper}] $vdd [expr {$t_wr - $tper + $e}] 0 [expr {$t_wr + 2.5 * $tper}] 0 [expr {$t_wr + 2.5 * $tper + $e}] $vdd)" \
            "bcalf calf 0 V = v(r2) * u(v(grd) - $hv)"
    } else {
        set e 25e-12
        set thold [dict get $opts thold]
        lappend L "* no logic: en high, band and M tied, hold high from the start, falling at thold" \
            "ven en 0 $vdd" \
            "vhold hold 0 pwl(0 $vdd [expr {$thold - $e / 1.6}] $vdd [expr {$thold + $e / 1.6}] 0)"
        # the PFD's clear: hold, or held apart until tclr where the step run gives it (the model's divided
        # clock runs from t = 0, with an edge a period before the first compared one that the transistor
        # divider, starting from its operating point, does not give; a PFD armed by hold's early fall would
        # take it for a comparison)
        if {[dict exists $opts tclr] && [dict get $opts tclr] > $thold} {
            set tclr [dict get $opts tclr]
            lappend L "* the PFD held clear until tclr, apart from hold" \
                "vclr clr 0 pwl(0 $vdd [expr {$tclr - $e / 1.6}] $vdd [expr {$tclr + $e / 1.6}] 0)"
            set clr clr
        }
        set band [dict get $opts band]
        set m [dict get $opts m]
        foreach i {0 1 2 3} {
            lappend L "vb$i b$i 0 [expr {(($band >> $i) & 1) ? $vdd : 0}]"
            lappend L "vm$i m$i 0 [expr {(($m >> $i) & 1) ? $vdd : 0}]"
        }
    }
    # PFD, pump, filter
    set on "0.5*(1+tanh((v(en)-$hv)/0.02))"
    # the pump's switches follow up and dn linearly over their edges (0 at vss, 1 at vdd): a pulse's
    # charge is then its width at vdd/2 times the current, at any time step; a switch of tanh(20 mV), a
    # step within 0.6 ps of vdd/2, was sampled by the 5 ps step's points and put the model's settled
    # phase error 1.5 ps from its own charge balance (the loop bench's model step run again on the tt
    # folder of its run on 7c4bcf3, q_rst set to -0.0102 fC, a balance at +0.20 ps: settled at +1.74 ps
    # at a 5 ps step, +0.45 ps at 1 ps; linear, +0.14 and +0.10 ps). The
    # switching charge goes in while both are on, min(s(up), s(dn)): exactly the overlap at vdd/2 too
    set sup "min(max(v(up)/$vdd, 0), 1)"
    set sdn "min(max(v(dn)/$vdd, 0), 1)"
    lappend L "* PFD: clk-to-up [format %.4g $tcq] s (t_pfd_dly less the input bridge and half the output edge), reset" \
        "* gate [format %.4g $trst] s (t_pfd_rst less that and a gate), wide after t_wide; clr = $clr" \
        "xpfd ref fb $clr up upb dn dnb wide vdd 0 bhv_pfd trst=$trst tcq=$tcq twide=$twide tedge=$tedge" \
        "* pump: pump_dc.csv's currents against out, the reset pulse's switching charge q_x = [format %.4g $qx] C" \
        "bup vdd in I = $on * $sup * pwl(v(in), [pwl_args $uv $uu 1])" \
        "bdn in 0 I = $on * $sdn * pwl(v(in), [pwl_args $dv $dd 1])" \
        "bqx vdd in I = $on * min($sup, $sdn) * [expr {$qx / [dict get $blk t_pfd_rst]}]" \
        "* loop filter as built; hold ties in and vctrl to vmid through r_hold, n1 through r_hold_n1; vmid at vdd with en low" \
        "r1 in n1 [dict get $blk r1]" "c1 n1 vdd [dict get $blk c1]" "c2 in vdd [dict get $blk c2]" \
        "r3 in vctrl [dict get $blk r3]" "c3 vctrl vdd [dict get $blk c3]" \
        {*}[vmid_lines $p $on $vmid $vdd] \
        "bhold_v vctrl vmid I = (v(vctrl) - v(vmid)) / [dict get $blk r_hold] * 0.5*(1+tanh((v(hold)-$hv)/0.02))" \
        "bhold_i in vmid I = (v(in) - v(vmid)) / [dict get $blk r_hold] * 0.5*(1+tanh((v(hold)-$hv)/0.02))" \
        "bhold_n n1 vmid I = (v(n1) - v(vmid)) / [dict get $blk r_hold_n1] * 0.5*(1+tanh((v(hold)-$hv)/0.02))"
    # oscillator: band code, f and cvar of the selected band
    set fterms {}; set cterms {}
    dict for {b c} $bands {
        set sel "u(0.5-abs(v(bandv)-$b))"
        lappend fterms "$sel*pwl(v(vctrl), [pwl_args [dict get $c v] [dict get $c f] 1e-9])"
        lassign [charge_table [dict get $c v] [dict get $c c] $vmid [expr {-$vdd}] [expr {2 * $vdd}]] qv qq
        lappend cterms "$sel*pwl(v(vctrl), [pwl_args $qv $qq 1e15])"
    }
    lappend L "* oscillator and divider: f (GHz) and the varactors' charge (fC, 0 at vmid) of the selected band" \
        "* against vctrl" \
        "bband bandv 0 V = 8*u(v(b3)-$hv) + 4*u(v(b2)-$hv) + 2*u(v(b1)-$hv) + u(v(b0)-$hv)" \
        "bf fsel 0 V = [join $fterms " +\n+ "]" \
        "bq qsel 0 V = [join $cterms " +\n+ "]" \
        "nosc vctrl fsel qsel m0 m1 m2 m3 en fb vdd 0 bhv_osc_m" \
        ".model bhv_osc_m bhv_osc_core t_div=[dict get $blk t_div] phi0=[expr {[dict exists $opts phi0] ? [dict get $opts phi0] : 0}]" \
        ".options method=trap"
    if {$mode eq "step"} {
        set v [dict get $opts vpre]
        set v1 [expr {[dict exists $opts vc1] ? [dict get $opts vc1] : $v}]
        lappend L ".ic v(vctrl)=$v v(in)=$v v(n1)=$v1"
    }
    if {[dict exists $opts tmax]} { set tmax [dict get $opts tmax] }
    lappend L ".tran 1n [dict get $opts tstop] 0 $tmax" ".control" "pre_osdi $root/build/model/bhv_osc.osdi"
    if {$mode eq "coldstart"} {
        # halt at lock or calibration failed, then run 20 ns more (the 1 ns record then holds the flag's
        # edge); linearize fills its grid to tstop past the run's end: the reader drops those rows
        # (or at the count of time points: then halt_points says so, and the reader fails the run)
        lappend L "stop after $cold_points" "stop when v(lock) > $hv" "stop when v(calf) > $hv" "run" \
            "let tflag = time\[length(time) - 1\]" "echo flag_halt_s = \$&tflag" \
            "let nhalt = length(time)" "echo halt_points = \$&nhalt" \
            "let tcont = tflag + 20e-9" "delete all" "stop when time > \$&tcont" "resume" \
            "let tend = time\[length(time) - 1\]" "echo sim_end_s = \$&tend" \
            "linearize v(rsta) v(lock) v(calf) v(hold) v(en) v(b3) v(b2) v(b1) v(b0) v(vctrl) v(n1)" \
            "set wr_singlescale" "set wr_vecnames" "option numdgt=9" \
            "wrdata [dict get $opts record] v(rsta) v(lock) v(calf) v(hold) v(en) v(b3) v(b2) v(b1) v(b0) v(vctrl) v(n1)"
    } else {
        lappend L "run" "set wr_singlescale" "set wr_vecnames" "option numdgt=12" \
            "wrdata [dict get $opts record] v(ref) v(fb) v(vctrl) v(hold)"
    }
    lappend L ".endc" ".end"
    return [join $L \n]
}

# ---- cold start ------------------------------------------------------------------------------------

# Compile the logic for d_cosim into DIR/avrin_ctrl_cosim.vvp (Icarus); returns the file.
proc ::avrin::bhv::compile_logic {dir} {
    variable root
    set vvp [file join $dir avrin_ctrl_cosim.vvp]
    exec iverilog -g2012 -I [file join $root rtl] -s avrin_ctrl_cosim -o $vvp \
        [file join $root model avrin_ctrl_cosim.sv] {*}[lsort [glob [file join $root rtl avrin_*.sv]]]
    return $vvp
}

# The cold start's stimulus: the reference from 1 ns, rst_n rising at 10.5 ns, RATIO written at the
# reference edge at 33 ns (the registers leave reset two reference edges after rst_n rises), a run of
# at most tstop (the longest cold start the logic allows is under 4 us plus a track time-out).
namespace eval ::avrin::bhv {
    variable cold [dict create t0 1e-9 t_rst 10.5e-9 t_wr 31e-9 tstop 8e-6]
}

# reset_to_lock TIMES RST LOCK CALF THRESHOLD -> dict: state (locked | calfail | none), t_rst, t_lock,
# us (reset to lock, microseconds, for locked). rst_n's first rising crossing of THRESHOLD starts it; the
# lock flag's first rising crossing after it ends it; calibration failed (CALF's first rising crossing
# after reset, before any lock) is calfail. An error on a record with no rst_n rise, or a garbled one.
proc ::avrin::bhv::reset_to_lock {times rst lock calf threshold} {
    set tr [lindex [::avrin::meas::edges $times $rst $threshold rise] 0]
    set tl ""; set tc ""
    if {![catch {::avrin::meas::edges $times $lock $threshold rise} e]} {
        foreach t $e { if {$t > $tr} { set tl $t; break } }
    } elseif {![string match "*no rise crossing*" $e]} { error $e }
    if {![catch {::avrin::meas::edges $times $calf $threshold rise} e]} {
        foreach t $e { if {$t > $tr} { set tc $t; break } }
    } elseif {![string match "*no rise crossing*" $e]} { error $e }
    if {$tl ne "" && ($tc eq "" || $tl < $tc)} {
        return [dict create state locked t_rst $tr t_lock $tl us [expr {($tl - $tr) * 1e6}]]
    }
    if {$tc ne ""} { return [dict create state calfail t_rst $tr t_lock $tc] }
    return [dict create state none t_rst $tr]
}

# The record W (read_wrdata's dict) up to time TEND.
proc ::avrin::bhv::until {w tend} {
    set k 0
    foreach t [dict get $w time] { if {$t > $tend} break; incr k }
    if {$k < 2} { error "avrin::bhv: fewer than 2 rows before $tend s" }
    set out [dict create]
    dict for {name col} $w { dict set out $name [lrange $col 0 [expr {$k - 1}]] }
    return $out
}

# The band in use at time T from the record's band pins.
proc ::avrin::bhv::band_at {w t threshold} {
    set b 0
    foreach bit {0 1 2 3} {
        if {[::avrin::meas::sample_at [dict get $w time] [dict get $w v(b$bit)] $t] > $threshold} { incr b [expr {1 << $bit}] }
    }
    return $b
}

# Check a finished batch log as ::avrin::ng::run does (the fatal lines, a completed analysis or a halt
# at a stop condition); returns the log's text.
proc ::avrin::bhv::check_log {log rc} {
    if {![file exists $log]} { error "avrin::bhv: no log $log" }
    set fh [open $log]; set text [read $fh]; close $fh
    # a halt at a stop condition prints "condition met: stop" then a doAnalyses line: not a failure
    set prev ""
    foreach line [split $text \n] {
        if {[::avrin::ng::bad_line $prev $line]} { error "avrin::bhv: ngspice failed: [string trim $line] (see $log)" }
        if {[string trim $line] ne ""} { set prev $line }
    }
    if {$rc ne "0"} { error "avrin::bhv: ngspice exited with $rc (see $log)" }
    if {![regexp {sim_end_s = } $text]} { error "avrin::bhv: the run did not reach its end (see $log)" }
    return $text
}

# One cold-start run of ratio N in DIR at a largest step TMAX, started in the background (one ngspice,
# its deck limited by a count of time points, cold_points; its CPU time from the shell's times, its exit
# code in DIR/rc).
# cold_launch writes N's deck in DIR and returns the pool's job (::avrin::ng::pool) that runs it: ngspice
# in DIR holding one of the machine's slots (::avrin::ng::slotted), its CPU in time.txt, its exit code
# in rc.
proc ::avrin::bhv::cold_launch {p cold vvp n dir tmax} {
    file delete -force [file join $dir rc] [file join $dir cold.dat]
    set opts [dict merge $cold [dict create mode coldstart m [expr {$n / 2}] vvp $vvp record [file join $dir cold.dat] tmax $tmax]]
    set fh [open [file join $dir cold.sp] w]; puts $fh [loop_deck $p $opts]; close $fh
    return [cold_job $n $dir [::avrin::ng::slotted {ngspice -b cold.sp}]]
}
# The pool's job named N that runs CMD (a list) in DIR: its output in cold.log, its times in time.txt
# (time -p), its exit code in rc.
proc ::avrin::bhv::cold_job {n dir cmd} {
    return [dict create name $n cmd [list bash -c {cd "$1" || exit 1; shift; { time -p "$@" > cold.log 2>&1 ; } 2> time.txt; echo $? > rc} \
        bash $dir {*}$cmd]]
}
# Run the cold starts' JOBS (the pool's jobs, cold_launch's), as many at once as the machine has cores
# (::avrin::ng::workers); each run's result is read from its folder afterwards.
proc ::avrin::bhv::cold_wait {jobs} {
    set ::avrin::bhv::cold_queue $jobs
    ::avrin::ng::pool ::avrin::bhv::cold_next ::avrin::bhv::cold_ended [::avrin::ng::workers [llength $jobs]]
}
proc ::avrin::bhv::cold_next {} {
    variable cold_queue
    if {![llength $cold_queue]} { return "" }
    set job [lindex $cold_queue 0]
    set cold_queue [lrange $cold_queue 1 end]
    return $job
}
# A run's shell that did not end cleanly is the pool's failure; ngspice's own exit is read from rc.
proc ::avrin::bhv::cold_ended {n out status} {
    if {$status ne ""} { error "the cold start at N = $n: $status [string trim $out]" }
}
# The CPU seconds (user + sys) of DIR's last run, or DEFAULT where its times are missing.
proc ::avrin::bhv::cold_cpu {dir default} {
    if {![file exists [file join $dir time.txt]]} { return $default }
    set fh [open [file join $dir time.txt]]; set tt [read $fh]; close $fh
    if {[regexp {user\s+(\S+)} $tt -> u] && [regexp {sys\s+(\S+)} $tt -> s]} { return [expr {$u + $s}] }
    return $default
}

# The logic's wait from en rising to the band search, BIAS_WAIT reference cycles (rtl/avrin_params.svh,
# read by fixture.tcl's read_params, as the loop bench's search reads the search's numbers), in seconds.
proc ::avrin::bhv::bias_wait_s {} {
    variable root
    variable fref
    if {[info commands ::avrin::fixture::read_params] eq ""} { uplevel #0 [list source [file join $root benches lib fixture.tcl]] }
    set params [::avrin::fixture::read_params [file join $root rtl avrin_params.svh]]
    if {![dict exists $params BIAS_WAIT] || [dict get $params BIAS_WAIT] <= 0} { error "avrin::bhv: rtl/avrin_params.svh has no positive BIAS_WAIT" }
    return [expr {[dict get $params BIAS_WAIT] / $fref}]
}

# The model's settled vmid: where the bias's port (vmid_iv.csv, as the deck's pwl() gives it) gives no
# current, or the folder's vmid where the deck's vmid is an ideal source.
proc ::avrin::bhv::vmid_settled {p} {
    if {![dict exists $p vmid_iv]} { return [dict get $p blocks vmid] }
    set vs [dict get $p vmid_iv v]; set is [dict get $p vmid_iv i]
    for {set k 1} {$k < [llength $vs]} {incr k} {
        set i0 [lindex $is $k-1]; set i1 [lindex $is $k]
        if {$i0 >= 0 && $i1 < 0} {
            set v0 [lindex $vs $k-1]; set v1 [lindex $vs $k]
            return [expr {$v0 + $i0 * ($v1 - $v0) / ($i0 - $i1)}]
        }
    }
    error "avrin::bhv: vmid_iv.csv: the port's current does not cross zero"
}

# preset_at_search TIMES EN VCTRL N1 VSET THRESHOLD TWAIT -> dict: t_en (en's first rising crossing of
# THRESHOLD), t_search (t_en + TWAIT: the band search's start, the logic's BIAS_WAIT), vctrl_mv and n1_mv
# (VCTRL and N1 there less VSET, the settled preset, in mV, signed). An error on a record with no en
# rise, a search start past the record's end, a TWAIT not positive, or a garbled sample.
proc ::avrin::bhv::preset_at_search {times en vctrl n1 vset threshold twait} {
    set twait [num $twait TWAIT]; set vset [num $vset VSET]
    if {!($twait > 0)} { error "avrin::bhv: preset_at_search: TWAIT $twait is not positive" }
    set te [lindex [::avrin::meas::edges $times $en $threshold rise] 0]
    set ts [expr {$te + $twait}]
    if {$ts > [num [lindex $times end] "the record's last time"]} { error "avrin::bhv: preset_at_search: the search's start [format %.4g $ts] s lies past the record's end" }
    return [dict create t_en $te t_search $ts \
        vctrl_mv [expr {([::avrin::meas::sample_at $times $vctrl $ts] - $vset) * 1e3}] \
        n1_mv [expr {([::avrin::meas::sample_at $times $n1 $ts] - $vset) * 1e3}]]
}

# preset_worst RUNS KEY -> {value n}: of RUNS (N -> dict holding preset, preset_at_search's dict), the
# value of KEY (vctrl_mv or n1_mv) farthest from 0, signed, and its N. An error when a run has no
# preset or KEY, or RUNS is empty.
proc ::avrin::bhv::preset_worst {runs key} {
    if {[dict size $runs] == 0} { error "avrin::bhv: preset_worst: no runs" }
    set worst ""; set worst_n ""
    dict for {n r} $runs {
        if {![dict exists $r preset $key]} { error "avrin::bhv: preset_worst: N = $n has no preset $key" }
        set v [num [dict get $r preset $key] "N = $n's $key"]
        if {$worst eq "" || abs($v) > abs($worst)} { set worst $v; set worst_n $n }
    }
    return [list $worst $worst_n]
}

# Cold starts at each N of NS (even, 10..18), side by side (one ngspice process each), in RUNDIR.
# Returns a dict: coldstart_us (the worst reset-to-lock time), worst_n, vmid_set (the model's settled
# vmid, vmid_settled), and per N a dict with band, us, state, cpu_s and preset (preset_at_search: vctrl
# and n1 against the settled vmid when the search starts). An error (after all have run) when any run
# fails, does not reach lock, or ends in calibration failed; its message lists every N's result.
proc ::avrin::bhv::coldstart_all {pdir ns rundir} {
    variable cold
    variable tmax_cold
    variable cold_points
    set p [read_folder $pdir]
    set vdd [dict get $p blocks vdd]
    set vset [vmid_settled $p]
    set twait [bias_wait_s]
    file mkdir $rundir
    set vvp [compile_logic $rundir]
    set jobs {}
    set dirs {}
    foreach n $ns {
        if {![string is integer -strict $n] || $n % 2 || $n < 10 || $n > 18} { error "avrin::bhv: N = $n is not one of 10, 12, .., 18" }
        set dir [file join $rundir cold_n$n]
        file mkdir $dir
        set fh [open [file join $dir .spiceinit] w]; puts $fh "set num_threads=1"; close $fh
        lappend jobs [cold_launch $p $cold $vvp $n $dir $tmax_cold]
        lappend dirs $n $dir
    }
    cold_wait $jobs
    set out [dict create]
    foreach {n dir} $dirs {
        set fh [open [file join $dir rc]]; set rc [string trim [read $fh]]; close $fh
        set cpu [cold_cpu $dir ""]
        if {[catch {
            set text [check_log [file join $dir cold.log] $rc]
            if {![regexp {halt_points = (\S+)} $text -> np]} { error "avrin::bhv: the run printed no halt_points (see [file join $dir cold.log])" }
            if {[num $np halt_points] >= $cold_points} {
                error "avrin::bhv: the run halted at its limit of $cold_points time points, before lock or calibration failed (see [file join $dir cold.log])"
            }
            regexp {sim_end_s = (\S+)} $text -> tend
            set w [until [::avrin::meas::read_wrdata [file join $dir cold.dat]] [num $tend sim_end_s]]
            set r [reset_to_lock [dict get $w time] [dict get $w v(rsta)] [dict get $w v(lock)] [dict get $w v(calf)] [expr {$vdd / 2}]]
            dict set r band [band_at $w [lindex [dict get $w time] end] [expr {$vdd / 2}]]
            dict set r preset [preset_at_search [dict get $w time] [dict get $w v(en)] [dict get $w v(vctrl)] [dict get $w v(n1)] \
                $vset [expr {$vdd / 2}] $twait]
            set r
        } r]} {
            set r [dict create state error message $r]
        }
        dict set r cpu_s $cpu
        dict set r tmax $tmax_cold
        dict set out $n $r
    }
    lassign [worst_lock $out] worst worst_n
    return [dict create coldstart_us $worst worst_n $worst_n vmid_set $vset bias_wait_s $twait runs $out]
}

# worst_lock RUNS -> {us n}: the longest reset-to-lock time of RUNS (N -> dict with state and us) and its
# N. An error, listing every run, when any run's state is not locked, or RUNS is empty.
proc ::avrin::bhv::worst_lock {runs} {
    if {[dict size $runs] == 0} { error "avrin::bhv: no cold-start runs" }
    set worst ""; set worst_n ""; set bad {}
    dict for {n r} $runs {
        if {![dict exists $r state] || [dict get $r state] ne "locked"} {
            lappend bad "N = $n: [expr {[dict exists $r state] ? [dict get $r state] : {no state}}][expr {[dict exists $r message] ? ": [dict get $r message]" : ""}]"
        } else {
            set us [num [expr {[dict exists $r us] ? [dict get $r us] : ""}] "N = $n's time"]
            if {$worst eq "" || $us > $worst} { set worst $us; set worst_n $n }
        }
    }
    if {[llength $bad]} {
        set lines {}
        dict for {n r} $runs { lappend lines "N = $n: $r" }
        error "avrin::bhv: cold start failed: [join $bad {; }]\n[join $lines \n]"
    }
    return [list $worst $worst_n]
}

# ---- the oscillator's phase check (tests/test_bhv_loop.tcl) -----------------------------------------

# A deck of the oscillator alone, with the cold start's time-step settings: N = 16, en high, f (GHz) =
# 3.8 + vctrl / V through a B-source pwl() as the loop's, vctrl from V0 to V1 linearly over TSTOP
# (V0 = V1: constant), t_div TDIV, phi0 PHI0. Writes fb to RECORD.
proc ::avrin::bhv::osc_check_deck {v0 v1 tstop tdiv phi0 record} {
    variable root
    # the larger of the loop's two largest steps (the cold start's): the phase integrator's longest steps
    variable tmax_cold
    set tmax $tmax_cold
    return [join [list "* bhv_osc_core phase check: N = 16, f = (3.8 + vctrl) GHz, vctrl $v0 to $v1 V over $tstop s" \
        "vsup vdd 0 0.7" "ven en 0 0.7" "vm3 m3 0 0.7" "vm2 m2 0 0" "vm1 m1 0 0" "vm0 m0 0 0" \
        "vctl vctrl 0 pwl(0 $v0 $tstop $v1)" "vq qsel 0 0" \
        "bf fsel 0 V = pwl(v(vctrl), 0, 3.8, 0.7, 4.5)" \
        "nosc vctrl fsel qsel m0 m1 m2 m3 en fb vdd 0 bhv_osc_m" \
        ".model bhv_osc_m bhv_osc_core t_div=$tdiv phi0=$phi0" \
        ".options method=trap" ".tran 1n $tstop 0 $tmax" \
        ".control" "pre_osdi $root/build/model/bhv_osc.osdi" "run" \
        "set wr_singlescale" "set wr_vecnames" "option numdgt=15" "wrdata $record v(fb)" ".endc" ".end"] \n]
}

# The rising edges that the check deck should give: the divided phase phi(t) = PHI0 + int f / 16,
# f(t) = 3.8e9 + 1e9 v(t), v(t) = V0 + (V1 - V0) t / TSTOP, and p(t) = phi(t) - f(t) TDIV / 16 whole.
proc ::avrin::bhv::osc_check_edges {v0 v1 tstop tdiv phi0} {
    set f0 [expr {3.8e9 + 1e9 * $v0}]
    set a [expr {1e9 * ($v1 - $v0) / $tstop}]
    set out {}
    set t 0.0
    for {set k 1} {1} {incr k} {
        # Newton on p(t) = k (p rises monotonically)
        for {set i 0} {$i < 50} {incr i} {
            set p [expr {$phi0 + ($f0 * $t + $a * $t * $t / 2) / 16.0 - ($f0 + $a * $t) * $tdiv / 16.0}]
            set dp [expr {($f0 + $a * $t - $a * $tdiv) / 16.0}]
            set dt [expr {($k - $p) / $dp}]
            set t [expr {$t + $dt}]
            if {abs($dt) < 1e-18} break
        }
        if {$t > $tstop - 1e-9} break
        if {$t > 1e-9} { lappend out $t }
    }
    return $out
}

# ---- the loop bench's comparison ----------------------------------------------------------------

# phase_record TIMES REF FB THRESHOLD TREF -> {t_ref error} pairs, each reference rising edge with the
# nearest divided rising edge (error = t_fb - t_ref, positive when fb lags); reference edges within half
# a period TREF of the record's end are left out (their divided edge may lie past it). An error when
# either clock has no rising edge or a sample is garbled.
proc ::avrin::bhv::phase_record {times ref fb threshold tref} {
    set tref [num $tref TREF]
    set tend [num [lindex $times end] "the record's last time"]
    set r {}
    foreach t [::avrin::meas::edges $times $ref $threshold rise] {
        if {$t <= $tend - $tref / 2} { lappend r $t }
    }
    if {[llength $r] < 2} { error "avrin::bhv: fewer than 2 reference edges in the record" }
    return [::avrin::meas::phase_errors_nearest $r [::avrin::meas::edges $times $fb $threshold rise]]
}

# response_gap TRANS MODEL STEP TREF -> dict: gap_s (the largest |e_trans - e_model| over every reference
# cycle of TRANS), at_s (that cycle's reference edge), pct (gap / |STEP| in %), cycles. TRANS and MODEL
# are {t_ref error} pairs; each of TRANS's cycles is matched with MODEL's reference edge within a
# quarter period TREF of it. An error on an empty or garbled record, a zero step, or a cycle of TRANS
# that MODEL does not hold.
proc ::avrin::bhv::response_gap {trans model step tref} {
    set step [num $step STEP]
    set tref [num $tref TREF]
    if {$step == 0} { error "avrin::bhv: the step is zero" }
    foreach rec {trans model} {
        if {[catch {llength [set $rec]} n] || $n < 1} { error "avrin::bhv: the $rec record is empty" }
        set prev -Inf
        foreach pair [set $rec] {
            if {[llength $pair] != 2} { error "avrin::bhv: the $rec record holds '$pair', not a {t_ref error} pair" }
            set t [num [lindex $pair 0] "$rec t_ref"]; num [lindex $pair 1] "$rec error"
            if {!($t > $prev)} { error "avrin::bhv: the $rec record's reference edges do not rise at $t" }
            set prev $t
        }
    }
    set gap -1.0; set at ""
    set j 0; set nm [llength $model]
    foreach pair $trans {
        lassign $pair t e
        while {$j + 1 < $nm && abs([lindex $model [expr {$j + 1}] 0] - $t) <= abs([lindex $model $j 0] - $t)} { incr j }
        if {abs([lindex $model $j 0] - $t) > $tref / 4} { error "avrin::bhv: the model has no reference cycle at [format %.4g $t] s" }
        set g [expr {abs($e - [lindex $model $j 1])}]
        if {$g > $gap} { set gap $g; set at $t }
    }
    return [dict create gap_s $gap at_s $at pct [expr {100.0 * $gap / abs($step)}] cycles [llength $trans]]
}

# The loop without the logic on a phase step, from the transistor run's start: band BAND, ratio M, the
# filter's nodes at VPRE (C1 at VC1 where OPTS gives it), hold falling at THOLD, the reference's first edge at T_REF0 and the divided
# clock's first compared edge at T_REF0 + E0 (the transistor run's first cycle), to TSTOP. phi0 is found
# by short runs to the first compared edge (a Newton step on the divided clock's local period) until
# that edge lies within 0.1 ps of its place. Returns dict: pairs ({t_ref error} of every cycle), phi0,
# first_error_s, runs, cpu_s, record.
proc ::avrin::bhv::step_run {p rundir opts} {
    variable fref
    set vdd [dict get $p blocks vdd]
    set hv [expr {$vdd / 2}]
    set tref [expr {1.0 / $fref}]
    file mkdir $rundir
    set fh [open [file join $rundir .spiceinit] w]; puts $fh "set num_threads=1"; close $fh
    set t_ref0 [dict get $opts t_ref0]
    set target [expr {$t_ref0 + [dict get $opts e0]}]
    set base [dict create mode step t0 $t_ref0 band [dict get $opts band] m [dict get $opts m] \
        thold [dict get $opts thold] vpre [dict get $opts vpre]]
    foreach k {vc1 tclr} { if {[dict exists $opts $k]} { dict set base $k [dict get $opts $k] } }
    set phi0 0.0
    set cpu0 [::avrin::ng::cpu_s]
    set runs 0
    set here [pwd]
    cd $rundir
    try {
        for {set i 0} {1} {incr i} {
            if {$i >= 8} { error "avrin::bhv: the divided clock's first edge did not come within 0.1 ps of [format %.6g $target] s in 8 runs" }
            set rec [file join $rundir pre.dat]
            set fh [open pre.sp w]
            puts $fh [loop_deck $p [dict merge $base [dict create tstop [expr {$target + 6e-9}] phi0 $phi0 record $rec]]]
            close $fh
            set fig [::avrin::ng::run pre.sp pre.log]
            incr runs
            set w [::avrin::meas::read_wrdata $rec]
            set e [::avrin::meas::edges [dict get $w time] [dict get $w v(fb)] $hv rise]
            set k 0
            foreach t $e { if {abs($t - $target) < abs([lindex $e $k] - $target)} { set k [lsearch -exact $e $t] } }
            if {[llength $e] < 2} { error "avrin::bhv: fewer than 2 divided edges in the short run" }
            set te [lindex $e $k]
            if {abs($te - $target) < 0.1e-12} break
            # the local period from the neighbouring edge
            set period [expr {$k > 0 ? $te - [lindex $e [expr {$k - 1}]] : [lindex $e 1] - $te}]
            set phi0 [expr {$phi0 + ($te - $target) / $period}]
        }
        set rec [file join $rundir step.dat]
        set fh [open step.sp w]
        puts $fh [loop_deck $p [dict merge $base [dict create tstop [dict get $opts tstop] phi0 $phi0 record $rec]]]
        close $fh
        set fig [::avrin::ng::run step.sp step.log]
        incr runs
        set w [::avrin::meas::read_wrdata $rec]
        set pairs [phase_record [dict get $w time] [dict get $w v(ref)] [dict get $w v(fb)] $hv $tref]
    } finally {
        cd $here
    }
    return [dict create pairs $pairs phi0 $phi0 first_error_s [lindex $pairs 0 1] runs $runs cpu_s [expr {[::avrin::ng::cpu_s] - $cpu0}] record $rec]
}
