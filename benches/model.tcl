#!/usr/bin/env tclsh
# The model bench: the blocks measured at this corner, then the model on what they gave.
#
# It runs under the sign-off (signoff sim signoff/avrin.toml model --corner tt), which gives the corner's
# header (models, temperature, vdd, rscale, cscale, cwire) and the cells' netlists. The parts:
#   1. Block runs (benches/lib/model_blocks.tcl, transistors, two ngspice runs at a time): the
#      oscillator's tuning curve and the capacitance on vctrl in every band that can hold N x 250 MHz,
#      the pushing of the band used at 4 GHz, the pump's DC currents, the PFD's delay, reset pulse,
#      reset charge and wide threshold, the divider's delay, vmid, and the loop filter as built. They
#      write the model's parameter folder, $SIGNOFF_DIR/params (blocks.txt, osc_curves.csv, pump_dc.csv).
#   2. The small-signal figures (model/small_signal.py on that folder; model): bw_mhz at N = 16 in the
#      band the logic's search picks, bw_min_mhz, bw_max_mhz and peaking_db over N = 10..18 and every band
#      that holds N x 250 MHz, each case at the gain where its band holds it; the worst cases and a table
#      of every case.
#   3. Cold start (model): the behavioural loop on that folder with avrin_ctrl in d_cosim, from reset to
#      the lock flag at N = 10, 12, 14, 16, 18, side by side (benches/lib/bhv_loop.tcl).
#   4. Jitter: at tt the random-jitter estimate (benches/lib/noise.tcl: the ring's ISF from charge kicks
#      and .noise at its bias points on the transistors, the other blocks' .noise, combined through the
#      model's closed loop by model/noise_budget.py); at every corner the deterministic jitter from the
#      measured pushing and the loop's transfer.
# Figures: bw_mhz, bw_min_mhz, bw_max_mhz, peaking_db, coldstart_us, preset_search_vctrl_mv and
# preset_search_n1_mv (the farthest, over N, of vctrl and C1's node from the settled vmid when the band
# search starts: figures, no row), dj_ps (model), rj_ps (tt; model, an estimate), cpu_s (this bench's
# CPU time with its ngspice runs, the cold starts' and the Python). A failed run or calculation ends the
# bench with a non-zero exit.
set root [file normalize [file join [file dirname [info script]] ..]]
foreach lib {ngspice measure fixture vco_ramp model_blocks bhv_loop noise} { source [file join $root benches lib $lib.tcl] }

set corner [::avrin::ng::env]
set dir    [dict get $corner dir]
file mkdir $dir
set folder [file join $dir params]

# ---- 1. the block runs, into the parameter folder ----
if {[catch {::avrin::mblocks::measure_all $root $corner $folder} blocks]} {
    puts stderr "model bench: $blocks"
    exit 1
}
puts "note: model parameters measured at [dict get $corner corner] (transistors, $::avrin::mblocks::runs block runs) in $folder"
set parts {}
dict for {kind s} $::avrin::mblocks::cpu { lappend parts [format "%s %.1f" $kind $s] }
puts "note: the block runs' CPU seconds: [join $parts {, }]"

# ---- 2. the small-signal figures (model) ----
if {[catch {exec python3 [file join $root model small_signal.py] $folder 2>@1} out]} {
    puts $out
    puts stderr "model bench: model/small_signal.py failed"
    exit 1
}
puts $out

# ---- 3. cold start (coldstart_us): the behavioural loop with the logic in d_cosim, N = 10..18 ----
# benches/lib/bhv_loop.tcl: the Verilog-A oscillator (the divided clock's phase) and filter, the PFD,
# pump and divider with the folder's numbers, avrin_ctrl in d_cosim (Icarus), the ratio written through
# its registers, from reset to the lock flag; one run an N, the five side by side. Any run that fails,
# does not lock or ends in calibration failed is an error. Their CPU time is added to cpu_s below (the
# runs go in the background, so the shell's own count does not hold them).
set extra_cpu 0.0
if {[catch {::avrin::bhv::coldstart_all $folder {10 12 14 16 18} [file join $dir cold]} cs]} {
    puts stderr "model bench: cold start: $cs"
    exit 1
}
puts [format "coldstart_us = %.4f" [dict get $cs coldstart_us]]
set parts {}
foreach n {10 12 14 16 18} {
    set r [dict get $cs runs $n]
    lappend parts [format "N %d: %.3f us, band %s" $n [dict get $r us] [dict get $r band]]
    if {[string is double -strict [dict get $r cpu_s]]} { set extra_cpu [expr {$extra_cpu + [dict get $r cpu_s]}] }
}
puts "note: cold start (model: the behavioural loop on this folder with the logic in d_cosim), reset to lock: [join $parts {; }]; worst N [dict get $cs worst_n]"
# The filter's preset when the search starts (en rising + BIAS_WAIT): vctrl and C1's node n1 against the
# model's settled vmid, each N's and the farthest from it (figures, not rows)
set parts {}
foreach n {10 12 14 16 18} {
    set pr [dict get $cs runs $n preset]
    lappend parts [format "N %d: vctrl %+.4f mV, n1 %+.4f mV at %.3f us" $n [dict get $pr vctrl_mv] [dict get $pr n1_mv] [expr {[dict get $pr t_search] * 1e6}]]
}
foreach key {vctrl_mv n1_mv} name {preset_search_vctrl_mv preset_search_n1_mv} {
    lassign [::avrin::bhv::preset_worst [dict get $cs runs] $key] v vn
    puts [format "%s = %.5f" $name $v]
}
puts "note: the filter's preset when the band search starts (en rising + BIAS_WAIT, [format %.3f [expr {[dict get $cs bias_wait_s] * 1e6}]] us), against the model's settled vmid [format %.5f [dict get $cs vmid_set]] V: [join $parts {; }]"
set search_band [expr {int([dict get [::avrin::bhv::read_folder $folder] blocks search_band])}]
set cold_band [dict get $cs runs 16 band]
puts "note: at N = 16 the logic in the cold start locked in band $cold_band; bw_mhz is taken in band $search_band, the band the logic's rule picks on the measured curves at vmid (benches/lib/fixture.tcl)[expr {$cold_band == $search_band ? {: the same} : {: NOT the same}}]"

# ---- 4. jitter: random (rj_ps, an estimate, tt only) and deterministic (dj_ps, every corner) ----
# benches/lib/noise.tcl: the ring's ISF from charge kicks in one transient, .noise of the ring frozen at
# its cycle's bias points, of the pump, of the bias's vbn and of a kit inverter (the reference and divider
# edges), combined through the closed loop by model/noise_budget.py; dj_ps from the pushing and 1 - H.
# The specification bounds random jitter at the typical corner only; the deterministic jitter (a stretch
# row) is printed at every corner from the folder alone.
if {[dict get $corner corner] eq "tt"} {
    if {[catch {::avrin::noise::rj $corner $folder [file join $dir noise]} nz]} {
        puts stderr "model bench: random jitter: $nz"
        exit 1
    }
    puts [dict get $nz report]
} else {
    if {[catch {exec python3 [file join $root model noise_budget.py] --dj $folder 2>@1} out]} {
        puts $out
        puts stderr "model bench: model/noise_budget.py --dj failed"
        exit 1
    }
    puts $out
}

# CPU time: this process and the runs it waited for.
puts [format "cpu_s = %.1f" [expr {[::avrin::ng::cpu_s] + $extra_cpu}]]
