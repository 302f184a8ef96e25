# A unit bench's run folder, as `make unit` lays it: build/unit/NAME-CORNER/ (or the folder named) with
# corner.spice (scripts/corner_header.py: the corner's models, temperature, vdd, rscale, cscale and
# cwire) and the .spiceinit that ngspice reads in the folder it runs in (one thread, the kit's
# BSIM-CMG OSDI under PDK_ROOT, /opt/pdk unless set). Used by the unit benches' Tcl runners
# (benches/unit/unit_form.tcl, cp_mform.tcl, power_blocks.tcl).
namespace eval ::avrin::unit {}

# folder ROOT DIR CORNER WIRE -> DIR, made and laid
proc ::avrin::unit::folder {root dir corner wire} {
    file mkdir $dir
    set fh [open [file join $dir corner.spice] w]
    puts $fh [exec python3 [file join $root scripts corner_header.py] $corner $wire]
    close $fh
    set pdk [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set fh [open [file join $dir .spiceinit] w]
    puts $fh "set num_threads=1\nset ng_nomodcheck\nosdi $pdk/asap7/models/osdi/bsimcmg.osdi"
    close $fh
    return $dir
}
