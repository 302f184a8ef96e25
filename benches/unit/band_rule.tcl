# The logic's band-rule numbers for a unit deck: reads rtl/avrin_params.svh with the loop bench's own
# reader (benches/lib/fixture.tcl, ::avrin::fixture::read_params, which refuses a missing file, an
# unparsed localparam line or a missing or non-positive rule number) and writes them as an ngspice
# control file of `let` lines, which the deck sources (benches/unit/vco_lock_op.sp).
# Usage: tclsh benches/unit/band_rule.tcl ROOT OUTFILE ?PARAMS? (PARAMS: ROOT/rtl/avrin_params.svh unless
# given; tests give their own). On any refusal it writes nothing, removes OUTFILE and exits 1.
if {[llength $argv] < 2 || [llength $argv] > 3} { puts stderr "usage: tclsh band_rule.tcl ROOT OUTFILE ?PARAMS?"; exit 1 }
lassign $argv root out pfile
if {$pfile eq ""} { set pfile [file join $root rtl avrin_params.svh] }
if {[catch {
    source [file join $root benches lib fixture.tcl]
    set params [::avrin::fixture::read_params $pfile]
    set lines [list "* the logic's band-rule numbers, from [file tail $pfile] (written by benches/unit/band_rule.tcl)" .control]
    foreach name {SEARCH_WINDOW BAND_DOWN_PCT BAND_UP_PCT BAND_REACH_DOWN_PCT BAND_REACH_UP_PCT} {
        lappend lines "let [string tolower $name] = [dict get $params $name]"
    }
    lappend lines .endc .end
    set fh [open $out w]; puts $fh [join $lines \n]; close $fh
} msg]} { puts stderr "band_rule.tcl: $msg"; file delete $out; exit 1 }
