# xschem start-up file of Avrin's leaf cells: the project's ASAP7 device symbols first, then xschem's
# stock devices (pins, labels, ideal R and C). Used by `make netlists` with --rcfile.
set cellsdir [file dirname [file normalize [info script]]]
set XSCHEM_LIBRARY_PATH "$cellsdir:$cellsdir/devices:${XSCHEM_SHAREDIR}/xschem_library"
# Each leaf is netlisted as a .subckt, its ports in the order of the schematic's pins.
set top_is_subckt 1
set netlist_type spice
