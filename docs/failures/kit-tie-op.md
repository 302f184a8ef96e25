# Kit tie cells made the operating point fail

Seen: with the static inputs of the loop bench (en, hold, band and ratio pins) driven by the kit's
TIEHI and TIELO cells, ngspice's operating point of the oscillator fixture failed at tt (gmin and
source stepping failed) where the same deck with the pins on the rails converged.

Cause: the kit's tie cells are two cross-coupled devices (each holds the other's gate), so the
cell has more than one DC solution and its internal node is a high-gain point for Newton.

Fix (benches/lib/fixture.tcl, tie): each static input is held at its rail through 1 kOhm, as a
logic output would hold it; the tie cells are left out of the benches and of the configuration's
cell lists.
