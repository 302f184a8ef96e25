# Tests of the fast behavioural loop's reading and measurements (benches/lib/bhv_loop.tcl): the
# parameter folder (tests/cases/bhv_params, a copy of the development example, and broken copies made
# here), the PFD timing, the reset-to-lock time, the phase record, the worst gap between two responses,
# and the oscillator's unwrapped phase against known edges in ngspice (needs build/model/bhv_osc.osdi:
# make model).
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here check.tcl]
source [file join $root benches lib ngspice.tcl]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib bhv_loop.tcl]

# SCRIPT raises an error (whose message matches PATTERN, when given)
proc fails {script {pattern *}} { expr {[catch {uplevel 1 $script} m] == 1 && [string match $pattern $m]} }
proc near {a b tol} { expr {abs($a - $b) <= $tol} }

# ---- the folder ----
set good [file join $here cases bhv_params]
set p [::avrin::bhv::read_folder $good]
check folder_vdd [near [dict get $p blocks vdd] 0.7 1e-12]
check folder_corner [expr {[dict get $p blocks corner] eq "tt"}]
check folder_bands [expr {[llength [dict keys [dict get $p curves]]] == 16}]
check folder_band11_first [near [lindex [dict get $p curves 11 f] 0] 3.365942e9 1]
check folder_pump_rows [expr {[llength [dict get $p pump v]] == 9}]
check folder_pump_up [near [lindex [dict get $p pump iup] 4] 1.0110e-4 1e-12]

# broken copies: each must fail
set tmp [file join $root build tests [format bhv_test_%d [pid]]]
file mkdir $tmp
proc broken {name file edit} {
    global good tmp
    set dir [file join $tmp $name]
    file mkdir $dir
    foreach f {blocks.txt osc_curves.csv pump_dc.csv} { file copy -force [file join $good $f] $dir }
    set fh [open [file join $dir $file]]; set text [read $fh]; close $fh
    set fh [open [file join $dir $file] w]; puts -nonewline $fh [{*}$edit $text]; close $fh
    return $dir
}
# t_wide: only the cold start needs it
set nowide [::avrin::bhv::read_folder [broken nowide blocks.txt {apply {{t} {regsub -line {^t_wide.*$} $t {}}}}]]
check folder_no_t_wide_step [expr {![catch {::avrin::bhv::loop_deck $nowide {mode step t0 1e-9 tstop 1e-9 band 0 m 8 thold 1e-9 vpre 0.3 record x.dat}}]}]
check folder_no_t_wide_cold [fails { ::avrin::bhv::loop_deck $nowide {mode coldstart t0 1e-9 tstop 1e-9 m 8 vvp x.vvp t_rst 1e-8 t_wr 3e-8 record x.dat} }]
check folder_missing_key [fails { ::avrin::bhv::read_folder [broken nokey blocks.txt {apply {{t} {regsub -line {^t_div.*$} $t {}}}}]} {*has no t_div*}]
check folder_garbled_number [fails { ::avrin::bhv::read_folder [broken garbled blocks.txt {string map {"r1 = 4000" "r1 = 4k0"}}]} {*r1 is not a finite number*}]
check folder_twice [fails { ::avrin::bhv::read_folder [broken twice blocks.txt {apply {{t} {return "$t\nvmid = 0.3\n"}}}]} {*vmid is given twice*}]
check folder_bad_header [fails { ::avrin::bhv::read_folder [broken header osc_curves.csv {string map {band,vctrl,f_hz,cvar_f band,vctrl,f,cvar_f}}]} {*header*}]
check folder_not_ascending [fails { ::avrin::bhv::read_folder [broken order osc_curves.csv {string map {"11,0.1752," "11,0.1400,"}}]} {*band 11 vctrl is not strictly ascending*}]
check folder_nan [fails { ::avrin::bhv::read_folder [broken nan pump_dc.csv {string map {1.0110e-04 nan}}]} {*not a finite number*}]
check folder_pump_short [fails { ::avrin::bhv::read_folder [broken short pump_dc.csv {apply {{t} {regsub -line {^0\.550,.*$} $t {}}}}]} {*covers*}]
set missing [file join $tmp nofile]
file mkdir $missing
file copy -force [file join $good blocks.txt] [file join $good osc_curves.csv] $missing
check folder_missing_file [fails { ::avrin::bhv::read_folder $missing} {*can't read*pump_dc.csv*}]

# pump_dc_m.csv: the pump at the run's M where the folder has it (M = 5 at twice the current here)
set pm [broken pump_m pump_dc.csv {apply {{t} {return $t}}}]
set fh [open [file join $pm pump_dc_m.csv] w]
puts $fh "m,vout,i_up,i_dn\n5,0.10,2.0e-4,2.0e-4\n5,0.60,2.0e-4,2.0e-4\n8,0.10,1.0e-4,1.0e-4\n8,0.60,1.0e-4,1.0e-4"
close $fh
set pmp [::avrin::bhv::read_folder $pm]
check pump_m_5 [near [lindex [dict get [::avrin::bhv::pump_at $pmp 5] iup] 0] 2.0e-4 1e-12]
check pump_m_7_falls_back [near [lindex [dict get [::avrin::bhv::pump_at $pmp 7] iup] 4] 1.0110e-4 1e-12]
check pump_m_deck [string match "*pwl(v(in), 0.1,0.0002,0.6,0.0002,0.7,0)*" [::avrin::bhv::loop_deck $pmp {mode step t0 1e-9 tstop 1e-9 band 0 m 5 thold 1e-9 vpre 0.3 record x.dat}]]
set fh [open [file join $pm pump_dc_m.csv] w]; puts $fh "m,vout,i_up,i_dn\n4,0.10,2.0e-4,2.0e-4\n4,0.60,2.0e-4,2.0e-4"; close $fh
check pump_m_bad_ratio [fails { ::avrin::bhv::read_folder $pm }]

# a band left out takes the nearest band's curve times the neighbours' ratio to the power of the distance
set q $p
dict unset q curves 15
set all [::avrin::bhv::all_bands $q]
set f14 [lindex [dict get $p curves 14 f] 0]; set f13 [::avrin::bhv::interp [dict get $p curves 13 v] [dict get $p curves 13 f] [lindex [dict get $p curves 14 v] 0]]
check band_extrapolated [near [lindex [dict get $all 15 f] 0] [expr {$f14 * $f14 / $f13}] 1]
check band_measured_kept [near [lindex [dict get $all 3 f] 2] [lindex [dict get $p curves 3 f] 2] 0]

# one band measured (the loop bench's subset): a step run in it has that band's curve alone; a step run in
# another band and the cold start (whose search needs every band) fail
set one $p
dict set one curves [dict create 11 [dict get $p curves 11]]
set deck11 [::avrin::bhv::loop_deck $one {mode step t0 1e-9 tstop 1e-9 band 11 m 8 thold 1e-9 vpre 0.3 record x.dat}]
check one_band_step [expr {[regexp -all {u\(0\.5-abs\(v\(bandv\)-} $deck11] == 2 && [string match "*v(bandv)-11)*" $deck11]}]
check one_band_other [fails { ::avrin::bhv::loop_deck $one {mode step t0 1e-9 tstop 1e-9 band 3 m 8 thold 1e-9 vpre 0.3 record x.dat} } {*band 3 has no measured curve*}]
check one_band_cold [fails { ::avrin::bhv::loop_deck $one {mode coldstart t0 1e-9 tstop 1e-9 m 8 vvp x.vvp t_rst 1e-8 t_wr 3e-8 record x.dat} } {*2 at least*}]

# vmid_iv.csv (optional): the deck's vmid is then the bias's port as measured, tied to vdd while en is low
set vi [broken vmid_iv pump_dc.csv {apply {{t} {return $t}}}]
set fh [open [file join $vi vmid_iv.csv] w]; puts $fh "v,i_out\n0.30,5.0e-05\n0.35,0.0\n0.40,-5.0e-05"; close $fh
set pvi [::avrin::bhv::read_folder $vi]
set dvi [::avrin::bhv::loop_deck $pvi {mode step t0 1e-9 tstop 1e-9 band 0 m 8 thold 1e-9 vpre 0.3 record x.dat}]
check vmid_iv_deck [expr {[string match "*bvmid 0 vmid I = * pwl(v(vmid), 0.3,5e-05,0.35,0,0.4,-5e-05)*" $dvi]
                          && [string match "*bvmoff vmid vdd I = *" $dvi] && ![string match "*bvmid vmid 0 V =*" $dvi]}]
check vmid_ideal_without [string match "*bvmid vmid 0 V = *" [::avrin::bhv::loop_deck $p {mode step t0 1e-9 tstop 1e-9 band 0 m 8 thold 1e-9 vpre 0.3 record x.dat}]]
set dclr [::avrin::bhv::loop_deck $p {mode step t0 1e-9 tstop 1e-9 band 0 m 8 thold 0.3e-9 tclr 5e-9 vpre 0.3 vc1 0.2995 record x.dat}]
check step_tclr_apart [expr {[string match "*\nvclr clr 0 pwl(0 0.7 4.984375e-9 0.7 5.01562*e-9 0)*" $dclr] && [string match "*\nxpfd ref fb clr up *" $dclr]}]
check step_tclr_before_hold [string match "*\nxpfd ref fb hold up *" [::avrin::bhv::loop_deck $p {mode step t0 1e-9 tstop 1e-9 band 0 m 8 thold 6e-9 tclr 5e-9 vpre 0.3 record x.dat}]]
check step_vc1 [string match "*.ic v(vctrl)=0.3 v(in)=0.3 v(n1)=0.2995*" $dclr]
set fh [open [file join $vi vmid_iv.csv] w]; puts $fh "v,i_out\n0.30,-5.0e-05\n0.35,0.0\n0.40,5.0e-05"; close $fh
check vmid_iv_rising [fails { ::avrin::bhv::read_folder $vi } {*does not fall*}]
set fh [open [file join $vi vmid_iv.csv] w]; puts $fh "v,i_out\n0.30,5.0e-05\n0.35,4.0e-05\n0.40,1.0e-05"; close $fh
check vmid_iv_no_zero [fails { ::avrin::bhv::read_folder $vi } {*cross zero*}]
set fh [open [file join $vi vmid_iv.csv] w]; puts $fh "v,i\n0.30,5.0e-05\n0.40,-5.0e-05"; close $fh
check vmid_iv_header [fails { ::avrin::bhv::read_folder $vi }]

# ---- the PFD's timing from the folder: t_pfd_dly 30 ps, t_pfd_rst 41 ps (bridge 1 ps, edge 10 ps) ----
lassign [::avrin::bhv::pfd_timing [dict get $p blocks]] tcq trst twide
check pfd_tcq [near $tcq 24e-12 1e-16]
check pfd_trst [near $trst 16e-12 1e-16]
check pfd_twide [near $twide 150e-12 1e-16]
check pfd_too_short [fails { ::avrin::bhv::pfd_timing [dict merge [dict get $p blocks] {t_pfd_rst 20e-12}] }]

# ---- the pump's switches and its reset charge in the deck ----
# the switches linear in up and dn over their edges (a pulse's charge its width at vdd/2 times the
# current, at any time step), the switching charge while both are on: min of the two
set dsw [::avrin::bhv::loop_deck $p {mode step t0 1e-9 tstop 1e-9 band 0 m 8 thold 1e-9 vpre 0.3 record x.dat}]
check pump_switch_linear [expr {[string match "*\nbup vdd in I = * * min(max(v(up)/0.7, 0), 1) * pwl(v(in), *" $dsw]
                               && [string match "*\nbdn in 0 I = * * min(max(v(dn)/0.7, 0), 1) * pwl(v(in), *" $dsw]}]
check pump_overlap_min [string match "*\nbqx vdd in I = * * min(min(max(v(up)/0.7, 0), 1), min(max(v(dn)/0.7, 0), 1)) * *" $dsw]
# q_x = q_rst - (i_up - i_dn)(v_q) t_pfd_rst: v_q vmid (0.347 V: i_up - i_dn = -0.1 uA) without q_rst_v,
# q_rst_v where given (0.15 V: -0.8 uA); q_rst 0.02 fC, t_pfd_rst 41 ps: 0.0241 fC or 0.0528 fC, that
# over 41 ps while both are on
proc bqx_amps {deck} {
    if {![regexp {\nbqx vdd in I = [^\n]* \* (\S+)\n} $deck -> a]} { return "none" }
    return $a
}
check pump_qx_at_vmid [near [bqx_amps $dsw] [expr {(2e-17 + 1e-7 * 41e-12) / 41e-12}] 1e-12]
set pqv $p
dict set pqv blocks q_rst_v 0.15
check pump_qx_at_q_rst_v [near [bqx_amps [::avrin::bhv::loop_deck $pqv {mode step t0 1e-9 tstop 1e-9 band 0 m 8 thold 1e-9 vpre 0.3 record x.dat}]] \
    [expr {(2e-17 + 8e-7 * 41e-12) / 41e-12}] 1e-12]

# ---- the model's settled phase error is its own charge balance, at the loop bench's 5 ps step ----
# Band 11 at its lock point (4 GHz on the folder's curve, 0.35980 V), q_rst -0.4 fC measured there
# (q_rst_v): a cycle's net charge i_up e + q_rst is zero at e* = 0.4 fC / i_up(0.3598 V) = +3.969 ps. The
# run starts at that balance (C1, C2, C3 at the lock point, the first divided edge e* after the first
# reference edge) and must stay there: its mean error over 60 .. 120 ns within 0.3 ps of e*. With the
# pump's switches as tanh(20 mV) steps (7c4bcf3's deck) this case settled at +4.48 ps, 0.51 ps off, at
# this step; a reset charge of the wrong sign or twice the size puts it 4 ps or more away.
set c11 [dict get $p curves 11]
set vl ""
foreach v0 [lrange [dict get $c11 v] 0 end-1] v1 [lrange [dict get $c11 v] 1 end] f0 [lrange [dict get $c11 f] 0 end-1] f1 [lrange [dict get $c11 f] 1 end] {
    if {$vl eq "" && $f0 <= 4e9 && $f1 > 4e9} { set vl [expr {$v0 + (4e9 - $f0) * ($v1 - $v0) / ($f1 - $f0)}] }
}
check balance_lock_point [near $vl 0.35980 1e-4]
set pb $p
dict set pb blocks q_rst -4e-16
dict set pb blocks q_rst_v $vl
# vmid there too, so that hold (high to 0.3 ns) pulls nothing off the filter's start
dict set pb blocks vmid $vl
set estar [expr {4e-16 / [::avrin::bhv::interp [dict get $p pump v] [dict get $p pump iup] $vl]}]
check balance_known [near $estar 3.969e-12 0.002e-12]
set bal ""
if {[catch {
    set r [::avrin::bhv::step_run $pb [file join $tmp balance] [dict create band 11 m 8 vpre $vl thold 0.3e-9 \
        tclr 5.18e-9 t_ref0 7.18e-9 e0 $estar tstop 124e-9]]
    set es {}
    foreach pr [dict get $r pairs] { if {[lindex $pr 0] > 60e-9} { lappend es [lindex $pr 1] } }
    set bal [expr {[tcl::mathop::+ {*}$es] / [llength $es]}]
    puts "balance: the model's mean error over [llength $es] cycles [format %+.3f [expr {$bal * 1e12}]] ps, its balance [format %+.3f [expr {$estar * 1e12}]] ps"
} msg]} { puts "balance: $msg" }
check balance_settled [expr {$bal ne "" && [near $bal $estar 0.3e-12]}]

# ---- reset to lock ----
# rst_n rises at 10 ns (crossing 0.35 V half way through 9.5 .. 10.5 ns), lock at 2.0 us
set t {0 9.5e-9 10.5e-9 1.0e-6 1.9995e-6 2.0005e-6 2.1e-6}
set rst {0 0 0.7 0.7 0.7 0.7 0.7}
set lock {0 0 0 0 0 0.7 0.7}
set zero {0 0 0 0 0 0 0}
set r [::avrin::bhv::reset_to_lock $t $rst $lock $zero 0.35]
check lock_state [expr {[dict get $r state] eq "locked"}]
check lock_time [near [dict get $r us] 1.99 1e-9]
# calibration failed before any lock
set r [::avrin::bhv::reset_to_lock $t $rst $zero {0 0 0 0 0.7 0.7 0.7} 0.35]
check calfail_state [expr {[dict get $r state] eq "calfail"}]
# neither
set r [::avrin::bhv::reset_to_lock $t $rst $zero $zero 0.35]
check none_state [expr {[dict get $r state] eq "none"}]
# lock first, then the flag of calibration failed (a later retune): locked, at lock's time
set r [::avrin::bhv::reset_to_lock $t $rst {0 0 0 0.7 0.7 0.7 0.7} {0 0 0 0 0 0.7 0.7} 0.35]
check lock_before_calfail [expr {[dict get $r state] eq "locked" && [near [dict get $r us] [expr {(10.5e-9 + 0.5 * (1.0e-6 - 10.5e-9) - 10e-9) * 1e6}] 1e-9]}]
check lock_no_reset [fails { ::avrin::bhv::reset_to_lock $t $zero $lock $zero 0.35 }]
check lock_garbled [fails { ::avrin::bhv::reset_to_lock $t $rst {0 0 0 0 x 0.7 0.7} $zero 0.35 }]

# ---- the worst cold start, in both orders; a run not locked fails ----
set runs [dict create 10 {state locked us 2.5} 12 {state locked us 3.1} 14 {state locked us 2.0}]
check worst_middle [expr {[::avrin::bhv::worst_lock $runs] eq {3.1 12}}]
set runs [dict create 10 {state locked us 3.1} 12 {state locked us 2.5} 14 {state locked us 2.0}]
check worst_first [expr {[::avrin::bhv::worst_lock $runs] eq {3.1 10}}]
set runs [dict create 10 {state locked us 2.0} 12 {state locked us 2.5} 14 {state locked us 3.1}]
check worst_last [expr {[::avrin::bhv::worst_lock $runs] eq {3.1 14}}]
check worst_calfail [fails { ::avrin::bhv::worst_lock [dict create 10 {state locked us 2.0} 12 {state calfail t_lock 1e-6}] }]
check worst_none [fails { ::avrin::bhv::worst_lock [dict create 10 {state none} 12 {state locked us 2.5}] }]
check worst_error [fails { ::avrin::bhv::worst_lock [dict create 10 {state error message x}] }]
check worst_empty [fails { ::avrin::bhv::worst_lock {} }]
check worst_garbled [fails { ::avrin::bhv::worst_lock [dict create 10 {state locked us abc}] }]

# ---- phase record: a reference at 4 ns from 1 ns, fb 300 ps late then 100 ps early ----
set times {}; set ref {}; set fb {}
for {set i 0} {$i <= 2000} {incr i} {
    set tt [expr {$i * 10e-12}]
    lappend times $tt
    lappend ref [expr {fmod($tt - 1e-9 + 8e-9, 4e-9) < 2e-9 && $tt >= 0.999e-9 ? 0.7 : 0}]
    set d [expr {$tt < 8e-9 ? 0.3e-9 : -0.1e-9}]
    lappend fb [expr {fmod($tt - 1e-9 - $d + 8e-9, 4e-9) < 2e-9 && $tt >= 1e-9 + $d - 1e-15 ? 0.7 : 0}]
}
set pr [::avrin::bhv::phase_record $times $ref $fb 0.35 4e-9]
check record_count [expr {[llength $pr] == 5}]
check record_first [near [lindex $pr 0 1] 0.3e-9 11e-12]
check record_sign_late_then_early [expr {[lindex $pr 3 1] < -0.09e-9 && [lindex $pr 3 1] > -0.11e-9}]
check record_no_fb [fails { ::avrin::bhv::phase_record $times $ref [lrepeat [llength $times] 0] 0.35 4e-9 }]

# ---- worst gap ----
set tr {{1e-9 300e-12} {5e-9 200e-12} {9e-9 100e-12} {13e-9 50e-12}}
set mo {{1e-9 300e-12} {5e-9 170e-12} {9e-9 110e-12} {13e-9 45e-12}}
set g [::avrin::bhv::response_gap $tr $mo 300e-12 4e-9]
check gap_value [near [dict get $g gap_s] 30e-12 1e-18]
check gap_pct [near [dict get $g pct] 10.0 1e-9]
check gap_at [near [dict get $g at_s] 5e-9 1e-18]
# both orders: the largest gap last, then first
set mo2 {{1e-9 300e-12} {5e-9 195e-12} {9e-9 110e-12} {13e-9 10e-12}}
set g [::avrin::bhv::response_gap $tr $mo2 300e-12 4e-9]
check gap_last [expr {[near [dict get $g gap_s] 40e-12 1e-18] && [near [dict get $g at_s] 13e-9 1e-18]}]
set mo3 {{1e-9 240e-12} {5e-9 195e-12} {9e-9 110e-12} {13e-9 45e-12}}
set g [::avrin::bhv::response_gap $tr $mo3 300e-12 4e-9]
check gap_first [expr {[near [dict get $g gap_s] 60e-12 1e-18] && [near [dict get $g at_s] 1e-9 1e-18]}]
# the sign of the step does not change the share; a gap of either sign counts
set g [::avrin::bhv::response_gap $tr $mo3 -300e-12 4e-9]
check gap_negative_step [near [dict get $g pct] 20.0 1e-9]
set g [::avrin::bhv::response_gap $mo3 $tr 300e-12 4e-9]
check gap_swapped [near [dict get $g gap_s] 60e-12 1e-18]
# the model's edges a little off the transistor's (jitter of the reference chain) still pair
set g [::avrin::bhv::response_gap $tr {{1.01e-9 300e-12} {5.02e-9 170e-12} {9e-9 110e-12} {12.99e-9 45e-12}} 300e-12 4e-9]
check gap_jitter [near [dict get $g gap_s] 30e-12 1e-18]
check gap_model_short [fails { ::avrin::bhv::response_gap $tr [lrange $mo 0 2] 300e-12 4e-9 }]
check gap_empty [fails { ::avrin::bhv::response_gap {} $mo 300e-12 4e-9 }]
check gap_garbled [fails { ::avrin::bhv::response_gap {{1e-9 300e-12} {5e-9 abc}} $mo 300e-12 4e-9 }]
check gap_zero_step [fails { ::avrin::bhv::response_gap $tr $mo 0 4e-9 }]
check gap_not_rising [fails { ::avrin::bhv::response_gap {{5e-9 1e-12} {1e-9 2e-12}} $mo 300e-12 4e-9 }]

# ---- the varactors' charge table: C integrated from vref, the end values going on beyond ----
# 100 fF constant over 0.1 .. 0.6 V from 0.3 V: -20 fC at 0.1, +30 fC at 0.6, -100 fC at -0.7, +110 fC at 1.4
lassign [::avrin::bhv::charge_table {0.1 0.35 0.6} {100e-15 100e-15 100e-15} 0.3 -0.7 1.4] qv qq
check charge_points [expr {$qv eq {-0.7 0.1 0.35 0.6 1.4}}]
check charge_const [expr {[near [lindex $qq 1] -20e-15 1e-20] && [near [lindex $qq 3] 30e-15 1e-20]
                          && [near [lindex $qq 0] -100e-15 1e-20] && [near [lindex $qq 4] 110e-15 1e-20]}]
# C rising 100 to 200 fF from 0.1 to 0.6 V, from 0.1 V: 75 fC at 0.6 (a sign or a factor of 2 shows)
lassign [::avrin::bhv::charge_table {0.1 0.6} {100e-15 200e-15} 0.1 -0.7 1.4] qv qq
check charge_linear [expr {[near [lindex $qq 1] 0 1e-21] && [near [lindex $qq 2] 75e-15 1e-20]}]
# the same table falling 200 to 100 fF: 75 fC too, and 200 fF on below the table (-0.8 V * 200 fF)
lassign [::avrin::bhv::charge_table {0.1 0.6} {200e-15 100e-15} 0.1 -0.7 1.4] qv qq
check charge_linear_falling [expr {[near [lindex $qq 2] 75e-15 1e-20] && [near [lindex $qq 0] -160e-15 1e-20]}]
check charge_descending [fails { ::avrin::bhv::charge_table {0.6 0.1} {1e-13 1e-13} 0.3 -0.7 1.4 }]
check charge_lengths [fails { ::avrin::bhv::charge_table {0.1 0.6} {1e-13} 0.3 -0.7 1.4 }]
check charge_not_beyond [fails { ::avrin::bhv::charge_table {0.1 0.6} {1e-13 1e-13} 0.3 0.2 1.4 }]

# ---- the deck's tuning curves in ngspice: the band pins select the band's pwl() of f and C ----
# The cold start deck's band, f and charge lines alone (it holds every band), at band 11 (1011) and 4 (0100),
# three control voltages each.
set deck [::avrin::bhv::loop_deck $p {mode coldstart t0 1e-9 tstop 1e-9 m 8 vvp x.vvp t_rst 1e-8 t_wr 3e-8 record x.dat}]
set lines {}; set keep 0
foreach line [split $deck \n] {
    if {[regexp {^(bband|bf|bq) } $line]} { set keep 1 } elseif {![string match "+*" $line]} { set keep 0 }
    if {$keep} { lappend lines $line }
}
set ctl {}
set want {}
foreach band {11 4} {
    foreach v {0.2 0.3471 0.5} {
        foreach i {0 1 2 3} { lappend ctl "alter vb$i dc=[expr {(($band >> $i) & 1) ? 0.7 : 0}]" }
        lappend ctl "alter vctl dc=$v" "op" "print v(fsel) v(qsel)"
        lassign [::avrin::bhv::charge_table [dict get $p curves $band v] [dict get $p curves $band c] \
            [dict get $p blocks vmid] -0.7 1.4] qv qq
        lappend want [::avrin::bhv::interp [dict get $p curves $band v] [dict get $p curves $band f] $v] \
            [::avrin::bhv::interp $qv $qq $v]
    }
}
file mkdir [file join $tmp curves]
set fh [open [file join $tmp curves curves.sp] w]
puts $fh [join [list "* tuning-curve lines of the loop deck" "vctl vctrl 0 0.3" "vb0 b0 0 0" "vb1 b1 0 0" "vb2 b2 0 0" "vb3 b3 0 0" \
    {*}$lines ".control" {*}$ctl ".endc" ".end"] \n]
close $fh
set got {}
if {![catch {exec ngspice -b [file join $tmp curves curves.sp] 2>@1} log]} {
    foreach {- f} [regexp -all -inline {v\(fsel\) = (\S+)} $log] {- c} [regexp -all -inline {v\(qsel\) = (\S+)} $log] {
        lappend got [expr {$f * 1e9}] [expr {$c * 1e-15}]
    }
}
check curves_count [expr {[llength $got] == [llength $want]}]
set ok [expr {[llength $got] == [llength $want]}]
foreach g $got w $want { if {$g eq "" || abs($g - $w) > 1e-5 * abs($w) + 1e-21} { set ok 0 } }
if {!$ok} { puts "curves: got $got; wanted $want" }
check curves_values $ok
# the bands differ (a swapped bit order would give another band's numbers)
check curves_bands_differ [expr {abs([lindex $want 0] - [lindex $want 6]) > 0.5e9}]

# ---- the n1 hold switch in the deck, and the folder's r_hold_n1 ----
check deck_n1_switch [string match "*\nbhold_n n1 vmid I = (v(n1) - v(vmid)) / 300.0 * 0.5*(1+tanh((v(hold)-*" [::avrin::bhv::loop_deck $p {mode step t0 1e-9 tstop 1e-9 band 0 m 8 thold 1e-9 vpre 0.3 record x.dat}]]
check folder_no_r_hold_n1 [fails { ::avrin::bhv::read_folder [broken non1 blocks.txt {apply {{t} {regsub -line {^r_hold_n1.*$} $t {}}}}]} {*has no r_hold_n1*}]
check folder_r_hold_n1_zero [fails { ::avrin::bhv::read_folder [broken n1zero blocks.txt {string map {"r_hold_n1 = 300" "r_hold_n1 = 0"}}]} {*r_hold_n1 must be positive*}]

# ---- the preset when the search starts: preset_at_search, preset_worst, vmid_settled ----
# en rises through 0.35 V at 100 ns (a 0 to 0.7 V ramp from 90 to 110 ns); vctrl falls linearly from
# 0.7 V at 0 to 0.3 V at 2 us, n1 from 0.7 V to 0.3 V at 1 us and stays; the search 1.024 us after en
# (1.124 us): vctrl at 0.7 - 0.4 x 1.124 / 2 = 0.4752 V, 125.2 mV above a settled 0.35 V; n1 at 0.3 V,
# -50 mV (vctrl and n1 swapped, or the wait not added to en's edge, would give other numbers)
set pt {0 90e-9 110e-9 1e-6 2e-6}
set pen {0 0 0.7 0.7 0.7}
set pvc {0.7 0.682 0.678 0.5 0.3}
set pn1 {0.7 0.664 0.656 0.3 0.3}
set pr [::avrin::bhv::preset_at_search $pt $pen $pvc $pn1 0.35 0.35 1.024e-6]
check preset_t_en [near [dict get $pr t_en] 100e-9 1e-15]
check preset_t_search [near [dict get $pr t_search] 1.124e-6 1e-15]
check preset_vctrl [near [dict get $pr vctrl_mv] 125.2 1e-6]
check preset_n1 [near [dict get $pr n1_mv] -50 1e-6]
check preset_no_en [fails { ::avrin::bhv::preset_at_search $pt {0 0 0 0 0} $pvc $pn1 0.35 0.35 1.024e-6 }]
check preset_past_end [fails { ::avrin::bhv::preset_at_search $pt $pen $pvc $pn1 0.35 0.35 2e-6 } {*past the record's end*}]
check preset_wait_zero [fails { ::avrin::bhv::preset_at_search $pt $pen $pvc $pn1 0.35 0.35 0 } {*not positive*}]
check preset_garbled [fails { ::avrin::bhv::preset_at_search $pt $pen {0.7 0.682 0.678 x 0.3} $pn1 0.35 0.35 1.024e-6 }]
# the farthest from 0, signed, in either order of the runs
set ra [dict create 10 [dict create preset [dict create vctrl_mv 0.5 n1_mv 0.1]] 12 [dict create preset [dict create vctrl_mv -0.8 n1_mv 0.05]]]
set rb [dict create 12 [dict get $ra 12] 10 [dict get $ra 10]]
check preset_worst_ab [expr {[::avrin::bhv::preset_worst $ra vctrl_mv] eq {-0.8 12}}]
check preset_worst_ba [expr {[::avrin::bhv::preset_worst $rb vctrl_mv] eq {-0.8 12}}]
check preset_worst_n1 [expr {[::avrin::bhv::preset_worst $rb n1_mv] eq {0.1 10}}]
check preset_worst_missing [fails { ::avrin::bhv::preset_worst [dict create 10 [dict create band 3]] vctrl_mv } {*no preset*}]
check preset_worst_empty [fails { ::avrin::bhv::preset_worst {} vctrl_mv }]
check preset_worst_garbled [fails { ::avrin::bhv::preset_worst [dict create 10 [dict create preset [dict create vctrl_mv 0.5x]]] vctrl_mv }]
# the settled vmid: the port's zero current, 10 uA at 0.34 V to -30 uA at 0.36 V: 0.345 V; the folder's
# vmid where it has no port
check vmid_settled_port [near [::avrin::bhv::vmid_settled [dict create vmid_iv [dict create v {0.3 0.34 0.36 0.4} i {50e-6 10e-6 -30e-6 -70e-6}]]] 0.345 1e-12]
check vmid_settled_ideal [near [::avrin::bhv::vmid_settled $p] 0.347 1e-12]
check bias_wait [near [::avrin::bhv::bias_wait_s] [expr {[dict get [::avrin::fixture::read_params [file join $root rtl avrin_params.svh]] BIAS_WAIT] * 4e-9}] 1e-15]

# ---- the cold start's limit by count: a run that reaches it fails, saying so ----
# (N = 16 on the test folder with the limit at 3000 time points, about 60 ns of the 3 us to lock)
set keep_points $::avrin::bhv::cold_points
set ::avrin::bhv::cold_points 3000
set lim [catch {::avrin::bhv::coldstart_all $good {16} [file join $tmp cold_limit]} limmsg]
set ::avrin::bhv::cold_points $keep_points
check cold_points_limit [expr {$lim == 1 && [string match "*limit of 3000 time points*" $limmsg]}]

# ---- the oscillator's unwrapped phase in ngspice: fb's edges within 0.5 ps of the known ones over 4 us ----
set osdi [file join $root build model bhv_osc.osdi]
check osc_osdi_built [file exists $osdi]
file mkdir [file join $tmp osc]
set fh [open [file join $tmp osc .spiceinit] w]; puts $fh "set num_threads=1"; close $fh
foreach {name v0 v1} {constant 0.2 0.2 ramp 0.2 0.5} {
    set rec [file join $tmp osc $name.dat]
    set deck [file join $tmp osc $name.sp]
    set fh [open $deck w]; puts $fh [::avrin::bhv::osc_check_deck $v0 $v1 4e-6 60e-12 0.3 $rec]; close $fh
    set ok 0
    if {![catch {
        set here0 [pwd]; cd [file join $tmp osc]
        ::avrin::ng::run $deck [file join $tmp osc $name.log]
        cd $here0
        set w [::avrin::meas::read_wrdata $rec]
        set e [::avrin::meas::edges [dict get $w time] [dict get $w v(fb)] 0.35 rise]
        set x [::avrin::bhv::osc_check_edges $v0 $v1 4e-6 60e-12 0.3]
        set worst 0
        if {[llength $e] == [llength $x]} {
            foreach a $e b $x { set worst [expr {max($worst, abs($a - $b))}] }
            set ok [expr {$worst < 0.5e-12}]
        }
        puts "osc $name: [llength $e] edges ([llength $x] expected), worst [format %.3g [expr {$worst * 1e12}]] ps"
    } msg]} {} else { puts "osc $name: $msg" }
    check osc_$name $ok
}
# the known edges themselves: constant 4.0 GHz / 16, phi0 0.3, t_div 60 ps: t_k = (k - 0.3) 4 ns + 60 ps
set x [::avrin::bhv::osc_check_edges 0.2 0.2 4e-6 60e-12 0.3]
check osc_known_first [near [lindex $x 0] [expr {0.7 * 4e-9 + 60e-12}] 1e-18]
check osc_known_tenth [near [lindex $x 9] [expr {9.7 * 4e-9 + 60e-12}] 1e-17]

# ---- the cold starts' pool: every run ends with its rc and times, a run's own exit is kept in rc ----
set cjobs {}
foreach {n code} {10 0 12 3 14 0} {
    set d [file join $tmp cold_pool_$n]; file mkdir $d
    lappend cjobs [::avrin::bhv::cold_job $n $d [list sh -c "echo run$n; exit $code"]]
}
::avrin::bhv::cold_wait $cjobs
set rcs {}
foreach n {10 12 14} {
    set fh [open [file join $tmp cold_pool_$n rc]]; lappend rcs [string trim [read $fh]]; close $fh
}
check cold_pool_every_rc [expr {$rcs eq {0 3 0}}]
set fh [open [file join $tmp cold_pool_12 cold.log]]; set clog [string trim [read $fh]]; close $fh
check cold_pool_output_in_log [expr {$clog eq "run12"}]
check cold_pool_times_read [expr {[::avrin::bhv::cold_cpu [file join $tmp cold_pool_14] none] ne "none"}]
check cold_pool_bad_folder_fails [catch {::avrin::bhv::cold_wait [list [::avrin::bhv::cold_job 16 [file join $tmp no_such_dir] {true}]]}]

file delete -force $tmp
puts "$passed passed, $failed failed"
