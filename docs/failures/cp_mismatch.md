# charge_pump: up and dn currents did not match over the control range

Seen: with source and sink at the bias's 10 uA a fin, the currents at 0.15 V and vdd - 0.15 V were
half of those at mid rail (mismatch up to 59 % at tt). Source and sink at 2.5 uA a fin from mirrors
inside the pump, with larger switches, still left 23 % (0.15 V) and -45 % (vdd - 0.15 V) at tt,
-62 % at ss_hot, about -10 % at mid rail (benches/unit/cp_dc.sp).

Cause: at 0.7 V a 10 uA-a-fin device needs about 0.2 V of drain voltage to saturate, plus the
switch's drop; and l=40n devices have a strong channel-length modulation, so two mirrors, each set
by its own diode, cannot agree once the output moves: the source's current falls toward vdd, the
sink's toward vss.

Fix: a matching (replica-bias) loop. A half-size copy of the path source - switch - switch - sink,
its middle node rep, and an amplifier that drives the gate of the copy's sink and of the real sink
until rep equals out: the sink then carries the source's current at the present output voltage.
The first amplifier (two pairs in parallel, outputs at the pairs' drains) ran out of output range
at both ends (the pmos pair's source near 0.15 V, the nmos pair's near vdd - 0.15 V): 4 % at tt
but 15 % at ss_hot. Current-mirror outputs (6-fin mirrors) gave the output its rail-to-rail swing,
and a larger sink (64 fins) and nmos switches (10 fins) lowered the gate drive needed at 0.15 V.
The source went to 76 fins at 1.3 uA a fin and its switches to 16 fins, so that it keeps more of
its current near vdd. Worst mismatch over 0.15 V .. vdd - 0.15 V now 0.76 % (tt), 1.22 % (ss_hot),
0.46 % (ff_cold); static phase error of equal 40 ps pulses within 3 ps at 0.15 V, mid rail and
vdd - 0.15 V at every corner (benches/unit/cp_dc.sp and cp_pulse.sp, transistors).

Left: Icp itself still falls to 73-90 % of its mid-rail value at vdd - 0.15 V (the source's own
headroom), which changes the loop gain, not the balance.
