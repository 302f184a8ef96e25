# bias_cgm: the mirrored current moved 0.5 % per 1 % of vdd

Seen: the first beta multiplier (pmos mirror N3/N4 with N4 as a diode) gave unit currents that
moved 0.5 % (tt) to 0.9 % (ss_hot) per 1 % of vdd, too much for an oscillator whose tails it biases.
Cause: a vdd step lands on the drain of N3 and of N2 only (the other two devices are diodes);
l=40n devices have gds/Id of about 0.3 /V whatever their length (longer l did not help in these
models), and the loop multiplies that error.
Fix: an OTA (pmos_slvt pair) forces nb = na so that both pmos and both nmos keep equal drain
voltages; the vbn output went through a replica with a follower so that its feeding pmos stays in
saturation. Now 0.02 %/% (tt) to 0.21 %/% (ss_hot) on vbn; vbp keeps 0.17-0.53 %/% (open).
