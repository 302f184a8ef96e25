# The routed logic's picture, docs/plots/logic_layout.png, drawn by OpenROAD's own viewer without a
# window from the flow's routed database:
#   AVRIN_ODB=<the flow's 6_final.odb> AVRIN_PNG=docs/plots/logic_layout.png \
#     openroad -no_init -exit scripts/plot_layout.tcl
# It shows the cells and the signal routing (the supply grid hidden, so the wires show), fitted to the
# die, WIDTH pixels wide. Generated file: the PNG is committed beside this script.
set WIDTH 480

foreach name {AVRIN_ODB AVRIN_PNG} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { puts stderr "plot_layout: $name is not set"; exit 1 }
}
if {![file readable $::env(AVRIN_ODB)]} { puts stderr "plot_layout: no database $::env(AVRIN_ODB)"; exit 1 }
read_db $::env(AVRIN_ODB)

proc ::avrin_draw {png width} {
    gui::clear_highlights -1
    gui::clear_selections
    gui::fit
    gui::set_display_controls "*" visible false
    gui::set_display_controls "Layers/*" visible true
    gui::set_display_controls "Nets/*" visible true
    gui::set_display_controls "Nets/Power" visible false
    gui::set_display_controls "Nets/Ground" visible false
    gui::set_display_controls "Instances/*" visible true
    gui::set_display_controls "Instances/Physical/Fill cell" visible false
    gui::set_display_controls "Shape Types/*" visible true
    gui::set_display_controls "Misc/Instances/Pins" visible true
    gui::set_display_controls "Misc/Scale bar" visible true
    # The die and a micron around it (the pins' labels), in microns.
    set die [[ord::get_db_block] getDieArea]
    set area {}
    foreach {value side} [list [$die xMin] -1 [$die yMin] -1 [$die xMax] 1 [$die yMax] 1] {
        lappend area [expr {[ord::dbu_to_microns $value] + $side}]
    }
    save_image -area $area -width $width $png
}

# Qt draws without a display on its offscreen platform.
set ::env(QT_QPA_PLATFORM) offscreen
file delete $::env(AVRIN_PNG)
gui::show "::avrin_draw [list $::env(AVRIN_PNG)] $WIDTH" false
if {![file exists $::env(AVRIN_PNG)] || [file size $::env(AVRIN_PNG)] == 0} {
    puts stderr "plot_layout: the viewer wrote no $::env(AVRIN_PNG)"; exit 1
}
puts "wrote $::env(AVRIN_PNG)"
