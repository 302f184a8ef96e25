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

Seen again, at 6 ps: after the cap bank got its bias resistors (cells/cap_bank.md), the oscillator bench
at ff_cold stopped at band 2, mid control, vdd −1 % ("Timestep too small; time = 2.78418e-09 ...
trouble with node en", rshunt 1e8; `signoff sim signoff/avrin.toml vco --corner ff_cold` through a
scratch configuration, 2026-12-19). The same deck, run alone with ngspice -b, ran to its end with the
old cap bank, with rshunt 1e9, or with a 5 ps step (2.6122, 2.6198 and 2.6244 GHz; transistors). A retry with the next shunt was tried
first and given up: the sign-off voids a bench run in which any ngspice run reported an error, retried
or not. Fix (benches/vco.tcl): the largest step is 5 ps (T_CAP), the step of the loop bench and its
fixture; its low bands, whose fiftieth of a cycle is over 5 ps, take more steps.
