# bias_cgm's core: I R1 of 55 mV at ff_cold, and the larger K that oscillated

## Seen
The constant-gm core (N1 64 units of 1 fin, N2 64 units of 8 fins, K = 8, R1 875) dropped 71.1 / 96.1 /
55.2 mV across R1 at tt / ss_hot / ff_cold (ring_bias_op.sp on 8a2a11c, transistors). At ff_cold that is
under three times the 15 mV sigma of one unit's threshold, and about n Vt ln K of weak inversion
(1.3 x 20 mV x ln 8 = 54 mV at -40 C): the law is set by the devices' slope and offsets as much as by R1.
About 100 mV was wanted at ff_cold.

## Cause
With N1's density held (1.27 uA a fin at tt: na, and every mirror on it, must stay where they are), the
drop is N1's Vgs less N2's, and N2 sits in weak inversion: each doubling of K adds about n Vt ln 2, 15
to 18 mV at ff_cold. 100 mV at ff_cold needs K = 64.

## Attempts (transistors; scratch decks in build/, not kept, unless named; 2026-12-21)
Each K with R1 set so that the core's unit current (N1's, the na mirror's) is today's at tt; the core
unit currents below are N1's a unit (uA), against 1.27097 / 1.49177 / 1.16046 at tt / ss_hot / ff_cold
on the cell of 8a2a11c. The deck: ring_bias_op.sp with vbp, na, pb and the pmos units' currents added
(its operating point by source stepping with a 1 GOhm shunt, as ring_bias_op.sp and the oscillator
bench's finding runs make it).
1. K = 32 (N2 64 units of 32 fins), R1 1338: 1.27128 / 1.48076 (-0.74 %) at tt / ss_hot, I R1 108.8 /
   145.8 mV; the operating point at ff_cold failed (source stepping, a 1 GOhm shunt: "Transient op failed,
   timestep too small"). Not kept.
2. K = 48, R1 1468: 1.27128 / 1.47731 / 1.16565 (+0.02 / -0.97 / +0.45 %), I R1 119.4 / 159.6 / 93.0 mV;
   vbn +0.02 / -1.23 / +0.30 mV, vbp at ss_hot +1.86 mV. bias_mc.sp (30 samples, unit form): vbn unit
   current sigma 10.0 / 7.3 / 14.0 % (12.0 / 8.4 / 16.7 % on 8a2a11c's cell). Not kept: K = 64 below.
3. K = 64, R1 1560: 1.27074 / 1.47401 / 1.16577 (-0.02 / -1.19 / +0.46 %), I R1 126.8 / 169.2 / 98.9 mV;
   vbn -0.02 / -1.52 / +0.30 mV. The law moved at ss_hot: N2's drain (its Vds is its Vgs, nb = na less
   I R1) fell to 0.120 V, 3.5 Vt at 125 C, and its gds/Id rose from 0.56 to 1.38 /V: N2 loses current
   to its drain, the drop falls. bias_mc.sp: sigma 9.9 / 7.3 / 13.8 %; all 30 operating points
   converged at each corner (the deck's .nodeset). bias_start.sp at tt: vbn 0.2 to 0.35 mV off its
   final value from 600 ns to the end, vbp never within 2 mV (t_vbp_2mv_ns 998, the run's end): the
   core oscillated (next attempt).
4. K = 64, R1 1570, the OTA's nb input N26 at 12 fins against N27's 8: the pair balances with nb about
   n Vt ln 1.5 above na (16.4 mV at tt, 20.8 at ss_hot, 13.2 at ff_cold), which gives N2 the drain that K = 64 took from it
   (0.140 V at ss_hot). Unit currents -0.03 / -0.12 / +0.20 %, I R1 127.1 / 170.6 / 99.0 mV (the table in
   cells/bias_cgm.md). But bias_start.sp at tt oscillated: vbp 0.140 to 0.207 V, vc 0.36 to 0.39 V, vbn
   0.59 mV off at 600 ns; a lone copy from en (a scratch deck, gate loads as bias.sp's X5, read from 2 to
   3 us): pb 34 mV peak to peak at a 5.8 ns period, and 38 mV at ff_cold with C2 at 300 fF. The cell of
   8a2a11c does not oscillate in that deck at tt or ff_cold with C2 at 200, 100 or 50 fF. Cause: N2 of
   4096 fins puts eight times the gate capacitance on na and eight times the drain junction on nb, a
   second pole near C2's; the OTA loop had no margin left.
5. Kept: attempt 4 with C2 200 fF -> 2 pF. The lone copy from en: no oscillation at tt, ss_hot or
   ff_cold (pb under 0.1 uV peak to peak from 2 to 3 us); the limit in that deck lies between 300 and 600 fF
   at ff_cold (200 and 300 fF at tt), so 2 pF keeps a factor of 3 to 7, as the cell before kept 4 or more
   (it was stable at 50 fF).

## The kept cell's convergence and start
Transistors, the cell as drawn (bias_core_op.sp, ring_bias_op.sp, ring_tail.sp and bias_mc.sp with C2
at 200 fF, which no DC operating point holds), `make unit` or the same steps in a folder of their own,
2026-12-21:
- ring_bias_op.sp, bias_core_op.sp and ring_tail.sp (source stepping with a 1 GOhm shunt, as the
  oscillator, loop and model benches' finding runs): converged at tt, ss_hot and ff_cold.
- ngspice's own start, no shunt (gmin stepping): cp_dc.sp, cp_lock_op.sp, bias_noise.sp (.op and .noise),
  loop_filter.sp (its .nodeset), vctrl_draw.sp (the vco on the bias) converged at ff_cold and tt (ss_hot:
  below); capbank_off.sp's operating point (a 1 GOhm shunt) converged at ff_cold and tt, its 40 ns
  transients (about 11 minutes) were stopped after that and give no figure here.
- bias_start.sp (a copy on, a copy whose en falls and rises; from the solver's own start), tt / ss_hot /
  ff_cold: vbn within 2 mV 186.3 / 243.1 / 149.1 ns after en rises (154.7 / 200.9 / 121.9 on the cell of
  1ed66ed, the same circuit as 8a2a11c's), its error at 600 ns 0.0026 / 0.0061 / 0.0009 mV, the bypass
  opens at 325.8 / 444.1 / 231.3 ns, vbp within 2 mV 90.3 / 90.5 / 99.0 ns (9.7 / 13.0 / 10.7: C2 ten
  times larger), en falls: vbn below 10 mV in 127.9 / 203.1 / 81.2 ns. No oscillation: vbn's error falls
  from 600 to 1000 ns at every corner (attempt 4's rose).
- bias_noise.sp (.op, no shunt, and .noise), tt / ss_hot / ff_cold, in brackets the cell of 8a2a11c in
  the same deck the same day: vbn's noise at 8 MHz 1.195 / 1.125 / 1.344 nV/sqrt(Hz) (1.229 / 1.161 /
  1.380), at 1 kHz 181 / 276 / 118 (202 / 308 / 130), the core's vc at 8 MHz 11.5 / 14.8 / 9.2 (13.6 /
  17.7 / 10.9); vbn's move for vdd +1 % -0.011 / +0.058 / -0.006 mV (+0.004 / +0.125 / +0.0005), vbp's
  6.69 / 4.93 / 7.15 mV (6.67 / 4.82 / 7.14).
- bias.sp's .op, cut from the deck (X1..X6): at ff_cold it fails as it does on the cell of 8a2a11c
  (dynamic gmin, true gmin and source stepping, "trouble with node x1.na", X1 being the copy whose supply
  is at 0 V at the operating point); a .nodeset of the on copies' na, nb and pb (and of X1's, X4's at 0)
  did not mend it on either cell. With X5 and X6 alone (the copies the deck's op_ figures read), ngspice's
  own start converged at all three corners on both cells, no nodeset.
- bias_mc.sp: 30 of 30 at each corner (with its .nodeset of na, nb, pb, as before).
- The oscillator bench at ff_cold (`signoff sim signoff/avrin.toml vco --corner ff_cold`, transistors, in a
  clone of this tree, started 16:45): the step run and the supply pair of each of the 16 bands took the
  shunt-free operating point (vco_checks.csv: free / free at every band, vmid 0.382619 V). Its lock points
  had not finished when this was written, so no figure of that run is given here.
- Not run on this cell: the loop, mismatch and model benches, bias.sp at tt and ff_cold to its end,
  the linear mismatch budget.
See cells/bias_cgm.md for what else was run on the kept cell and what was not.
