# The oscillator fixture shared by the benches: the vco with its bias, both out_buffers and the divider,
# its control voltage held by a source referenced to vdd (the loop filter's rail), band and ratio pins
# driven from the rails through resistors. It serves the loop bench's band search and preset, as the logic's band search
# serves the PLL.
namespace eval ::avrin::fixture {
    # Blocks that stand as their behavioural models (model/bhv_NAME.sp) in place of the transistors: the
    # swap of the design flow (AVRIN_BHV="pfd charge_pump ..."), never in a sign-off run, which leaves it empty.
    variable bhv {}
    if {[info exists ::env(AVRIN_BHV)]} { set bhv $::env(AVRIN_BHV) }
    variable blocks {pfd charge_pump loop_filter vco out_buffer divider bias_cgm}
    foreach name $bhv {
        if {$name ni $blocks} { error "AVRIN_BHV names $name; the blocks are: $blocks" }
    }
}

# The subcircuit that stands for block NAME: the transistor one, or its behavioural model.
proc ::avrin::fixture::block {name} {
    variable bhv
    return [expr {$name in $bhv ? "bhv_$name" : $name}]
}

# The lines that bring in the behavioural models in use, and the .control line that loads the compiled
# oscillator model (pre_osdi must come before the circuit is parsed).
proc ::avrin::fixture::model_includes {} {
    global root
    variable bhv
    set lines {}
    # The hand-written levels, where they are not replaced.
    foreach name {vco divider} { if {$name ni $bhv} { lappend lines ".include $root/spice/$name.spice" } }
    foreach name $bhv { lappend lines ".include $root/model/bhv_$name.sp" }
    return $lines
}
proc ::avrin::fixture::model_control {} {
    global root
    variable bhv
    return [expr {"vco" in $bhv ? [list "pre_osdi $root/build/model/bhv_vco.osdi"] : {}}]
}

# The pll subcircuit with the behavioural blocks in place, as text; spice/pll.spice itself when none.
proc ::avrin::fixture::pll_text {} {
    global root
    variable bhv
    set fh [open [file join $root spice pll.spice]]; set text [read $fh]; close $fh
    if {$bhv eq ""} { return $text }
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^(x\S+\s.*\s)(\S+)\s*$} $line -> head model] && $model in $bhv} { set line "${head}bhv_$model" }
        lappend out $line
    }
    return [join $out \n]
}

# Bits of CODE, least significant first, as a list of WIDTH 0/1 values.
proc ::avrin::fixture::code_bits {code width} {
    if {![string is integer -strict $code] || $code < 0 || $code >= (1 << $width)} { error "code $code does not fit in $width bits" }
    set bits {}
    for {set i 0} {$i < $width} {incr i} { lappend bits [expr {($code >> $i) & 1}] }
    return $bits
}

# A static input held at a rail through 1 kOhm, as a logic output holds it. (Kit tie cells are latches of
# two states, and ngspice's operating point of a deck full of them failed; see docs/failures.)
proc ::avrin::fixture::tie {name bit supply} {
    return [expr {$bit ? "rtie_$name $supply $name 1k" : "rtie_$name $name 0 1k"}]
}

# A deck that runs the oscillator in BAND at control VCTRL (absolute, at nominal vdd; held vdd - VCTRL
# below vdd) and prints f_hz, the frequency at the divider's out_buffer over the 16 cycles from the 4th
# rising edge after 3 ns (enough at 1.8 GHz within the 18 ns run; 0.1 ps of crossing error is 3e-5).
proc ::avrin::fixture::oscillator_deck {corner band vctrl} {
    global root
    set lines [list "* Avrin oscillator fixture at [dict get $corner corner], band $band, vctrl $vctrl" \
        ".include [dict get $corner header]" ".include [dict get $corner netlist]" \
        {*}[model_includes] \
        ".options method=trap" "vsup vdd 0 {vdd}" "vtie vdd_b 0 {vdd}" \
        "* vctrl held to vdd, as the loop filter's capacitors hold it" \
        "vctl vdd vctrl {vdd-$vctrl}" \
        [tie en 1 vdd_b] "xbias en vbn vbp vmid vdd 0 [block bias_cgm]"]
    foreach name {b0 b1 b2 b3} bit [code_bits $band 4] { lappend lines [tie $name $bit vdd_b] }
    foreach name {m0 m1 m2 m3} bit [code_bits 8 4] { lappend lines [tie $name $bit vdd_b] }
    lappend lines "xvco vctrl b0 b1 b2 b3 vbn outp outn vdd 0 [block vco]" \
        "xbo outp outn clk_out vbn vdd 0 [block out_buffer]" "xbd outp outn divclk vbn vdd 0 [block out_buffer]" \
        "xdiv divclk m0 m1 m2 m3 fb vdd 0 [block divider]" \
        "xroot 0 vdd_b clk_out root BUFx12f_ASAP7_75t_R" "croot root 0 {20f*cscale}" \
        "cw1 vbn 0 {cwire}" "cw2 vbp 0 {cwire}" "cw3 vmid 0 {cwire}" "cw4 outp 0 {cwire}" "cw5 outn 0 {cwire}" \
        "cw6 clk_out 0 {cwire}" "cw7 divclk 0 {cwire}" "cw8 fb 0 {cwire}" "cw9 root 0 {cwire}" "cw10 vctrl 0 {cwire}" \
        ".ic v(outp)={vdd} v(outn)={vdd-0.3}" [divider_ic xdiv 8] \
        ".tran 1p 18n 0 2p" \
        ".meas tran t_a when v(divclk)={vdd/2} rise=4 from=3n" \
        ".meas tran t_b when v(divclk)={vdd/2} rise=20 from=3n" \
        ".meas tran f_hz param='16/(t_b-t_a)'" ".control" {*}[model_control] "run" ".endc" ".end"
    return [join $lines \n]
}

proc ::avrin::fixture::frequency {corner band vctrl} {
    set dir [dict get $corner dir]
    set name [format "osc_b%02d_%s" $band [string map {. p - m} [format %.3f $vctrl]]]
    set deck [file join $dir $name.sp]
    set fh [open $deck w]; puts $fh [oscillator_deck $corner $band $vctrl]; close $fh
    set figures [::avrin::ng::run $deck [file join $dir $name.log]]
    if {![dict exists $figures f_hz]} { error "the fixture printed no f_hz for band $band" }
    return [dict get $figures f_hz]
}

# Binary search of the band, as the logic's band search: the frequency rises with the code. Returns
# {band B f_hz F}: of the codes tried, the one whose frequency at VCTRL lies nearest FTARGET.
proc ::avrin::fixture::band_search {corner ftarget vctrl} {
    set code 8
    set tried {}
    for {set step 4} {$step >= 1} {set step [expr {$step / 2}]} {
        set f [frequency $corner $code $vctrl]
        dict set tried $code $f
        set code [expr {$f < $ftarget ? $code + $step : $code - $step}]
    }
    if {![dict exists $tried $code]} { dict set tried $code [frequency $corner $code $vctrl] }
    set best ""
    dict for {code f} $tried {
        if {$best eq "" || abs($f - $ftarget) < abs([dict get $tried $best] - $ftarget)} { set best $code }
    }
    return [dict create band $best f_hz [dict get $tried $best]]
}

# The control voltage for FTARGET in BAND, interpolated between two fixture runs 0.1 V either side of
# mid control, and held within the control range.
proc ::avrin::fixture::preset_vctrl {corner band ftarget} {
    set vdd [dict get $corner vdd]
    set va [expr {$vdd / 2 - 0.1}]
    set vb [expr {$vdd / 2 + 0.1}]
    set fa [frequency $corner $band $va]
    set fb [frequency $corner $band $vb]
    if {$fb <= $fa} { error "band $band: the frequency does not rise with vctrl ($fa Hz at $va V, $fb Hz at $vb V)" }
    set v [expr {$va + ($ftarget - $fa) * ($vb - $va) / ($fb - $fa)}]
    return [expr {min(max($v, 0.15), $vdd - 0.15)}]
}

# The delay from the reference source's edge to the PFD's ref input through the source resistance and
# the two kit buffers of the loop bench, the PFD itself as the load. RSRC and EDGE are the loop bench's.
proc ::avrin::fixture::reference_path_delay {corner} {
    global RSRC EDGE
    set dir [dict get $corner dir]
    set lines [list "* Avrin reference path delay at [dict get $corner corner]" \
        ".include [dict get $corner header]" ".include [dict get $corner netlist]" ".options method=trap" \
        "vsup vdd 0 {vdd}" \
        "vref ref_src 0 PWL(0 0 [expr {1e-9 - $EDGE / 1.6}] 0 [expr {1e-9 + $EDGE / 1.6}] {vdd})" \
        "rref ref_src ref_a $RSRC" \
        "xrefb1 0 vdd ref_a ref_b BUFx2_ASAP7_75t_R" "xrefb2 0 vdd ref_b ref BUFx4_ASAP7_75t_R" \
        "cw_ref_a ref_a 0 {cwire}" "cw_ref_b ref_b 0 {cwire}" "cw_ref ref 0 {cwire}" \
        {*}[model_includes] [tie fb 0 vdd] "xpfd ref fb up upb dn dnb wide vdd 0 [block pfd]" \
        ".tran 1p 2n 0 1p" \
        ".meas tran t_src when v(ref_src)={vdd/2} rise=1" \
        ".meas tran t_ref when v(ref)={vdd/2} rise=1" \
        ".meas tran path_s param='t_ref-t_src'" ".control" {*}[model_control] "run" ".endc" ".end"]
    set deck [file join $dir refpath.sp]
    set fh [open $deck w]; puts $fh [join $lines \n]; close $fh
    set figures [::avrin::ng::run $deck [file join $dir refpath.log]]
    return [dict get $figures path_s]
}

# Initial conditions that put the loop filter's capacitors at the control voltage V, as the logic's hold
# leaves them: C1 (node n1 behind R1), C2 (the pump's output, icp) and C3 (vctrl). PATH is the filter's
# instance, e.g. xpll.xlf, whose level above names the pump's output icp.
proc ::avrin::fixture::loop_filter_ic {path v} {
    set above [join [lrange [split $path .] 0 end-1] .]
    set nodes [list "$above.vctrl" "$above.icp" "$path.n1"]
    set parts {}
    foreach node $nodes { lappend parts "v($node)=$v" }
    return ".ic [join $parts { }]"
}

# Initial conditions that give the divider's counter a definite state, STATE (its four flip-flops and
# their master latches). The TSPC stage's dynamic nodes and the counter's latches leave the operating
# point with many solutions, and ngspice's operating point then fails; a set state gives it one (see
# docs/failures/divider-op.md). PATH is the divider's instance, e.g. xpll.xdiv; its counter is x2.
proc ::avrin::fixture::divider_ic {path state} {
    if {[block divider] ne "divider"} { return "" }
    set parts {}
    foreach bit [code_bits $state 4] i {0 1 2 3} {
        set hi [expr {$bit ? "{vdd}" : "0"}]
        set lo [expr {$bit ? "0" : "{vdd}"}]
        lappend parts "v($path.x2.c$i)=$hi" "v($path.x2.c${i}b)=$lo" "v($path.x2.f${i}_sa)=$lo"
    }
    return ".ic [join $parts { }]"
}
