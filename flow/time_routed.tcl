# Times the routed avrin_ctrl at one corner, alone in its own openroad session, as flow/run_flow.tcl
# asks (openroad -exit flow/time_routed.tcl). Its inputs come in the environment:
#   AVRIN_CORNER  the corner's name (slow, fast), for the printed lines
#   AVRIN_LIBS    that corner's Liberty files, and no other corner's
#   AVRIN_ODB     the flow's routed database (6_final.odb)
#   AVRIN_SPEF    the flow's parasitics, extracted from the routed wires (6_final.spef)
#   AVRIN_SDC     the committed SDC (flow/avrin_ctrl.sdc), read with the tree marked built
#   AVRIN_OUT     a folder for this corner's reports
# It prints "CORNER_NAME = NUMBER" lines: setup and hold slack (ns), the derate (%) as the timer writes
# it back in its own SDC, and the design's areas and cell count. Any error exits 1.
proc must {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
    return $::env($name)
}

source [file join [file dirname [file normalize [info script]]] measure.tcl]

if {[catch {
    set corner [must AVRIN_CORNER]
    set out [must AVRIN_OUT]
    file mkdir $out
    foreach lib [must AVRIN_LIBS] { read_liberty $lib }
    read_db [must AVRIN_ODB]
    read_spef [must AVRIN_SPEF]
    set ::clock_tree_built 1
    read_sdc [must AVRIN_SDC]
    # set_load in the SDC came after the parasitics: read them again, so the loads are timed with them.
    read_spef [must AVRIN_SPEF]
    set_propagated_clock [all_clocks]

    foreach clock {ref_clk fb_clk} {
        if {[llength [get_clocks -quiet $clock]] != 1} { error "the SDC gives no clock $clock" }
    }
    set setup [sta::worst_slack_cmd max]
    set hold  [sta::worst_slack_cmd min]
    foreach {what value} [list setup $setup hold $hold] {
        # No timed path at all leaves the slack at the timer's infinity: that is no figure.
        if {abs($value) > 1e-6} { error "no $what path is timed at $corner (worst slack $value s)" }
    }
    report_checks -path_delay max -group_path_count 5 -format full_clock_expanded > $out/setup.rpt
    report_checks -path_delay min -group_path_count 5 -format full_clock_expanded > $out/hold.rpt
    check_setup -verbose > $out/check_setup.rpt
    write_sdc $out/timer.sdc

    set block [ord::get_db_block]
    set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
    set core [$block getCoreArea]
    set die [$block getDieArea]
    set cells 0
    set cell_area 0.0
    foreach inst [$block getInsts] {
        set master [$inst getMaster]
        # Fillers, decaps, taps and end caps are no logic.
        if {[$master getType] in {CORE_SPACER CORE_WELLTAP ENDCAP ENDCAP_PRE ENDCAP_POST} || [$master isFiller]} continue
        incr cells
        set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
    }
    puts [format "%s_setup_slack_ns = %.4f" $corner [expr {$setup * 1e9}]]
    puts [format "%s_hold_slack_ns = %.4f" $corner [expr {$hold * 1e9}]]
    set fh [open $out/timer.sdc]; set timer_sdc [read $fh]; close $fh
    puts [format "%s_derate_pct = %.3f" $corner [::avrin::flow::derate_pct $timer_sdc]]
    puts [format "%s_core_area_um2 = %.2f" $corner [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]]
    puts [format "%s_die_area_um2 = %.2f" $corner [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]]
    puts [format "%s_cell_area_um2 = %.2f" $corner $cell_area]
    puts [format "%s_cells = %d" $corner $cells]
} message]} {
    puts stderr "time_routed: $message"
    exit 1
}
exit 0
