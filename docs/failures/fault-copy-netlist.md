# The pump fault's copy kept the built netlist

## Seen
In the CI run of commit c009426 the fault pump_diode_halved (the pump's mirror diode drawn with half its
fins) failed: "no item of spec:bandwidth_typical went from pass to fail". The same patch applied by
hand to a run folder, with `make all` after it, gave bw_mhz = 12.76 MHz at tt from the model bench
(`signoff sim signoff/avrin.toml model --corner tt`, 2026-12-19). That is out of 7.2 to 8.8 MHz.

## Cause
The patch changes cells/charge_pump.sch, a schematic. The benches read its netlist, which
`make netlists` writes with xschem. The fault's copy of the project carries the build that was
already made, so without a build step the copy ran the unpatched netlist.

## Fix
The fault has `build = "make netlists"` in signoff/avrin.toml (commit 237821e). In the CI run of
be10c37 the copy's model bench gave bw_mhz = 12.72 MHz, and the fault was caught.
