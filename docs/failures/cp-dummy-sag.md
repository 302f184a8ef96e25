# The pump's dummy node sagged below the output near the top of the control range

Seen: in the charge pump of ef6be5b to a1f51ce the buffer that holds the dummy node dmy at out (both
switches off, the state of the lock's whole cycle but the reset pulse) let dmy fall below out toward
vdd - 0.15 V and rise above it toward 0.15 V. benches/unit/cp_dc.sp on a1f51ce's cell (transistors, copy
XO, both off): dmy - out -60.6 / -77.3 / -46.9 mV at vdd - 0.15 V and +11.2 / +16.3 / +7.1 mV at 0.15 V at
tt / ss_hot / ff_cold; -33.2 mV at ss_hot's N = 14 lock point (0.4156 V). At each switching the source's
drain ps and the sink's drain ns jump by that step, and the charge of their nodes goes to out:
cp_pulse.sp's static phase at vdd - 0.15 V was -6.51 / -7.64 / -5.26 ps (-0.29 / -0.72 / -0.16 ps at mid
rail) on 100 pF.

Cause: the buffer is two five-transistor transconductors in parallel on dmy (an nmos_slvt pair N8/N9 with
the pmos mirror N10/N11, a pmos_slvt pair N13/N14 with the nmos mirror N15/N16). Its mirrors were 4 fins
of lvt, l=40n, at about 5 uA a fin: their diodes' |Vgs| was large, so near the top the pmos mirror's
output N11, at |Vds| = vdd - dmy = 0.15 V, fell out of saturation and carried less than its diode; the
nmos pair (the one still working there) balanced that only with dmy below out. The nmos mirror N15/N16
did the same near 0.15 V. Wider mirrors alone (16 and 32 fins of lvt, scratch netlists, cp_dc's sweep at
ss_hot) left -12.6 and -5.6 mV at 0.50 V and +8.9 and +7.4 mV at 0.15 V: the last millivolts are each
weak pair's mirror, whose diode and output stand at different drain voltages and fight the working pair.

Fix (7e7a3d2): N10/N11 pmos_slvt and N15/N16 nmos_slvt, 64 fins of l=80n each. The slvt diodes' |Vgs| is
low, so the outputs stay saturated to 0.15 V of drain; l=80n lowers their channel-length modulation
(5.5 against 5.7 mV at l=40n, ss_hot 0.15 V). cp_dc.sp on 7e7a3d2: dmy - out -2.28 .. +2.94 mV (tt),
-2.26 .. +5.52 mV (ss_hot), -2.08 .. +2.28 mV (ff_cold) over 0.15 V .. vdd - 0.15 V; cp_pulse.sp's static
phase at vdd - 0.15 V -0.17 / +0.22 / -0.05 ps (on 10 pF; -6.49 / -7.66 / -5.26 ps on a1f51ce's cell in the
same deck), and with dmy held ideally (benches/unit/cp_pulse_dmy.tcl) -0.01 / +0.42 / +0.02 ps: the sag was
6.5 / 8.1 / 5.3 ps of it, the whole. At ss_hot
the 5 mV aim is missed below about 0.17 V (+5.5 mV at 0.15 V), where no lock point lies. No instance was
added (40 instances; 990 fins against 750). The fault patches still apply unchanged.

Then under mismatch: the slvt mirrors run in weak inversion, where their threshold offsets reach the
buffer's input nearly one for one. dmy - out's linear spread at the tt lock point (each device's 15 mV
alone, DC) rose from 17.2 mV (a1f51ce's cell) to 22.7 mV, and the mismatch bench's static phase at tt from
8.648 to 9.364 ps (seed 20; on 7e7a3d2). 765310a drew the buffer's pairs and mirrors as arrays of 4-fin
units (the same fins; 331 units against 255), so that each unit takes its own offset (about 7.7 mV of
that spread, an estimate). Its mismatch bench gave 10.20 ps, but on another sample of draws (the added
units move every later draw: the pump current row, which no buffer device touches, moved 16.94 -> 14.72 %).
With the same draws on the buffer alone (benches/unit/cp_mc.tcl -only, seeds 1..10, tt) its share of the
static phase's sigma is 2.24 ps on a1f51ce's cell, 2.96 ps with the slvt mirrors as single instances and
1.11 ps as the arrays; cells/charge_pump.md has the
figures.

Not from the sag: the pump's up and down currents still fall toward vdd - 0.15 V (cp_dc.sp, up held: -12.9
/ -23.3 / -7.4 % against their N = 16 lock-point values at tt / ss_hot / ff_cold). The source N1's vdssat
(0.255 V at ss_hot, set by bias_cgm's pb) is more than the headroom there; cells/charge_pump.md says what was
tried.
