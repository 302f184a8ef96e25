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

## Under threshold mismatch: up and dn currents set by single wide devices

Seen: the specification's mismatch (a threshold offset of 15 mV sigma on each transistor instance)
gave the pump an up/dn balance spread of 74 % of Icp at tt: each transistor's delvtrand set to 15 mV
alone, (Iup - Idn)/Icp at mid rail (DC operating points, one per device), N2 43 %, NR1 35 %, N1 35 %,
NR2 33 %, every amplifier device 0.5 % or less. The operating point at tt gave gm/Id 21.5 /V for N1
and NR1 and 25.8 /V for N2 and NR2, single instances: 15 mV x sqrt(2 x 21.5^2 + 2 x 25.8^2) = 71 %.
Both currents are on together for the PFD's reset pulse, 45 ps at tt, so one sigma was about 33 ps
of static phase error against the limit's 40 ps for the worst of five seeds. benches/unit/cp_mc.tcl
(PFD and pump driven by the same ref and fb edge, every instance of both its own offset from
benches/lib/mismatch.tcl, vbn and vbp held at the nominal bias's levels, out at mid rail, tt, seeds
1..20, on the tree before the fix): static phase sigma 46.1 ps, mean -9.4 ps, worst 117.1 ps (seed 14);
5 of the 20 seeds beyond 40 ps; Icp 26.8 to 112.6 uA over the seeds (N17 and N18 single too).

Cause: the balance rests on two mirror pairs, N1/NR1 on gp and NR2/N2 on gc (the replica loop makes
the sink copy the replica, not the source), each side one wide instance near weak inversion, where a
threshold offset moves the current most: the current goes as exp(gm/Id x dVth), so 55 mV between
N2 and NR2 (2.6 sigma of a pair) gives the sink exp(25.8 x 0.055) = 4.1 times the replica's current.

Fix: every device of the two pairs and the diode as an array of unit instances (each a device line of
its own), longer and at a higher current density, and the replica at full scale, so that each
mirror's two sides have as many units: source N1 10 units and diode N18 4 units of pmos_lvt l=80n
3 fins (gm/Id 12.4 /V), replica NR1 10 units; sink N2 12 units and replica NR2 12 units of nmos_lvt
l=80n 2 fins (gm/Id 15.2 /V); the replica's switches NR3 and NR5 at the main ones' 16 and 10 fins.
Estimate: 15 mV x sqrt(12.4^2 x 2/10 + 15.2^2 x 2/12) = 12.5 %; the one-device-at-a-time DC
sensitivities give 13.1 % (about 6 ps a sigma at 45 ps). The ratio 10/4 with the diode at a larger
|Vds| keeps Icp at tt at 52.1 uA (52.5 before). The units cost 43 instances (the pump 40 -> 83
transistors) and the full-scale replica 26 uA more supply current at tt; the PFD is unchanged (its
reset pulse was not shortened). cp_mc, the same run: sigma 6.63 ps, mean -3.16 ps, worst 16.0 ps
(seed 8), none beyond 20 ps, 4 of 20 beyond 10 ps; seed 0 (no offsets) -2.79 ps (-3.47 before); Icp
37.7 to 62.6 uA.
A first step kept the half-scale replica (NR1 5 units, NR2 6 units, NR3 8 fins, NR5 5 fins: 32
instances more): DC sensitivities 16.0 % (NR2 9.7, NR1 8.6, N2 7.0, N1 6.1 %), cp_mc sigma 8.97 ps,
mean -2.57 ps, worst 23.2 ps (seed 20), one seed beyond 20 ps; its cp_dc figures equal the full-scale
replica's to the digits given, cp_pulse within 3.4 ps (committed as 6e630a8).
The rest of the pump beyond its mirrors is small (one device at +15 mV in the same deck, seed 0, half-
scale replica: each device of the dmy buffer 0.3-0.4 ps, the switches N3 0.54 and N5 0.24 ps). What
the sigma holds above the mirrors' share was not split between the PFD and the spread of a sample
sigma of 20 seeds (about 16 % at one standard error); the PFD's devices were not run one at a time.
The balance over the control range holds as before or better: cp_dc's worst 0.25 / 1.58 / 0.23 % at
tt / ss_hot / ff_cold (0.61 / 1.74 / 0.36 % before); cp_pulse's static phase error within 3.3 ps at
every corner and level (5.1 ps before);
figures in cells/charge_pump.md. The DC sensitivity decks (one operating point per device) are not
kept.

Left: with the bias's own offsets in the deck (bias_cgm's constant-gm core, its own note), Icp spreads
over the seeds (cp_mc -bias cell, bias_cgm in the deck and every one of its transistors given an
offset, the same seeds: Icp 4.5 to 93.2 uA; static phase sigma 12.8 ps, worst 46.3 ps at seed 11,
where Icp is 4.5 uA, every other seed within 20 ps, 236 transistors, 931 CPU-s; with the half-scale
replica sigma 20.3 ps, worst 67.9 ps at the same seed; not run on the tree before the fix), and at a small Icp the pump's fixed charge a cycle (-0.145 fC at seed 0: the
PFD's up/dn skew and the switches' charge) is many ps: that part of loop_mc's figure is the bias's.
Since (commit 1ed66ed, bias_cgm's core at 8 times its units): the short mismatch bench at tt gives a
worst pump current of 39.8 % (seed 12, up and down together) and a static phase of 23.5 ps at seed 10,
whose up and down currents differ by 35 % (51.4 / 69.2 uA): that seed's is the pump's own
(docs/failures/mismatch-bias-core.md).
The units' lower gm/Id costs the source headroom near vdd: the up current at vdd - 0.15 V is 84 / 74 /
90 % of mid rail at tt / ss_hot / ff_cold (91 / 84 / 92 % before); Icp at ss_hot is 52.6 uA (57.2).
The model's loop figures with this pump (an estimate: model/small_signal.py on the CI run of
be10c37's parameter folders with only their pump DC table, pump_dc.csv, remade from this pump by the
model bench's own pump deck; not a model bench run): bandwidth at tt 7.55 MHz (7.62), least
bandwidth 5.57 / 4.84 / 4.74 MHz at tt / ss_hot / ff_cold (5.93 / 5.93 / 4.69; limit 4), peaking
0.90 / 1.27 / 1.27 dB (0.88 / 1.44 / 1.27; limit 1.5). The least bandwidth at ss_hot falls with the
pump's current near vdd - 0.15 V.

## The arrays' simulation cost: one instance of multiplicity n

Seen: the unit arrays above (the pump's 43 instances more) and the bias core's (58 more,
docs/failures/vco-ss-pushing.md, attempt 2) raised the whole transistor PLL from about 700 to about
830 BSIM-CMG instances, and every loop run's CPU with it (86 % of a main run's CPU is the devices'
evaluation: docs/failures/ci-time.md). In `.ci/run` on a clean clone of commit 622a277 (this machine,
8 cores, 2026-12-20, stopped at 56 min) the oscillator bench at ff_cold ran past its 45-minute time-out
at band 13 while the three loop benches' main runs were still going (their main runs had reached 295,
292 and 279 ns at 50 min, a pace at which the spec group would end near 90 minutes and the whole run
near 116, past CI's 120-minute limit on a slower machine). The arrays were taken back out (commit
97305e9) until this was fixed.

Cause: each unit instance is a device of its own to ngspice, although in the nominal runs all n of an
array are the same device n times; only the mismatch run needs them apart.

Fix (commit e576a33): each array is drawn as one instance of multiplicity m = n (the layout's n units),
which the nominal runs evaluate once. The kit's BSIM-CMG (the OSDI model) takes the instance
parameter m in ngspice 45: an nmos_lvt (2 fins) and a pmos_lvt (3 fins) of l=80n with m=4 carry the
drain current and the gate charge of four separate units to every printed digit (one-device decks at
tt, a DC operating point and a gate ramp; not kept). The device symbols (cells/devices/nfet.sym,
pfet.sym) write m=N on the device line only when m is not 1, so the netlists of every cell without an
array are unchanged to the byte (`make netlists`, compared), and the sign-off's copies of the netlists
keep it (build/.../netlists/*.schematic.spice of a signoff sim). The pump is back at 40 instances (83
units: N1 and NR1 m=10, N18 m=4, N2 and NR2 m=12; NR3 16 and NR5 10 fins), the bias at 43 (101
units: N1, N2, N12 m=8; N3, N4, N33 m=4; N5 m=7; N7 m=16; N11 m=6; N6, N8 m=2; K = 8, R1 7k), the
same instance counts as their single-device forms; expanded, their netlists hold the very device
lines of commits 8ca49f1 and 405aa9c (compared device by device, nodes and sizes). The mismatch
netlist writer (benches/lib/mismatch.tcl) alone writes an instance of multiplicity n as n unit lines
(NAME_1 .. NAME_n, the same nodes, m=1), each with its own offset and its own row in the table; an m
that is not a positive integer is refused.
Both forms give the same currents: benches/unit/cp_mform.tcl (tt, the pump's up and dn currents at
0.15 V, mid rail and vdd - 0.15 V and the bias's unit currents and levels, once on the m-form and once
on the writer's unit form at nil offsets) agree within 2e-4 %, against its limit of 0.1 %
(charge_pump.md has the figures).
The pump's seeded check on this form (`tclsh benches/unit/cp_mc.tcl -corner tt -seeds 0-20`, the
offsets now on the writer's units; a seed's draws land on other units than in the runs above, where
the units were lines of their own in another order, so seed by seed the figures differ, not in
kind): with vbn and vbp held at the nominal bias's levels (`-bias ideal`, 193
units), static phase sigma 7.84 ps, mean -6.29 ps, worst 20.3 ps (seed 11), seed 0 -2.79 ps (the
same as the unit lines' -2.79 ps), Icp 37.7 to 63.9 uA (a clean clone of commit e8f9b6a with this
change, 672 CPU-s). With the bias's own offsets too (`-bias cell`, bias_cgm's K = 8 core as m-arrays, 294 units,
the same clone, 1104 CPU-s): sigma 8.59 ps, mean -3.04 ps, worst 29.3 ps at seed 18 (Icp 34.0 uA),
the next 12.2 ps at seed 3 (Icp 14.2 uA); Icp 14.2 to 76.3 uA over the seeds, against sigma 12.8 ps,
worst 46.3 ps at seed 11 (Icp 4.5 uA) and Icp 4.5 to 93.2 uA with the K = 4 core as single devices.
