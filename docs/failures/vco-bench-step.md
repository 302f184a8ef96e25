# Large time steps aborted the oscillator bench's runs

Seen: to shorten benches/vco.tcl, runs of band 0 (1.7 GHz) with a largest time step of 10 or 12 ps
stopped with "Timestep too small ... trouble with node m0" (or en), the ratio or enable pins that the
bench drives through 1 kOhm; 8 ps ran, with a frequency 0.09 % below that of a 2 ps run (6 ps:
0.04 % below). Adding the wire load on those pins or damping the trapezoidal rule (xmu = 0.45) did not
help.

Cause: not found; the pins' 1 kOhm and femtofarads make time constants of a picosecond or less, far
below the step, and ngspice's step control failed there once the step grew past about 8 ps.

Fix: the step is at most 6 ps (T_CAP) and at most a fiftieth of the planned period (STEPS = 50), the
same in the vdd −1 % and +1 % runs of a band so that the pushing does not see trap's error.
