# The random-jitter estimate and the deterministic-jitter figure of the model bench (model, estimate).
# ngspice has no periodic noise analysis and its devices are silent in transient, so random jitter here
# is an ESTIMATE from simulated sensitivities and device noise, never the jitter of a noiseless run:
#   1. the ring's impulse sensitivity function (ISF): the transistor vco with both out_buffers loaded as
#      in the PLL, in the band and at the vctrl where it gives 4 GHz (the band whose curve in the
#      parameter folder holds 4 GHz nearest vmid), vbn held at bias_cgm's own operating point; N_KICK
#      small charge kicks into the ring node r2p at phases spread over the cycle, in ONE transient, each
#      after the phase of the last has settled, and two kicks of twice the charge (the linearity check);
#      then a step of vbn gives the ring's frequency sensitivity to vbn;
#   2. device noise at N_POINTS bias points of one cycle: the eight ring nodes held by sources at the
#      transient's voltages, .noise (Sparse solver) of the ISF-weighted sum of the currents that the
#      circuit pushes into those sources: each device's noise current as the phase sees it;
#   3. the other sources at their operating points: the pump's output noise current (both switches on,
#      out at mid range), bias_cgm's noise on vbn, and the reference path's and the divider's edge jitter
#      (a bound from one kit inverter's .noise at its switching point, below); the loop filter's
#      resistors are 4kTR in the budget itself;
#   4. model/noise_budget.py combines them through the closed loop (model/loop_design.py's G(s)) and
#      prints rj_ps (an estimate), dj_ps and each source's share.
#
#   ::avrin::noise::rj CORNER PDIR RUNDIR -> dict rj_ps dj_ps share_<source>_pct ... cpu_s
#     CORNER: the corner dict of ::avrin::ng::env (header netlist dir vdd corner); PDIR: the model's
#     parameter folder (blocks.txt, osc_curves.csv, pump_dc.csv); RUNDIR: where the decks, logs and the
#     noise folder (RUNDIR/noise) go. Any failed run, missing figure or unparsed file is an error.
namespace eval ::avrin::noise {
    variable here [file dirname [file normalize [info script]]]
    variable root [file normalize [file join $here .. ..]]
    # ---- the ISF transient (every number here, none in the decks) ----
    variable STEPS    200      ;# time steps a cycle, fixed (trap; known-here: 200 a cycle for jitter)
    variable N_KICK   20       ;# kicks of DQ, at phases k / N_KICK (k = 0 .. N_KICK - 1) after a cycle's start
    variable DOUBLE   {0.25 0.75} ;# phases of the two kicks of 2 DQ, after the N_KICK: the linearity check
    variable DQ       0.5e-15  ;# kick charge, C: 2.7 % of the node's q_max = C V_swing (18.8 fC at tt: 68 fF
                               ;# from the AC runs at the bias points, 0.277 V); twice it read 0.94 and 1.04
                               ;# times twice the phase shift (tt), a small quadratic part
    variable T_KICK   1e-12    ;# kick pulse: rise, flat top and fall each this long (charge = 2 T_KICK I)
    variable SEG      5        ;# cycles from one kick to the next: 3 to settle, 2 to fit (tt: a kick's shift
                               ;# read at the rising crossings after it moved by 6 fs at most from the
                               ;# second crossing on, against shifts of 0.4 to 0.85 ps)
    variable SETTLE   3        ;# cycles after a kick before its phase is read
    variable T_START  6e-9     ;# the ring's start (from the .ic kick) before the first kick, s: its period
                               ;# crept 0.35 ps from 1.9 to 3.6 ns (the cap banks' inner nodes settle through
                               ;# their bias resistors, 200 kOhm x 7.2 fF = 1.4 ns); at 2.5 ns the first kick
                               ;# read 0.1 to 0.4 ps of drift (tt)
    variable DVBN     2e-3     ;# the vbn step after the kicks, V (the frequency sensitivity to vbn)
    variable VBN_CYC  {3 4}    ;# after the vbn step: cycles to settle, cycles averaged
    variable R_PIN    1k       ;# band and enable pins from the rails through this (times rscale)
    variable C_ROOT   2f       ;# clk_out's load: the kit clock buffer's (BUFx12f_ASAP7_75t_R) input, about
                               ;# 2.1 fF at mid input and 4 GHz at tt (an AC run of that cell, not kept)
    variable C_DIV    0.5f     ;# divclk's load: div2_tspc's clock input, about 0.5 fF (cells/div2_tspc.md)
    # ---- the bias points ----
    variable N_POINTS 16       ;# bias points over one cycle
    variable NODES    {outn r1p r2p r3p outp r1n r2n r3n}  ;# the ring's nodes, in the order of their delay
    variable KICKED   r2p
    variable F_NOISE  {1e3 1e10 10}  ;# .noise sweep: from, to (Hz), points a decade
    # ---- the reference path and the divider: a BOUND from one kit inverter ----
    # A multi-stage buffer frozen at its switching point has no usable .noise (its gain rails the output:
    # tried on the reference path's two kit buffers, tt); one kit INVx1_ASAP7_75t_R into C_EDGE is frozen at
    # its own switching point instead, and its output noise (integrated over F_EDGE) over its slew at vdd/2
    # is taken as each stage's edge jitter: a bound where the stage is that size or larger (the frozen
    # node stays near its threshold for longer than a passing edge does); the counter's flip-flops have
    # 1-fin devices, where it is not sure to bound. Stages add in power.
    variable C_EDGE     1f        ;# the stage's load (a kit inverter's input and its wire), F
    variable F_EDGE     {1e3 1e12 20}
    variable REF_STAGES 4         ;# the two kit buffers of the reference path: two inverters each
    variable DIV_STAGES 11        ;# out_buffer (4: its amplifier and three inverters to out), div2_tspc (4:
                                  ;# three stages and q's inverter), the counter's retiming flip-flop (2)
                                  ;# and its output inverter (1)
}

proc ::avrin::noise::write_file {path text} {
    set fh [open $path w]; puts $fh $text; close $fh
}

# The vco's subcircuit with its six inner ring nodes brought out as ports (the same circuit: spice/vco.spice
# renamed vco_probe), so that the kick and the probes can reach r2p and the others.
proc ::avrin::noise::vco_probe_text {} {
    variable root
    set fh [open [file join $root spice vco.spice]]; set text [read $fh]; close $fh
    set head {.subckt vco vctrl b0 b1 b2 b3 vbn vcm outp outn vdd vss}
    if {[string first $head $text] < 0 || [string first ".ends vco" $text] < 0} {
        error "spice/vco.spice: its .subckt line is not '$head'; the probe copy can't be made"
    }
    set text [string map [list $head "$head r1p r1n r2p r2n r3p r3n" ".ends vco" ".ends vco_probe"] $text]
    return [string map {".subckt vco " ".subckt vco_probe "} $text]
}

# Static pins from the rails through R_PIN (the logic's outputs hold them so).
proc ::avrin::noise::pin_lines {band} {
    variable R_PIN
    set lines [list "ren vdd en {$R_PIN*rscale}" "cwen en 0 {cwire}"]
    foreach i {0 1 2 3} {
        set bit [expr {($band >> $i) & 1}]
        lappend lines [expr {$bit ? "rb$i vdd b$i {$R_PIN*rscale}" : "rb$i b$i 0 {$R_PIN*rscale}"}] "cwb$i b$i 0 {cwire}"
    }
    return $lines
}

# bias_cgm alone at the corner, en high, its outputs loaded by the gates they drive in the PLL (a
# capacitance): the operating point (vbn, vbp, vmid) and the noise of vbn (.noise, Sparse solver).
proc ::avrin::noise::bias_deck {corner data} {
    variable F_NOISE
    lassign $F_NOISE f1 f2 nd
    return [join [list "* Avrin noise: bias_cgm's operating point and vbn's noise at [dict get $corner corner]" \
        ".include [dict get $corner header]" ".include [dict get $corner netlist]" \
        ".options sparse rshunt=1e9" "vsup vdd 0 {vdd} ac 1" "ren vdd en 1k" \
        "xbias en vbn vbp vmid vcm vdd 0 bias_cgm" \
        "* the gates on vbn in the PLL: four tails and cascodes, two buffers' tails, the pump's mirrors" \
        "cgbn vbn 0 200f" "cgbp vbp 0 40f" "cw3 vmid 0 {cwire}" "cw4 vcm 0 {cwire}" \
        ".control" "op" "print v(vbn) v(vbp) v(vmid)" \
        "let vbn_v = v(vbn)" "let vbp_v = v(vbp)" "let vmid_v = v(vmid)" "let vcm_v = v(vcm)" "echo vbn_v = \$&vbn_v" "echo vbp_v = \$&vbp_v" "echo vmid_v = \$&vmid_v" "echo vcm_v = \$&vcm_v" \
        "noise v(vbn) vsup dec $nd $f1 $f2" "setplot noise1" \
        "set wr_singlescale" "set wr_vecnames" "set numdgt=10" "wrdata $data onoise_spectrum" \
        ".endc" ".end"] \n]
}

# The ISF transient: plan P (dict: tmax tstop kicks {t i ...} tv), the ring in BAND at VCTRL with vbn held
# at VBN (stepped by DVBN at tv) and vcm at VCM (bias_cgm's level for the varactor's cm-biased slices). Waveforms to DATA.
proc ::avrin::noise::isf_deck {corner band vctrl vbn vcm p data rshunt} {
    variable C_ROOT
    variable C_DIV
    variable DVBN
    variable NODES
    variable KICKED
    variable T_KICK
    set vdd [dict get $corner vdd]
    set pwl [list "0 0"]
    foreach {t i} [dict get $p kicks] {
        lappend pwl [format "%.6e 0" $t] [format "%.6e %.6e" [expr {$t + $T_KICK}] $i] \
            [format "%.6e %.6e" [expr {$t + 2 * $T_KICK}] $i] [format "%.6e 0" [expr {$t + 3 * $T_KICK}]]
    }
    set tv [dict get $p tv]
    set vbnpwl [format "PWL(0 %.6f %.6e %.6f %.6e %.6f)" $vbn $tv $vbn [expr {$tv + 50e-12}] [expr {$vbn + $DVBN}]]
    set probes {}
    foreach n $NODES { lappend probes "v($n)" }
    set lines [list "* Avrin noise: the ring's ISF at [dict get $corner corner], band $band, vctrl $vctrl" \
        ".include [dict get $corner header]" ".include [dict get $corner netlist]" \
        [vco_probe_text] \
        [::avrin::fixture::op_options $rshunt] "vsup vdd 0 {vdd}" \
        "* vctrl held to vdd, as the loop filter's capacitors hold it" \
        [format "vctl vdd vctrl %.6f" [expr {$vdd - $vctrl}]] \
        {*}[pin_lines $band] \
        "* vbn held at bias_cgm's operating point (its own run at this corner), stepped by $DVBN V at the end:" \
        "* the bias's slow settling would drift the period under the kicks; its noise is counted apart" \
        "vbnh vbn 0 $vbnpwl" \
        "* the varactor's cm-biased slices' level held at bias_cgm's vcm (its noise is not counted)" \
        [format "vcmh vcm 0 %.6f" $vcm] \
        "* the vco on a supply of its own (the same voltage), so that its current can be read" \
        "vring vdd vring 0" \
        "xvco vctrl b0 b1 b2 b3 vbn vcm outp outn vring 0 r1p r1n r2p r2n r3p r3n vco_probe" \
        "* both out_buffers as in the PLL: clk_out into the kit clock buffer's input, divclk into div2_tspc's" \
        "xbo outp outn clk_out vbn vdd 0 out_buffer" "cro clk_out 0 {$C_ROOT*cscale}" \
        "xbd outp outn divclk vbn vdd 0 out_buffer" "cdv divclk 0 {$C_DIV*cscale}" \
        "cw1 outp 0 {cwire}" "cw2 outn 0 {cwire}" "cw3 clk_out 0 {cwire}" "cw4 divclk 0 {cwire}" "cw5 vctrl 0 {cwire}" \
        "* the kicks: current pulses into $KICKED" \
        "ikick 0 $KICKED PWL([join $pwl { }])" \
        [format ".ic v(outp)=%g v(outn)=%g" $vdd [expr {$vdd - 0.3}]] \
        [format ".tran %g %g 0 %g" [dict get $p tmax] [dict get $p tstop] [dict get $p tmax]] \
        ".control" "set wr_singlescale" "set wr_vecnames" "set numdgt=15" "run" \
        "wrdata $data [join $probes { }] i(vring)" ".endc" ".end"]
    return [join $lines \n]
}

# The ring frozen at one bias point: the eight nodes held by sources at VOLTS (a dict node -> V), vbn, vcm and
# vctrl held, the out_buffers on outp and outn; the output is the sum of the held sources' currents, each
# weighted by WEIGHTS (dict node -> rad/C, the ISF of that node at this phase over q): a chain of current-
# controlled voltage sources, 1 V per (rad/s). Its .noise is the phase-rate noise that the devices give.
# An AC run of 1 V on the kicked node's source gives that node's capacitance (q_max = C V_swing).
proc ::avrin::noise::frozen_deck {corner band vctrl vbn vcm f0 volts weights data {rshunt 1e9}} {
    variable C_ROOT
    variable C_DIV
    variable NODES
    variable KICKED
    variable F_NOISE
    lassign $F_NOISE f1 f2 nd
    set vdd [dict get $corner vdd]
    set lines [list "* Avrin noise: the ring frozen at one bias point, [dict get $corner corner], band $band" \
        ".include [dict get $corner header]" ".include [dict get $corner netlist]" \
        [vco_probe_text] ".options sparse rshunt=$rshunt" "vsup vdd 0 {vdd}" \
        [format "vctl vdd vctrl %.6f" [expr {$vdd - $vctrl}]] {*}[pin_lines $band] \
        [format "vbnh vbn 0 %.6f" $vbn] [format "vcmh vcm 0 %.6f" $vcm] \
        "xvco vctrl b0 b1 b2 b3 vbn vcm outp outn vdd 0 r1p r1n r2p r2n r3p r3n vco_probe" \
        "xbo outp outn clk_out vbn vdd 0 out_buffer" "cro clk_out 0 {$C_ROOT*cscale}" \
        "xbd outp outn divclk vbn vdd 0 out_buffer" "cdv divclk 0 {$C_DIV*cscale}"]
    set prev 0
    set i 0
    foreach n $NODES {
        incr i
        set ac [expr {$n eq $KICKED ? " ac 1" : ""}]
        lappend lines [format "vh_%s %s 0 dc %.6f%s" $n $n [dict get $volts $n] $ac]
        # i(vh) is the current that the circuit pushes into the source at the node
        lappend lines [format "hw%d w%d %s vh_%s %.6e" $i $i $prev $n [dict get $weights $n]]
        set prev "w$i"
    }
    lappend lines "rw $prev 0 1e12" \
        ".control" "set wr_singlescale" "set wr_vecnames" "set numdgt=10" \
        [format "ac lin 1 %g %g" $f0 $f0] \
        "let cnode = imag(i(vh_$KICKED)) / (2 * pi * $f0)" "echo cnode_f = \$&cnode" \
        "noise v($prev) vh_$KICKED dec $nd $f1 $f2" "setplot noise1" "wrdata $data onoise_spectrum" \
        ".endc" ".end"
    return [join $lines \n]
}

# The charge pump at its mid-range output (out held at vmid by a source), both switches on as during
# the reset pulse (up high, dn high), vbn and vbp held at the bias's operating point: the noise of the
# current that it pushes into out (.noise, Sparse solver), 1 V per A.
proc ::avrin::noise::pump_deck {corner vbn vbp vout data} {
    variable F_NOISE
    lassign $F_NOISE f1 f2 nd
    return [join [list "* Avrin noise: the charge pump's output noise current at [dict get $corner corner], out at $vout V" \
        ".include [dict get $corner header]" ".include [dict get $corner netlist]" \
        ".options sparse rshunt=1e9" "vsup vdd 0 {vdd} ac 1" \
        [format "vbnh vbn 0 %.6f" $vbn] [format "vbph vbp 0 %.6f" $vbp] \
        "* up and dn high (up sources, dn sinks): the state of the reset pulse" \
        "rup vdd up 200" "rupb upb 0 200" "rdn vdd dn 200" "rdnb dnb 0 200" \
        "xcp up upb dn dnb vbn vbp out vdd 0 charge_pump" \
        [format "vho out 0 dc %.6f" $vout] "hs s 0 vho 1" "rs s 0 1e12" \
        ".control" "op" "let icp_net_a = i(vho)" "echo icp_net_a = \$&icp_net_a" \
        "noise v(s) vsup dec $nd $f1 $f2" "setplot noise1" \
        "set wr_singlescale" "set wr_vecnames" "set numdgt=10" "wrdata $data onoise_spectrum" \
        ".endc" ".end"] \n]
}

# One kit inverter (INVx1_ASAP7_75t_R) into C_EDGE. The noise deck holds its input at the switching point
# (a bisection of the input until the output is at vdd/2) and integrates its output noise over F_EDGE
# (edge_sigma_v, V rms). The edge deck drives it behind a like inverter from a 25 ps edge through 100 Ohm
# (the loop bench's reference source): its output's 40 % and 60 % crossings give the slew at vdd/2.
# (In one deck with both, the noise analysis did not run after the edge copy's operating point needed
# gmin stepping: ngspice 45, tt.)
proc ::avrin::noise::edge_noise_deck {corner} {
    variable C_EDGE
    variable F_EDGE
    lassign $F_EDGE f1 f2 nd
    set vdd [dict get $corner vdd]
    set h [expr {$vdd / 2.0}]
    return [join [list "* Avrin noise: a kit inverter at its switching point, [dict get $corner corner]" \
        ".include [dict get $corner header]" ".include [dict get $corner netlist]" \
        ".options sparse rshunt=1e9" "vsup vdd 0 {vdd}" \
        "vin a 0 dc $h ac 1" "xa 0 vdd a y INVx1_ASAP7_75t_R" "cla y 0 {$C_EDGE*cscale}" \
        ".control" "let lo = 0" "let hi = $vdd" "let k = 0" "while k < 30" "let mid = (lo + hi) / 2" \
        "alter vin dc = \$&mid" "op" "let vy = v(y)" "if vy < $h" "let hi = mid" "else" "let lo = mid" "end" \
        "let k = k + 1" "end" "echo edge_trip_v = \$&mid" "echo edge_out_v = \$&vy" \
        "noise v(y) vin dec $nd $f1 $f2" "let sv = onoise_total" "echo edge_sigma_v = \$&sv" \
        ".endc" ".end"] \n]
}
proc ::avrin::noise::edge_tran_deck {corner} {
    variable C_EDGE
    set vdd [dict get $corner vdd]
    return [join [list "* Avrin noise: a kit inverter's edge, [dict get $corner corner]" \
        ".include [dict get $corner header]" ".include [dict get $corner netlist]" \
        ".options method=trap" "vsup vdd 0 {vdd}" \
        [format "vb b0 0 PWL(0 0 100p 0 125p %g)" $vdd] "rb b0 b1 100" \
        "xb1 0 vdd b1 b2 INVx1_ASAP7_75t_R" "cb2 b2 0 {$C_EDGE*cscale}" \
        "xb2 0 vdd b2 yb INVx1_ASAP7_75t_R" "clb yb 0 {$C_EDGE*cscale}" \
        ".tran 0.1p 300p" [format ".meas tran edge_t40 when v(yb)=%g rise=1" [expr {0.4 * $vdd}]] \
        [format ".meas tran edge_t60 when v(yb)=%g rise=1" [expr {0.6 * $vdd}]] ".end"] \n]
}

# The kicks' plan from the expected period T0: each kick (of DQ, then the 2 DQ ones) SEG cycles after the
# last, at its phase within the cycle; then the vbn step. Returns a dict (tmax tstop tv kicks) and the
# plan file's text (one kick a line: t_s dq_c phase_planned), for model/noise_budget.py --isf.
proc ::avrin::noise::plan {t0} {
    variable STEPS
    variable N_KICK
    variable DOUBLE
    variable DQ
    variable T_KICK
    variable SEG
    variable T_START
    variable VBN_CYC
    set phases {}
    set charges {}
    for {set k 0} {$k < $N_KICK} {incr k} { lappend phases [expr {double($k) / $N_KICK}]; lappend charges $DQ }
    foreach x $DOUBLE { lappend phases $x; lappend charges [expr {2 * $DQ}] }
    set kicks {}
    set text "# t_s dq_c phase_planned"
    # each kick SEG cycles after the last, one cycle more where its phase comes before the last one's
    set cyc 0
    set xprev 0.0
    set j 0
    foreach x $phases q $charges {
        if {$j > 0} { incr cyc [expr {$x >= $xprev ? $SEG : $SEG + 1}] }
        set t [expr {$T_START + ($cyc + $x) * $t0}]
        lappend kicks $t [expr {$q / (2 * $T_KICK)}]
        append text [format "\n%.9e %.6e %.4f" [expr {$t + 1.5 * $T_KICK}] $q $x]
        set xprev $x
        incr j
    }
    # the vbn step once the last kick has been read (SEG whole cycles after the cycle it fell in)
    set tv [expr {$T_START + ($cyc + 1 + $SEG) * $t0}]
    lassign $VBN_CYC cs ca
    set tstop [expr {$tv + ($cs + $ca + 1.5) * $t0}]
    return [list [dict create tmax [expr {$t0 / $STEPS}] tstop $tstop tv $tv kicks $kicks] $text]
}

proc ::avrin::noise::python {args} {
    variable root
    set status [catch {exec python3 [file join $root model noise_budget.py] {*}$args 2>@1} out]
    if {$status} { error "model/noise_budget.py $args failed: $out" }
    return $out
}

# "name = value" lines of TEXT as a dict (the numbers only).
proc ::avrin::noise::figures {text} {
    set d [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> k v] && [string is double -strict $v]} { dict set d $k $v }
    }
    return $d
}

proc ::avrin::noise::need {d key what} {
    if {![dict exists $d $key]} { error "$what printed no $key" }
    return [dict get $d $key]
}

proc ::avrin::noise::rj {corner pdir rundir} {
    variable NODES
    variable N_POINTS
    variable SEG
    variable SETTLE
    variable DVBN
    variable VBN_CYC
    variable REF_STAGES
    variable DIV_STAGES
    variable root
    set cpu0 [::avrin::ng::cpu_s]
    foreach f {blocks.txt osc_curves.csv pump_dc.csv} {
        if {![file readable [file join $pdir $f]]} { error "the parameter folder $pdir has no $f" }
    }
    set ndir [file join $rundir noise]
    file mkdir $ndir
    # the lock point from the parameter folder: band, vctrl, expected frequency
    set lp [figures [python --lockpoint $pdir]]
    set band [expr {int([need $lp band "the lock point"])}]
    set vctrl [need $lp vctrl "the lock point"]
    set f_exp [need $lp f_hz "the lock point"]
    set vmid [need $lp vmid "the lock point"]
    # 1a. bias_cgm: operating point and vbn's noise
    set deck [file join $rundir noise_bias.sp]
    write_file $deck [bias_deck $corner [file join $ndir bias_vbn.txt]]
    set b [::avrin::ng::run $deck [file join $rundir noise_bias.log]]
    set vbn [need $b vbn_v "the bias run"]
    set vbp [need $b vbp_v "the bias run"]
    set vcm [need $b vcm_v "the bias run"]
    # 1b. the ISF transient
    lassign [plan [expr {1.0 / $f_exp}]] p ptext
    write_file [file join $ndir kicks.txt] $ptext
    set wave [file join $rundir noise_isf.txt]
    file delete -force $wave
    ::avrin::fixture::run_shunted $rundir noise_isf [list ::avrin::noise::isf_deck $corner $band $vctrl $vbn $vcm $p $wave]
    if {![file readable $wave]} { error "the ISF run wrote no waveforms ($wave)" }
    # its reading: the ISF, the bias points, f0, the ring's power, the vbn sensitivity
    lassign $VBN_CYC cs ca
    set isf [figures [python --isf $wave [file join $ndir kicks.txt] $ndir --seg $SEG --settle $SETTLE \
        --points $N_POINTS --tv [dict get $p tv] --dvbn $DVBN --vbn-cycles $cs $ca --vdd [dict get $corner vdd]]]
    set f0 [need $isf f0_hz "the ISF reading"]
    # 2. the frozen ring at each bias point
    set fh [open [file join $ndir points.csv]]; set rows [split [string trim [read $fh]] \n]; close $fh
    set header [split [lindex $rows 0] ,]
    set cnodes {}
    foreach row [lrange $rows 1 end] {
        set vals [split $row ,]
        if {[llength $vals] != [llength $header]} { error "points.csv: a row of [llength $vals] fields, not [llength $header]" }
        set r [dict create]
        foreach k $header v $vals { dict set r $k $v }
        set m [dict get $r point]
        set volts [dict create]; set weights [dict create]
        foreach n $NODES { dict set volts $n [dict get $r v_$n]; dict set weights $n [dict get $r w_$n] }
        set name [format "noise_pt%02d" $m]
        set fr [::avrin::fixture::run_shunted $rundir $name [list ::avrin::noise::frozen_deck $corner $band $vctrl $vbn $vcm $f0 \
            $volts $weights [file join $ndir ring_pt[format %02d $m].txt]]]
        lappend cnodes [expr {abs([need $fr cnode_f "the frozen run $name"])}]
    }
    # 3. the pump at mid range (vmid), both switches on
    set deck [file join $rundir noise_pump.sp]
    write_file $deck [pump_deck $corner $vbn $vbp $vmid [file join $ndir pump.txt]]
    ::avrin::ng::run $deck [file join $rundir noise_pump.log]
    # the edges of the reference path and the divider: one kit inverter's bound, stages in power
    set e [dict create]
    foreach kind {noise tran} {
        set deck [file join $rundir noise_edge_$kind.sp]
        write_file $deck [edge_${kind}_deck $corner]
        set e [dict merge $e [::avrin::ng::run $deck [file join $rundir noise_edge_$kind.log]]]
    }
    set vdd [dict get $corner vdd]
    set out_v [need $e edge_out_v "the edge run"]
    if {abs($out_v - $vdd / 2) > 0.02 * $vdd} { error "the edge run's inverter did not settle at vdd/2 ($out_v V)" }
    set sr [expr {0.2 * $vdd / ([need $e edge_t60 "the edge run"] - [need $e edge_t40 "the edge run"])}]
    set edge_s [expr {[need $e edge_sigma_v "the edge run"] / $sr}]
    # the rest of the noise folder
    set cn 0.0
    foreach c $cnodes { set cn [expr {$cn + $c / [llength $cnodes]}] }
    set temp [expr {[info exists ::env(SIGNOFF_TEMP)] ? $::env(SIGNOFF_TEMP) : 25}]
    set meta [list "# the noise folder's figures (written by benches/lib/noise.tcl at [dict get $corner corner])" \
        "temp_c = $temp" "f0_hz = $f0" "band = $band" "vctrl = $vctrl" "vbn = $vbn" "c_node_f = $cn" \
        "edge_stage_s = $edge_s" "edge_slew_v_per_s = $sr" \
        "ref_edge_s = [expr {$edge_s * sqrt($REF_STAGES)}]" "div_edge_s = [expr {$edge_s * sqrt($DIV_STAGES)}]"]
    foreach k {p_ring_w kvbn_hz_per_v v_swing} { lappend meta "$k = [need $isf $k {the ISF reading}]" }
    write_file [file join $ndir meta.txt] [join $meta \n]
    # 4. the budget
    set note "block runs: benches/lib/noise.tcl at [dict get $corner corner] (transistors); loop: parameter folder [file tail [file normalize $pdir]]"
    set out [python $pdir $ndir --plot [file join $rundir phase_noise.png] --note $note]
    set fig [figures $out]
    set res [dict create]
    foreach k [dict keys $fig] {
        if {$k in {rj_ps dj_ps ring_l1mhz_dbc ring_bound_l1mhz_dbc ring_over_bound_db isf_gamma_rms isf_gamma_dc} || [string match share_*_pct $k]} { dict set res $k [dict get $fig $k] }
    }
    # the ISF's own figures: kicks read, scatter about its fit, the 2 DQ kicks against the fit (linearity)
    foreach k [dict keys $isf] { if {[string match isf_* $k]} { dict set res $k [dict get $isf $k] } }
    foreach k {f0_hz p_ring_w kvbn_hz_per_v} { dict set res $k [dict get $isf $k] }
    foreach k {rj_ps dj_ps} { need $fig $k "model/noise_budget.py" }
    dict set res cpu_s [expr {[::avrin::ng::cpu_s] - $cpu0}]
    dict set res report $out
    return $res
}
