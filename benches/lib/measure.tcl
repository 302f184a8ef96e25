# Avrin measurement procedures, sourced by the benches:  source benches/lib/measure.tcl
#
# Units: times in s, frequencies in Hz, voltages in V, currents in A, unless a name says otherwise
# (fmin_ghz, ..._pct, ..._mw). Every procedure raises an error on a missing, empty, unparsable or
# too-short input; none returns a zero or a default in place of a figure.
#
# The figures follow the specification's limits (signoff/avrin.limits.toml):
#   loop.wander_ps         = 1e12 * [wander  [phase_errors REF FB] 32]
#   loop.static_phase_ps   = 1e12 * [static_phase [phase_errors REF FB] 32]
#   loop.fout_ppm          = [fout_ppm OUT_RISE T0 T1 4e9]        (T0..T1: the last 32 reference cycles)
#   loop.spur_dbc          = [spur_dbc OUT_RISE T0 T1 250e6 4e9]
#   loop.power_mw          = [mean_power TIME I(VDD) VDD T0 T1]
#   loop.duty_error_pct    = [duty_error_pct OUT_RISE OUT_FALL T0 T1]
#   vco.*                  = [vco_figures BANDS]
#   vco.pushing_lock       = [dict get [lock_pushing POINTS] pushing_lock]  (the lock points: benches/vco.tcl)

namespace eval ::avrin::meas {
    namespace export read_wrdata edges phase_errors phase_errors_nearest wander static_phase fout_ppm spur_dbc \
        mean_power duty_pct duty_error_pct vco_figures settled_index run_end sample_at
}

# ---- helpers ------------------------------------------------------------------------------------

# A finite number, or an error naming WHAT.
proc ::avrin::meas::num {x what} {
    if {![string is double -strict $x] || [string match -nocase *nan* $x]
            || [string match -nocase *inf* $x]} {
        error "avrin::meas: $what is not a finite number: '$x'"
    }
    return [expr {double($x)}]
}

# A list of at least MIN finite numbers in ascending order (edge times), or an error.
proc ::avrin::meas::ascending {xs min what} {
    if {[catch {llength $xs} n] || $n < $min} { error "avrin::meas: $what needs a list of at least $min values" }
    set prev -Inf
    foreach x $xs {
        set x [num $x $what]
        if {$x <= $prev} { error "avrin::meas: $what is not strictly ascending at $x" }
        set prev $x
    }
}

# The values of edge times XS within [T0,T1].
proc ::avrin::meas::window {xs t0 t1} {
    set out {}
    foreach x $xs { if {$x >= $t0 && $x <= $t1} { lappend out $x } }
    return $out
}

# The error of one element of an errors list: a number (s) or a {t_ref error} pair.
proc ::avrin::meas::err_value {e} {
    if {[llength $e] ni {1 2}} { error "avrin::meas: an error is a number or a {t_ref error} pair: '$e'" }
    return [num [lindex $e end] error]
}

# The last N error values of ERRORS, each element an error in s or a {t_ref error} pair as
# phase_errors returns. With pairs, the N must be on consecutive reference cycles: a gap (a spacing of
# t_ref over 1.5 times the least spacing among them) means a cycle without a divided edge, so an error.
proc ::avrin::meas::last_n {errors n} {
    if {![string is integer -strict $n] || $n < 2} { error "avrin::meas: N must be an integer >= 2: '$n'" }
    if {[catch {llength $errors} len] || $len < $n} { error "avrin::meas: fewer than $n errors" }
    set vals {}; set ts {}
    foreach e [lrange $errors end-[expr {$n - 1}] end] {
        lappend vals [err_value $e]
        if {[llength $e] == 2} { lappend ts [num [lindex $e 0] t_ref] }
    }
    if {[llength $ts] == $n} {
        ascending $ts 2 t_ref
        set d {}
        foreach a [lrange $ts 0 end-1] b [lrange $ts 1 end] { lappend d [expr {$b - $a}] }
        set dmin [tcl::mathfunc::min {*}$d]
        if {[tcl::mathfunc::max {*}$d] > 1.5 * $dmin} {
            error "avrin::meas: the last $n errors skip a reference cycle (no divided edge paired)"
        }
    } elseif {[llength $ts] != 0} {
        error "avrin::meas: errors mix numbers and {t_ref error} pairs"
    }
    return $vals
}

# ---- reading ngspice output ---------------------------------------------------------------------

# read_wrdata FILE -> dict {vector name -> list of values}
# FILE is written by ngspice 45 `wrdata` after `set wr_singlescale` and `set wr_vecnames`: one header
# line of vector names (the scale first, "time" in a transient), then rows of numbers separated by
# spaces, one column per name. Refuses a missing or empty file, a header that is numbers (written
# without wr_vecnames), a repeated name (written without wr_singlescale), a row with the wrong count
# of fields, anything that is not a finite number, and fewer than 2 rows.
proc ::avrin::meas::read_wrdata {file} {
    set f [open $file r]
    set text [string trim [read $f]]
    close $f
    set lines [split $text \n]
    set names [lindex $lines 0]
    if {[llength $names] < 2} { error "avrin::meas: $file: no header of at least 2 vector names" }
    foreach nm $names {
        if {[string is double -strict $nm]} { error "avrin::meas: $file: header is numbers (no wr_vecnames)" }
        if {[info exists seen($nm)]} { error "avrin::meas: $file: vector '$nm' repeated (no wr_singlescale)" }
        set seen($nm) 1
    }
    set rows [lrange $lines 1 end]
    if {[llength $rows] < 2} { error "avrin::meas: $file: fewer than 2 rows of data" }
    # ngspice writes numbers as [-]d.dddddddde[+-]dd: any other character (nan, inf, text) is garbled.
    if {[regexp -nocase -indices {[^-+.0-9e \t\r\n]} [string range $text [string first \n $text] end] at]} {
        error "avrin::meas: $file: not a number in the data, after the header, near character [lindex $at 0]"
    }
    set ncol [llength $names]
    set cols [lrepeat $ncol {}]
    set r 1
    foreach line $rows {
        incr r
        if {[llength $line] != $ncol} { error "avrin::meas: $file: line $r has [llength $line] fields, not $ncol" }
        set i 0
        foreach v $line {
            if {![string is double -strict $v]} { error "avrin::meas: $file: line $r: '$v' is not a number" }
            lset cols $i end+1 $v
            incr i
        }
    }
    set out [dict create]
    foreach nm $names col $cols { dict set out $nm $col }
    return $out
}

# sample_at TIMES VALUES T -> the waveform's value at time T, linearly interpolated between the samples
# either side of it. TIMES ascending. An error when T lies outside the samples, on lists of unequal
# length or fewer than 2, or on anything that is not a number.
proc ::avrin::meas::sample_at {times values t} {
    set t [num $t T]
    ascending $times 2 TIMES
    if {[llength $values] != [llength $times]} { error "avrin::meas: TIMES and VALUES differ in length" }
    if {$t < [lindex $times 0] || $t > [lindex $times end]} { error "avrin::meas: no sample around $t s" }
    set i 1
    while {[lindex $times $i] < $t} { incr i }
    set t0 [lindex $times [expr {$i - 1}]]; set t1 [lindex $times $i]
    set v0 [num [lindex $values [expr {$i - 1}]] VALUES]; set v1 [num [lindex $values $i] VALUES]
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# ---- edges and phase ----------------------------------------------------------------------------

# edges TIMES VALUES THRESHOLD DIR -> list of crossing times (s), ascending
# A sample is high when VALUES >= THRESHOLD, low otherwise; a rising edge is a low sample followed by
# a high one, a falling edge the reverse. Each crossing time is linearly interpolated between the two
# samples. DIR is rise, fall or both. An error when no crossing of that direction is found.
proc ::avrin::meas::edges {times values threshold dir} {
    if {$dir ni {rise fall both}} { error "avrin::meas: DIR must be rise, fall or both: '$dir'" }
    set th [num $threshold threshold]
    if {[catch {llength $times} n] || [catch {llength $values} nv] || $n != $nv || $n < 2} {
        error "avrin::meas: edges needs TIMES and VALUES of equal length, at least 2"
    }
    set rise [expr {$dir ne "fall"}]
    set fall [expr {$dir ne "rise"}]
    set out {}
    set t0 [num [lindex $times 0] time]
    set v0 [num [lindex $values 0] value]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        # (a comparison with NaN is false, so the range test refuses NaN and Inf)
        if {![string is double -strict $t] || ![string is double -strict $v] || !($t > $t0)
                || !($v > -Inf && $v < Inf) || !($t < Inf)} {
            error "avrin::meas: edges: sample '$t' '$v' is not a finite number or time does not rise"
        }
        if {($v0 < $th) != ($v < $th)} {
            if {($v >= $th) ? $rise : $fall} {
                lappend out [expr {$t0 + ($th - $v0) / ($v - $v0) * ($t - $t0)}]
            }
        }
        set t0 $t; set v0 $v
    }
    if {[llength $out] == 0} { error "avrin::meas: no $dir crossing of $th V" }
    return $out
}

# phase_errors REF_EDGES FB_EDGES -> list of {t_ref error} pairs, s
# Per reference cycle: error = t_fb - t_ref, from a reference rising edge to the divided clock's
# rising edge within half a reference period of it (positive when the divided clock lags). The
# reference period is the median spacing of REF_EDGES. A reference edge with no divided edge within
# half a period is left out (so the list may skip cycles; t_ref shows which). Refused: two divided
# edges within half a period of one reference edge, one divided edge paired with two reference edges
# (ambiguous pairing), or fewer than 2 pairs.
proc ::avrin::meas::phase_errors {ref fb} {
    ascending $ref 2 REF_EDGES
    ascending $fb 2 FB_EDGES
    set d {}
    foreach a [lrange $ref 0 end-1] b [lrange $ref 1 end] { lappend d [expr {$b - $a}] }
    set half [expr {[lindex [lsort -real $d] [expr {[llength $d] / 2}]] / 2.0}]
    set out {}
    set j 0; set nfb [llength $fb]; set used -1
    foreach r $ref {
        while {$j < $nfb && [lindex $fb $j] < $r - $half} { incr j }
        set k $j
        while {$k < $nfb && [lindex $fb $k] <= $r + $half} { incr k }
        if {$k - $j > 1} { error "avrin::meas: ambiguous pairing: [expr {$k - $j}] divided edges within half a period of $r" }
        if {$k - $j == 1} {
            if {$j == $used} { error "avrin::meas: ambiguous pairing: divided edge [lindex $fb $j] near two reference edges" }
            set used $j
            lappend out [list $r [expr {[lindex $fb $j] - $r}]]
        }
    }
    if {[llength $out] < 2} { error "avrin::meas: fewer than 2 reference edges paired with a divided edge" }
    return $out
}

# wander ERRORS N -> s: peak to peak (max - min) of the last N errors (the lock rows: N = 32).
# Phase error per reference cycle when the loop may be out of lock: each reference rising edge is paired
# with the divided-clock rising edge nearest to it in time, whichever side, with no refusal of a cycle that
# holds two divided edges or none. In lock it gives what phase_errors gives; out of lock (the divided clock
# at another frequency) it gives the sawtooth of the slipping phase, whose peak to peak approaches a
# reference period. Returns {t_ref error} pairs, error = t_fb - t_ref (positive when fb lags).
proc ::avrin::meas::phase_errors_nearest {ref fb} {
    ascending $ref 2 REF_EDGES
    ascending $fb 1 FB_EDGES
    set out {}
    set j 0; set nfb [llength $fb]
    foreach r $ref {
        while {$j + 1 < $nfb && abs([lindex $fb [expr {$j + 1}]] - $r) <= abs([lindex $fb $j] - $r)} { incr j }
        lappend out [list $r [expr {[lindex $fb $j] - $r}]]
    }
    return $out
}

proc ::avrin::meas::wander {errors n} {
    set v [last_n $errors $n]
    return [expr {[tcl::mathfunc::max {*}$v] - [tcl::mathfunc::min {*}$v]}]
}

# static_phase ERRORS N -> s: |mean| of the last N errors (the static phase error rows: N = 32).
proc ::avrin::meas::static_phase {errors n} {
    set v [last_n $errors $n]
    return [expr {abs([tcl::mathfunc::double [::tcl::mathop::+ {*}$v]] / $n)}]
}

# settled_index ERRORS TOL N -> index (0-based) into ERRORS: the first i from which errors i..i+N-1
# all lie within a band of TOL (s) peak to peak. Errors as for wander (numbers or pairs; gaps are not
# checked here). An error when no such i exists.
proc ::avrin::meas::settled_index {errors tol n} {
    set tol [num $tol TOL]
    if {$tol < 0} { error "avrin::meas: TOL must be >= 0: $tol" }
    if {![string is integer -strict $n] || $n < 2} { error "avrin::meas: N must be an integer >= 2: '$n'" }
    if {[catch {llength $errors} len] || $len < $n} { error "avrin::meas: fewer than $n errors" }
    set v {}
    foreach e $errors { lappend v [err_value $e] }
    for {set i 0} {$i + $n <= $len} {incr i} {
        set w [lrange $v $i [expr {$i + $n - 1}]]
        if {[tcl::mathfunc::max {*}$w] - [tcl::mathfunc::min {*}$w] <= $tol} { return $i }
    }
    error "avrin::meas: never settled: no $n errors in a row within $tol peak to peak"
}

# run_end PAIRS TLAST N TOL S -> {state STATE index K need NEED}: where a loop run from a phase step may
# end, from what it has simulated so far. PAIRS: {t_ref error} in time order, one a reference cycle from
# the stepped edge on, as phase_errors_nearest gives; TLAST: the last simulated time. Pairs whose
# reference edge lies within half a reference period (the median spacing of the t_ref) of TLAST are
# left out: their divided edge may not be simulated yet.
#   lost:     cycle K (K >= 1) is the first whose error differs from cycle K-1's by more than half a
#             reference period: the divided clock has slipped a cycle against the reference (nearest
#             pairing jumps by about a period there). The run ends there: NEED = K, and the figures
#             come from the cycles that exist (up to N of them, the slip the last), whose wander holds
#             the slip.
#   settled:  K is settled_index over S cycles: errors K .. K+S-1 lie within TOL peak to peak. The run
#             needs N cycles more, which are the N judged: NEED = K + S + N - 1.
#   settling: neither yet; K and NEED are empty.
# A slip is looked for first: a run that slipped is lost even if it settles after. An error on fewer
# than 2 pairs left, a garbled pair, or N or S not an integer of at least 2.
proc ::avrin::meas::run_end {pairs tlast n tol s} {
    set tlast [num $tlast TLAST]
    if {![string is integer -strict $n] || $n < 2} { error "avrin::meas: N must be an integer >= 2: '$n'" }
    if {![string is integer -strict $s] || $s < 2} { error "avrin::meas: S must be an integer >= 2: '$s'" }
    if {[catch {llength $pairs} len] || $len < 2} { error "avrin::meas: fewer than 2 pairs" }
    set tr {}
    foreach p $pairs {
        if {[catch {llength $p} k] || $k != 2} { error "avrin::meas: a pair is not {t_ref error}: '$p'" }
        lappend tr [num [lindex $p 0] t_ref]
        num [lindex $p 1] error
    }
    ascending $tr 2 T_REF
    set d {}
    foreach a [lrange $tr 0 end-1] b [lrange $tr 1 end] { lappend d [expr {$b - $a}] }
    set half [expr {[lindex [lsort -real $d] [expr {[llength $d] / 2}]] / 2.0}]
    set kept {}
    foreach p $pairs { if {[lindex $p 0] <= $tlast - $half} { lappend kept $p } }
    if {[llength $kept] < 2} { error "avrin::meas: fewer than 2 pairs more than half a period before $tlast" }
    for {set k 1} {$k < [llength $kept]} {incr k} {
        set e0 [lindex $kept [expr {$k - 1}] 1]; set e1 [lindex $kept $k 1]
        if {abs($e1 - $e0) > $half} {
            return [dict create state lost index $k need $k]
        }
    }
    if {[llength $kept] >= $s && ![catch {settled_index $kept $tol $s} k]} {
        return [dict create state settled index $k need [expr {$k + $s + $n - 1}]]
    }
    return [dict create state settling index {} need {}]
}

# ---- output clock -------------------------------------------------------------------------------

# fout_ppm EDGES T0 T1 FTARGET -> ppm
# f = (number of whole periods between the first and last rising edge in [T0,T1]) / (their time span);
# returns |f / FTARGET - 1| * 1e6. Needs at least 2 edges in the window.
proc ::avrin::meas::fout_ppm {edges t0 t1 ftarget} {
    set t0 [num $t0 T0]; set t1 [num $t1 T1]; set ft [num $ftarget FTARGET]
    if {$t1 <= $t0 || $ft <= 0} { error "avrin::meas: fout_ppm needs T1 > T0 and FTARGET > 0" }
    ascending $edges 2 EDGES
    set w [window $edges $t0 $t1]
    if {[llength $w] < 2} { error "avrin::meas: fewer than 2 edges in \[$t0, $t1\]" }
    set f [expr {([llength $w] - 1) / ([lindex $w end] - [lindex $w 0])}]
    return [expr {abs($f / $ft - 1.0) * 1e6}]
}

# spur_dbc EDGES T0 T1 FREF FOUT -> dBc
# The reference spur from the output's phase modulation. Of the rising EDGES in [T0,T1], those in
# the longest span of whole reference periods from the first are kept: K >= 2 periods, sampled by
# M = round(K / (FREF * mean edge period)) edges, at least 4 a period. Their time
# error against an ideal clock of the same mean period is the residual of the least-squares line
# t_k = a + b*k (k the edge index). The amplitude of its Fourier component at FREF is
# A = (2/M) |sum_k e_k exp(-j 2 pi FREF t_k)| (M edges), the phase-modulation index is
# beta = 2 pi FOUT A, and the narrow-band FM sideband is 20 log10(beta / 2) dBc.
# A tiny beta returns the floor of -200 dBc, a large negative but finite number, never -inf.
proc ::avrin::meas::spur_dbc {edges t0 t1 fref fout} {
    set t0 [num $t0 T0]; set t1 [num $t1 T1]; set fref [num $fref FREF]; set fout [num $fout FOUT]
    if {$t1 <= $t0 || $fref <= 0 || $fout <= 0} { error "avrin::meas: spur_dbc needs T1 > T0, FREF > 0, FOUT > 0" }
    ascending $edges 2 EDGES
    set w [window $edges $t0 $t1]
    if {[llength $w] < 2} { error "avrin::meas: fewer than 2 edges in \[$t0, $t1\]" }
    set first [lindex $w 0]
    set span [expr {[lindex $w end] - $first}]
    set tref [expr {1.0 / $fref}]
    # K whole reference periods (the small tolerance keeps a last edge that lands on the K-th one),
    # then the M edges that sample them: M = K periods / mean edge period, from the first edge.
    set k [expr {int(floor($span / $tref + 1e-6))}]
    if {$k < 2} { error "avrin::meas: fewer than 2 whole reference periods of edges in \[$t0, $t1\]" }
    set m [expr {min([llength $w], int(round($k * $tref / ($span / ([llength $w] - 1)))))}]
    if {$m < 4 * $k} { error "avrin::meas: fewer than 4 edges per reference period: the spur is not resolved" }
    set w [lrange $w 0 [expr {$m - 1}]]
    # Least-squares line t = a + b k through (k, t_k), k = 0..M-1: kbar = (M-1)/2.
    set kbar [expr {($m - 1) / 2.0}]
    set tbar [expr {([::tcl::mathop::+ {*}$w] - $m * $first) / $m}]
    set skk 0.0; set skt 0.0
    set i 0
    foreach t $w {
        set skk [expr {$skk + ($i - $kbar) ** 2}]
        set skt [expr {$skt + ($i - $kbar) * ($t - $first - $tbar)}]
        incr i
    }
    set b [expr {$skt / $skk}]
    # Fourier component of the residual at FREF.
    set re 0.0; set im 0.0
    set wr [expr {2 * acos(-1) * $fref}]
    set i 0
    foreach t $w {
        set e [expr {$t - $first - $tbar - $b * ($i - $kbar)}]
        set ph [expr {$wr * ($t - $first)}]
        set re [expr {$re + $e * cos($ph)}]
        set im [expr {$im - $e * sin($ph)}]
        incr i
    }
    set amp [expr {2.0 / $m * hypot($re, $im)}]
    set beta [expr {2 * acos(-1) * $fout * $amp}]
    if {$beta / 2 < 1e-10} { return -200.0 }
    return [expr {20 * log10($beta / 2)}]
}

# duty_pct RISE FALL T0 T1 -> % : total high time / total time over the whole periods in [T0,T1].
# A period runs from one rising edge to the next, both in the window; its high time runs from that
# rising edge to the single falling edge inside the period. A period with no falling edge or with
# more than one is refused (the edge lists do not belong together), as is a window with no period.
proc ::avrin::meas::duty_pct {rise fall t0 t1} {
    set t0 [num $t0 T0]; set t1 [num $t1 T1]
    if {$t1 <= $t0} { error "avrin::meas: duty needs T1 > T0" }
    ascending $rise 2 RISE
    ascending $fall 1 FALL
    set r [window $rise $t0 $t1]
    if {[llength $r] < 2} { error "avrin::meas: no whole period in \[$t0, $t1\]" }
    set high 0.0
    set j 0; set nf [llength $fall]
    foreach a [lrange $r 0 end-1] b [lrange $r 1 end] {
        while {$j < $nf && [lindex $fall $j] <= $a} { incr j }
        if {$j >= $nf || [lindex $fall $j] >= $b} { error "avrin::meas: no falling edge between rising edges $a and $b" }
        if {$j + 1 < $nf && [lindex $fall [expr {$j + 1}]] < $b} { error "avrin::meas: two falling edges between rising edges $a and $b" }
        set high [expr {$high + [lindex $fall $j] - $a}]
    }
    return [expr {100.0 * $high / ([lindex $r end] - [lindex $r 0])}]
}

# duty_error_pct RISE FALL T0 T1 -> % : |duty - 50|, duty as duty_pct.
proc ::avrin::meas::duty_error_pct {rise fall t0 t1} {
    return [expr {abs([duty_pct $rise $fall $t0 $t1] - 50.0)}]
}

# ---- supply power -------------------------------------------------------------------------------

# mean_power TIMES CURRENTS VOLTS T0 T1 -> mW
# Mean of VOLTS * |current drawn| over [T0,T1] by trapezoids, the ends interpolated, in mW.
# Sign convention: CURRENTS is the supply source's current as ngspice reports it, i(Vsource), which is
# negative when the source delivers. The current drawn is taken as its magnitude |i|, so a source
# reported either way round (or a 0 V sense source placed either way) gives the same power, and an
# instant of reverse flow counts as drawn (it can only raise the figure). VOLTS is one supply voltage
# (V) or a list of the supply's voltage at each sample.
proc ::avrin::meas::mean_power {times currents volts t0 t1} {
    set t0 [num $t0 T0]; set t1 [num $t1 T1]
    if {[catch {llength $times} n] || [catch {llength $currents} ni] || $n != $ni || $n < 2} {
        error "avrin::meas: mean_power needs TIMES and CURRENTS of equal length, at least 2"
    }
    if {[llength $volts] == 1} {
        set vconst [num $volts VOLTS]
        set volts [lrepeat $n $vconst]
    } elseif {[llength $volts] != $n} {
        error "avrin::meas: VOLTS is a number or a list as long as TIMES"
    }
    if {!($t1 > $t0) || $t0 < [lindex $times 0] || $t1 > [lindex $times end]} {
        error "avrin::meas: window \[$t0, $t1\] not inside the samples"
    }
    set energy 0.0
    set ta [num [lindex $times 0] time]
    set pa [expr {[num [lindex $volts 0] VOLTS] * abs([num [lindex $currents 0] current])}]
    foreach t [lrange $times 1 end] i [lrange $currents 1 end] v [lrange $volts 1 end] {
        # (a comparison with NaN is false, so the range tests refuse NaN and Inf)
        if {![string is double -strict $t] || ![string is double -strict $i] || ![string is double -strict $v]
                || !($i > -Inf && $i < Inf) || !($v > -Inf && $v < Inf) || !($t > $ta && $t < Inf)} {
            error "avrin::meas: mean_power: sample '$t' '$i' '$v' is not a finite number or time does not rise"
        }
        set p [expr {$v * abs($i)}]
        if {$ta >= $t0 && $t <= $t1} {
            set energy [expr {$energy + 0.5 * ($pa + $p) * ($t - $ta)}]
        } elseif {$t > $t0 && $ta < $t1} {
            # An interval across T0 or T1: the part inside, power interpolated at its ends.
            set lo [expr {max($ta, $t0)}]; set hi [expr {min($t, $t1)}]
            set plo [expr {$pa + ($p - $pa) * ($lo - $ta) / ($t - $ta)}]
            set phi [expr {$pa + ($p - $pa) * ($hi - $ta) / ($t - $ta)}]
            set energy [expr {$energy + 0.5 * ($plo + $phi) * ($hi - $lo)}]
        }
        set ta $t; set pa $p
    }
    return [expr {1e3 * $energy / ($t1 - $t0)}]
}

# ---- oscillator bench ---------------------------------------------------------------------------

# vco_figures BANDS -> dict
# BANDS: one dict per band code 0..15 with keys band, v_lo, v_hi (control ends, V), f_lo, f_hi (Hz at
# v_lo and v_hi, nominal vdd), f_mid (Hz at mid control, nominal vdd), f_mid_vlo, f_mid_vhi (Hz at mid
# control, vdd -1 % and +1 %). Returns:
#   fmin_ghz    lowest of f_lo, f_mid, f_hi over all bands, GHz
#   fmax_ghz    highest of f_lo, f_mid, f_hi over all bands, GHz
#   overlap_pct least over the 15 pairs of codes k, k+1 of: the overlap of their ranges
#               [min(f_lo,f_hi), max(f_lo,f_hi)] / the narrower range * 100; a gap gives its width as a
#               negative share, so the worst still orders
#   pushing     worst over bands of |f_mid_vhi - f_mid_vlo| / f_mid / 0.02, %/% (df/f per dV/V)
#   kvco        the 16 gains (f_hi - f_lo) / (v_hi - v_lo), GHz/V, by code; positive when the
#               frequency rises with the control
# Refuses a count other than 16, codes other than 0..15 once each, a missing key, a non-positive
# frequency, v_hi <= v_lo, or a band with no tuning range (f_hi = f_lo).
proc ::avrin::meas::vco_figures {bands} {
    set keys {band v_lo v_hi f_lo f_hi f_mid f_mid_vlo f_mid_vhi}
    if {[catch {llength $bands} n] || $n != 16} { error "avrin::meas: vco_figures needs a list of 16 bands" }
    foreach b $bands {
        if {[catch {dict size $b}]} { error "avrin::meas: a band is not a dict: '$b'" }
        foreach k $keys {
            if {![dict exists $b $k]} { error "avrin::meas: band '$b' has no key $k" }
            set x [num [dict get $b $k] $k]
            if {[string match f_* $k] && $x <= 0} { error "avrin::meas: band [dict get $b band]: $k = $x is not positive" }
        }
        set c [dict get $b band]
        if {![string is integer -strict $c] || $c < 0 || $c > 15 || [info exists by($c)]} {
            error "avrin::meas: band code '$c' is not one of 0..15 once each"
        }
        if {[dict get $b v_hi] <= [dict get $b v_lo]} { error "avrin::meas: band $c: v_hi <= v_lo" }
        if {[dict get $b f_hi] == [dict get $b f_lo]} { error "avrin::meas: band $c: no tuning range" }
        set by($c) $b
    }
    set fmin Inf; set fmax -Inf; set push -Inf; set over Inf; set kvco {}
    for {set c 0} {$c < 16} {incr c} {
        foreach k $keys { set $k [dict get $by($c) $k] }
        set lo($c) [expr {min($f_lo, $f_hi)}]
        set hi($c) [expr {max($f_lo, $f_hi)}]
        set fmin [expr {min($fmin, $lo($c), $f_mid)}]
        set fmax [expr {max($fmax, $hi($c), $f_mid)}]
        set push [expr {max($push, abs($f_mid_vhi - $f_mid_vlo) / $f_mid / 0.02)}]
        lappend kvco [expr {($f_hi - $f_lo) / ($v_hi - $v_lo) / 1e9}]
        if {$c > 0} {
            set p [expr {$c - 1}]
            set ov [expr {min($hi($p), $hi($c)) - max($lo($p), $lo($c))}]
            set narrow [expr {min($hi($p) - $lo($p), $hi($c) - $lo($c))}]
            set over [expr {min($over, 100.0 * $ov / $narrow)}]
        }
    }
    return [dict create fmin_ghz [expr {$fmin / 1e9}] fmax_ghz [expr {$fmax / 1e9}] \
                overlap_pct $over pushing $push kvco $kvco]
}

# parabola_hz V F X -> Hz: the parabola through the three points (V, F: lists of three, V rising; a
# band's f_lo, f_mid, f_hi at v_lo, v_mid, v_hi) at control X, within the points' span (V's first to
# last). Refused: not three points each, V not rising, X outside the span, anything not a number.
proc ::avrin::meas::parabola_hz {v f x} {
    if {[catch {llength $v} nv] || [catch {llength $f} nf] || $nv != 3 || $nf != 3} { error "avrin::meas: parabola_hz needs three controls and three frequencies" }
    lassign $v v0 v1 v2
    lassign $f f0 f1 f2
    foreach name {v0 v1 v2 f0 f1 f2} { num [set $name] "parabola_hz's $name" }
    set x [num $x "parabola_hz's X"]
    if {!($v0 < $v1 && $v1 < $v2)} { error "avrin::meas: parabola_hz: the controls must rise ($v)" }
    if {$x < $v0 || $x > $v2} { error "avrin::meas: parabola_hz: $x V lies outside the points ($v0 .. $v2 V)" }
    # Newton's divided differences: f(x) = f0 + d01 (x - v0) + d2 (x - v0)(x - v1)
    set d01 [expr {($f1 - $f0) / ($v1 - $v0)}]
    set d2  [expr {(($f2 - $f1) / ($v2 - $v1) - $d01) / ($v2 - $v0)}]
    return [expr {$f0 + $d01 * ($x - $v0) + $d2 * ($x - $v0) * ($x - $v1)}]
}

# lock_pushing POINTS -> dict: the supply pushing at the loop's lock points. POINTS: one dict a ratio
# with keys n (the ratio, an integer), f_vlo and f_vhi (Hz at the point's control, vdd -1 % and +1 %,
# each run from its own operating point). A point's pushing is |f_vhi - f_vlo| / f / 0.02 (%/%, df/f
# per dV/V), f the mean of the two (the point's frequency at nominal vdd, to second order). Returns
#   pushing_lock  the worst (largest) of the points, %/%
#   n_worst       the ratio where it is
#   pushing       {n pushing ...} in the order given
# Refused: no point, a point that is not a dict or lacks a key, a ratio given twice or not a positive
# integer, a frequency that is not a positive number.
proc ::avrin::meas::lock_pushing {points} {
    if {[catch {llength $points} n] || $n == 0} { error "avrin::meas: lock_pushing needs at least one point" }
    set worst -Inf; set n_worst ""; set out {}
    foreach pt $points {
        if {[catch {dict size $pt}]} { error "avrin::meas: lock_pushing: a point is not a dict: '$pt'" }
        foreach k {n f_vlo f_vhi} { if {![dict exists $pt $k]} { error "avrin::meas: lock_pushing: point '$pt' has no key $k" } }
        set r [dict get $pt n]
        if {![string is integer -strict $r] || $r <= 0} { error "avrin::meas: lock_pushing: ratio '$r' is not a positive integer" }
        if {[dict exists $out $r]} { error "avrin::meas: lock_pushing: ratio $r is given twice" }
        set lo [num [dict get $pt f_vlo] f_vlo]; set hi [num [dict get $pt f_vhi] f_vhi]
        if {!($lo > 0 && $hi > 0)} { error "avrin::meas: lock_pushing: ratio $r: a frequency is not positive ($lo, $hi)" }
        set p [expr {abs($hi - $lo) / (($hi + $lo) / 2.0) / 0.02}]
        dict set out $r $p
        if {$p > $worst} { set worst $p; set n_worst $r }
    }
    return [dict create pushing_lock $worst n_worst $n_worst pushing $out]
}

# ---- oscillator bench in one run a band: a control ramp, holds and supply steps ----------------
# The oscillator bench (benches/vco.tcl) runs each band once: vctrl held at the low end, ramped up to
# the high end, held, ramped down again, then at mid control the supply stepped to vdd -1 % and +1 %.
# These procedures turn the run's rising crossings into the figures' inputs:
#   rising_rows    the waveforms with the rows whose time does not rise left out
#   period_points  one point a period: its middle, its frequency, the control voltage there
#   hold_hz        the mean frequency over the whole periods of a hold, refused when not yet settled
#   hold_drift     how far the hold's second half lies from its first (the settling check)
#   pass_average   the up and down passes of the ramp averaged at equal control voltage (their
#                  lag, equal and opposite, cancels)
#   curve_hz       a curve's frequency at one control voltage, interpolated
namespace eval ::avrin::meas { namespace export rising_rows period_points hold_hz hold_drift pass_average curve_hz }

# rising_rows DATA -> DATA with every row whose time does not exceed the last row kept left out, in
# every column. DATA is a dict of columns as read_wrdata returns it, with a column "time". At a
# breakpoint of a source ngspice takes steps far below the digits that wrdata prints (10 here), and two
# rows then print the same time; the first of them is kept. Refused: no time column, columns of unequal
# length, a time that is not a number, fewer than 2 rows left.
proc ::avrin::meas::rising_rows {data} {
    if {[catch {dict exists $data time} has] || !$has} { error "avrin::meas: rising_rows: no time column" }
    set times [dict get $data time]
    set n [llength $times]
    dict for {name col} $data {
        if {[llength $col] != $n} { error "avrin::meas: rising_rows: column $name has [llength $col] rows, time $n" }
    }
    set keep {}
    set last -Inf
    set i 0
    foreach t $times {
        set t [num $t time]
        if {$t > $last} { lappend keep $i; set last $t }
        incr i
    }
    if {[llength $keep] < 2} { error "avrin::meas: rising_rows: fewer than 2 rows with rising time" }
    set out [dict create]
    dict for {name col} $data {
        set kept {}
        foreach i $keep { lappend kept [lindex $col $i] }
        dict set out $name $kept
    }
    return $out
}

# period_points EDGES TIMES CTRL -> list of {t f c}, one per period between consecutive EDGES
# (ascending rising crossings, s): t = the period's middle, f = 1 / the period (Hz), c = the waveform
# CTRL (sampled at TIMES, ascending) at t, linearly interpolated. Refused: fewer than 2 edges, edges not
# ascending, TIMES and CTRL of unequal length, a middle outside TIMES, anything not a number.
proc ::avrin::meas::period_points {edges times ctrl} {
    ascending $edges 2 EDGES
    ascending $times 2 TIMES
    if {[llength $ctrl] != [llength $times]} { error "avrin::meas: TIMES and CTRL differ in length" }
    foreach c $ctrl { num $c CTRL }
    set n [llength $times]
    set out {}
    set i 1
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        set t [expr {($a + $b) / 2.0}]
        if {$t < [lindex $times 0] || $t > [lindex $times end]} { error "avrin::meas: no sample around $t s" }
        # one walk through the samples: the middles rise, so i only moves forward
        while {$i < $n - 1 && [lindex $times $i] < $t} { incr i }
        set t0 [lindex $times [expr {$i - 1}]]; set t1 [lindex $times $i]
        set c0 [num [lindex $ctrl [expr {$i - 1}]] CTRL]; set c1 [num [lindex $ctrl $i] CTRL]
        lappend out [list $t [expr {1.0 / ($b - $a)}] [expr {$c0 + ($c1 - $c0) * ($t - $t0) / ($t1 - $t0)}]]
    }
    return $out
}

# hold_hz EDGES T0 T1 NMIN TOL -> Hz: the mean frequency of a hold, from the rising EDGES within
# [T0, T1]: the number of whole periods between the first and the last of them over their span. At
# least NMIN periods (an even integer >= 2) must lie in the window, and the hold must have settled:
# |hold_drift| at most TOL (the drift left from the step before the hold). Refused otherwise, and on a
# missing or garbled input.
proc ::avrin::meas::hold_hz {edges t0 t1 nmin tol} {
    set tol [num $tol TOL]
    if {![string is integer -strict $nmin] || $nmin < 2 || $nmin % 2} { error "avrin::meas: NMIN must be an even integer >= 2: '$nmin'" }
    if {!($tol >= 0)} { error "avrin::meas: TOL must be >= 0: $tol" }
    lassign [hold_halves $edges $t0 $t1] f fa fb np
    if {$np < $nmin} { error "avrin::meas: $np whole periods in \[$t0, $t1\], fewer than $nmin" }
    if {abs($fb - $fa) > $tol * $f} {
        error [format "avrin::meas: not settled in \[%g, %g\]: the halves differ by %.2e of the frequency (at most %.2e)" \
                   $t0 $t1 [expr {($fb - $fa) / $f}] $tol]
    }
    return $f
}

# hold_drift EDGES T0 T1 -> (f2 - f1) / f: the hold's periods within [T0, T1] split into a first and a
# second half of equal count (the middle period left out when the count is odd); f1 and f2 are the
# halves' mean frequencies, f the whole window's (as hold_hz). Positive when the frequency rises
# through the hold. At least 2 whole periods; refused otherwise.
proc ::avrin::meas::hold_drift {edges t0 t1} {
    lassign [hold_halves $edges $t0 $t1] f fa fb np
    return [expr {($fb - $fa) / $f}]
}

# The window's mean frequency, its halves' and its count of whole periods: {f f1 f2 n}.
proc ::avrin::meas::hold_halves {edges t0 t1} {
    set t0 [num $t0 T0]; set t1 [num $t1 T1]
    if {!($t1 > $t0)} { error "avrin::meas: a hold needs T1 > T0" }
    ascending $edges 2 EDGES
    set w [window $edges $t0 $t1]
    set np [expr {[llength $w] - 1}]
    if {$np < 2} { error "avrin::meas: fewer than 2 whole periods in \[$t0, $t1\]" }
    set h [expr {$np / 2}]
    set f  [expr {$np / ([lindex $w end] - [lindex $w 0])}]
    set fa [expr {$h / ([lindex $w $h] - [lindex $w 0])}]
    set fb [expr {$h / ([lindex $w end] - [lindex $w end-$h])}]
    return [list $f $fa $fb $np]
}

# pass_average UP DOWN -> list of {c f d}: the ramp's up and down passes averaged at equal control.
# UP and DOWN are lists of {t f c} (period_points of each pass). For each point of UP whose control c
# lies within the range of DOWN's controls, f is the mean of UP's frequency and DOWN's frequency at c
# (linear between DOWN's two points either side of c, DOWN taken in order of c), and d is their half
# difference (f_up - f_down) / 2, Hz: a lag of the oscillator behind the control shows in each pass
# with opposite signs, so f is free of it to first order and d measures it. Points are returned in
# order of c. Refused: fewer than 2 points in either pass, a pass whose controls repeat, no point of
# UP within DOWN's range, a garbled point.
proc ::avrin::meas::pass_average {up down} {
    foreach {name pass} [list UP $up DOWN $down] {
        if {[catch {llength $pass} n] || $n < 2} { error "avrin::meas: pass_average: $name needs at least 2 points" }
        foreach p $pass {
            if {[catch {llength $p} k] || $k != 3} { error "avrin::meas: pass_average: a point of $name is not {t f c}: '$p'" }
            foreach x $p { num $x "a point of $name" }
        }
    }
    set dn [lsort -real -index 2 $down]
    set dc {}
    foreach p $dn { lappend dc [lindex $p 2] }
    ascending $dc 2 "DOWN's controls"
    set lo [lindex $dc 0]; set hi [lindex $dc end]
    set out {}
    foreach p [lsort -real -index 2 $up] {
        lassign $p t fu c
        if {$c < $lo || $c > $hi} { continue }
        set j 1
        while {[lindex $dc $j] < $c} { incr j }
        set c0 [lindex $dc [expr {$j - 1}]]; set c1 [lindex $dc $j]
        set f0 [lindex $dn [expr {$j - 1}] 1]; set f1 [lindex $dn $j 1]
        set fd [expr {$f0 + ($f1 - $f0) * ($c - $c0) / ($c1 - $c0)}]
        lappend out [list $c [expr {($fu + $fd) / 2.0}] [expr {($fu - $fd) / 2.0}]]
    }
    if {[llength $out] == 0} { error "avrin::meas: pass_average: no point of UP lies within DOWN's controls \[$lo, $hi\]" }
    set uc {}
    foreach p $out { lappend uc [lindex $p 0] }
    ascending $uc 1 "UP's controls"
    return $out
}

# curve_hz POINTS V -> Hz: the frequency of a curve at control V, linear between its two points either
# side of V. POINTS: {c f ...} (control first, frequency second, more fields ignored), taken in order of
# c. Refused: V outside the points' controls, fewer than 2 points, repeated controls, a garbled point.
proc ::avrin::meas::curve_hz {points v} {
    set v [num $v V]
    if {[catch {llength $points} n] || $n < 2} { error "avrin::meas: curve_hz needs at least 2 points" }
    foreach p $points {
        if {[catch {llength $p} k] || $k < 2} { error "avrin::meas: curve_hz: a point is not {c f ...}: '$p'" }
        num [lindex $p 0] control; num [lindex $p 1] frequency
    }
    set s [lsort -real -index 0 $points]
    set cs {}
    foreach p $s { lappend cs [lindex $p 0] }
    ascending $cs 2 "the curve's controls"
    if {$v < [lindex $cs 0] || $v > [lindex $cs end]} { error "avrin::meas: curve_hz: $v V lies outside the curve ([lindex $cs 0] .. [lindex $cs end] V)" }
    set j 1
    while {[lindex $cs $j] < $v} { incr j }
    set c0 [lindex $cs [expr {$j - 1}]]; set c1 [lindex $cs $j]
    set f0 [lindex $s [expr {$j - 1}] 1]; set f1 [lindex $s $j 1]
    return [expr {$f0 + ($f1 - $f0) * ($v - $c0) / ($c1 - $c0)}]
}
