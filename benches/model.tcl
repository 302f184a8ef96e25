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
# Figures: bw_mhz, bw_min_mhz, bw_max_mhz, peaking_db (model), cpu_s (this bench's CPU time with its
# ngspice runs and the Python). A failed run or calculation ends the bench with a non-zero exit.
set root [file normalize [file join [file dirname [info script]] ..]]
foreach lib {ngspice measure fixture vco_ramp model_blocks} { source [file join $root benches lib $lib.tcl] }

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
# (not built yet: its runs go here, on the same parameter folder; coldstart_us is not printed)

# ---- 4. random jitter (rj_ps, an estimate, tt only): the ring's ISF, .noise, the noise budget ----
# (not built yet: its runs and model/ budget go here; rj_ps is not printed)

# CPU time: this process and the runs it waited for.
puts [format "cpu_s = %.1f" [::avrin::ng::cpu_s]]
