# charge_pump: the first ratio-switched pump lost its 1/M law and its sink at ss_hot

Seen: the first cut of the pump whose current falls as 1/M (the mirror's pmos diode made of
segments of 3, 6, 12 and 24 fins switched by the ratio pins, so 3 M fins; source N1 120 fins;
sink, its switches and the replica as before, 64 and 10 fins; each diode switch as large as its
segment, l=20n) was run in benches/unit/cp_dc.sp stepped over M = 5..9 (transistors, a prototype
netlist of the cell). At ss_hot Icp x M at M = 5 was 0.923 of its M = 8 value (0.973 at tt, 0.984
at ff_cold), and at out = 0.15 V the dn current at M = 5 was 142 uA against 183 uA up: a mismatch
of 25 % (12 % at M = 6).

Cause: two. The sink had been sized for 100 uA: at 0.15 V the matching loop's gate gc reached
the top of its range before the sink carried the 180-190 uA of M = 5 at ss_hot. And the mirror's
ratio fell as its density rose with small M: the diode's drain sits at its own gate voltage, which
rises with the density, while N1's drain is set by out, and l=40n devices have a strong channel-
length modulation; with the source also nearer the edge of saturation at mid rail at the higher
density, N1 / diode fell with the current. An ideal 20 uA reference in place of N17 still gave
0.951 at ss_hot, and a cascode on N17 (gate on vbn) changed nothing, so the reference's own drain
voltage was not the cause; larger diode switches (3 times the segment) made it slightly worse.

Fix: the sink 128 fins and its switches 20 (replica 64 and 10), which holds the mismatch at 0.15 V
within 1.1 % at M = 5, ss_hot. A lower density: the diode 4 M fins and N1 144, 1.1 uA a fin at
M = 5 (0.949 at ss_hot with large switches). And the diode's switches made small on purpose, a
quarter of their segment's fins at l=40n: their drop grows with the density and lowers the
diode's drain voltage as N1's ratio would fall (a quarter at l=20n gave 0.967 at ss_hot, at
l=40n 0.991). Icp x M at M = 5 is now 0.990 (tt), 0.993 (ss_hot), 0.990 (ff_cold) of M = 8's
(benches/unit/cp_dc.sp, charge_pump.md).

Left: the switches' drop is larger at ss_hot, which also raises Icp at M = 8 there: 114 uA against
101 uA at tt and 97 uA at ff_cold (104, 101 and 99 uA before the change).
