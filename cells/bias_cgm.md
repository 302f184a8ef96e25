# bias_cgm: constant-gm bias with start-up

**As drawn** (cells/bias_cgm.sch): the core K = 64 (N1 64 units of 1 fin, N2 64 units of 64 fins, N3, N4
32 units of 1 fin, R1 1570), the OTA's nb input N26 12 fins against N27's 8, C2 2 pF (since the core of
docs/failures/bias-core-headroom.md; K = 8, R1 875, N26 8 fins and C2 200 fF from commit 1ed66ed to
8a2a11c), the replica N6 5 units of 1 fin fed by N5 (4 units on pb) and RX 24k from vc (since 6342bd6; N5
7 units and no RX before), the vbn filter 50 kOhm / 10 pF with its start-up bypass and timer (RT 1.5 MOhm,
CT 330 fF), the varactor's level vcm (N44, N45, RV 5.19k, CV 10 pF, since b5d350a), vbp the core's pb
through RB 1k (since ef6be5b; N7 to N10 before). The figures below that name earlier trees are theirs;
the instance and unit counts are in the README's block table. vbn's users: the ring's
tails (8 units of 14 fins a stage), the out_buffers' tails (2 units of 5 fins) and vcm's replica N44
(8 units of 1 fin); the pump takes vbn at its port but no device of it uses it since ef6be5b (before:
its N17, 4 units of 1 fin, NA1 5 fins and N7 9 fins). Paragraphs below that give N6 at 2 or 6 units, or other
users' sizes, describe earlier trees and name them. The present cell's operating points: "Operating
points" below.

Ports: en vbn vbp vmid vcm vdd vss (blocks.md's order, with vcm before vdd: the output that blocks.md lets
this cell add for the varactor's bias; the varactor and the vco take it as a port). en high = on; en low =
vbn at vss, vbp at vdd, vcm at vdd, no current.

## Topology and sizes
- Core, as drawn: N2 is 64 units of 64 fins (K = 64) and R1 {1570*rscale}; N1, N3, N4 as below, at the
  same densities, so na, pb and the mirrored unit currents sit where they sat with K = 8. The drop across
  R1 is 127.1 / 170.6 / 99.0 mV at tt / ss_hot / ff_cold against 71.1 / 96.1 / 55.2 (ring_bias_op.sp,
  Operating points below): at K = 8 the drop at ff_cold was about n Vt ln K of weak inversion, under four
  sigma of one unit's threshold; each doubling of K adds about n Vt ln 2 (15 to 18 mV at ff_cold), and
  about 100 mV at ff_cold needs K = 64. R1 is set for N1's unit current at tt (1.2706 uA against
  1.2710); at ss_hot and ff_cold it is -0.12 and +0.20 % off K = 8's. That holds because of the OTA's
  offset (next item): with nb = na, N2's drain (its Vds equals its Vgs, na - I R1) fell to 0.120 V at
  ss_hot, 3.5 Vt at 125 C, and the law moved -1.19 % there (attempts in
  docs/failures/bias-core-headroom.md). Mismatch: the drop rises by 1.79 times, and the core's share of
  the unit current's spread falls (bias_mc.sp: sigma 9.8 / 7.0 / 13.8 % at tt / ss_hot / ff_cold against
  12.0 / 8.4 / 16.7 %, Mismatch below). The paragraphs below describe K = 8 and earlier cells.
- Core (K = 8, the cell from 1ed66ed to 8a2a11c): beta multiplier. N1 (nmos_lvt l=40n, diode, m=64 units of 1 fin) and N2 (m=64 units of
  8 fins, K = 8) with R1 = {875*rscale} in N2's source; pmos mirror N3/N4 (pmos_lvt l=40n, m=32 units of
  1 fin each). About 80 uA a branch at tt, at the current densities of the cell of commit e576a33 (8, 8
  and 4 units, R1 7k, 10 uA a branch): the core is that cell's scaled by 8 (units x 8, R1 / 8), so that
  every node sits where it sat (na 0.290 V, pb 0.349 V, the drop across R1 71 / 96 / 55 mV at tt / ss_hot /
  ff_cold), the mirrored unit currents and vbn, vbp, vmid within 0.001 % and 0.01 mV of the cell before
  (bias_mc.sp's nominal figures), and each of the four arrays averages 8 times the units: the core's share of the unit
  current's spread falls by sqrt(8) (docs/failures/mismatch-bias-core.md has the attempts). The
  paragraph below is the cell of e576a33's, 10 uA a branch: N1 at 1.25 uA a fin (its density before, moderate
  inversion, gm/Id about 23 /V), N3/N4 at 2.5 uA a fin (theirs before). The branch current falls with R
  and rises with temperature, which keeps the mirrored unit currents within 1 % over the three corners
  (bias_mc.sp's nominal figures, below: 9.456 / 9.453 / 9.447 uA at tt / ss_hot / ff_cold, against
  9.388 / 9.428 / 9.350 uA with the cell before).
  Matching: the specification's 15 mV of threshold error is per transistor instance, whatever its
  size, so each matched device is an array of units, and n units average to 15/sqrt(n) mV. Each array
  is drawn as one instance of multiplicity m = n, which the nominal benches evaluate once; the mismatch
  netlist writer (benches/lib/mismatch.tcl) alone writes it out as its units N<k>_1 .. N<k>_n, each
  with its own offset (as charge_pump.md says for the pump's arrays). A threshold difference d between N1 and N2 moves the current by
  about d / (I R1 - I (1/gm1 - 1/gm2)); with K = 4 and single instances that denominator was about
  41 mV at tt, and one instance's 15 mV moved the output current 31 to 37 %; an error e in the pmos
  mirror's ratio moves it by about e (1 + 1/ln K). Hence: K = 8 (a larger ln K in both terms),
  twice the core current with R1 from 10k to 7k (the drop across R1 rises; the current was retuned
  to within 1 % of the cell before at tt), and arrays. Why not further (measured in decks of this
  cell, not kept, 2026-12-20): the pmos mirror at 8 units of 1 fin and the core's 5 uA (0.63 uA a
  fin) left the OTA's input pair with no drain-source voltage at ss_hot (pb rose to 0.42 V, nb sat
  58 mV above na, the unit current's supply sensitivity rose to 0.32 %/%): the pmos keep their 2.5
  uA a fin, and more pmos units need more core current. Source resistors on the pb mirror (80 kOhm a
  1-fin unit, 50 mV) halved the pmos terms but 3 of 30 seeded operating points failed to converge;
  l=80n pmos gained 15 % only. Done since: eight times the core current with 32 pmos units (above).
  What the core's scaling cost: 140 uA more supply current at tt (bias.sp, below), 96 instances more in
  the mismatch netlist (the bias 283 units), and nothing in the nominal benches (one instance each).
  K = 16 (N2 of 16 fins, R1 retuned, the drop 90 / 122 / 70 mV) with 4 times the units gave a linear
  spread at tt 1.1 points below K = 8's but bias.sp's .op at ff_cold failed at every R1 tried; K = 8 kept.
- OTA N25..N29: pmos_slvt input pair (low input common mode, ~0.29 V) with an nmos
  mirror load; it drives the pmos gates pb so that nb follows na. N3/N4 then see drain voltages that move
  together whatever vdd does: this cut the current's supply sensitivity from about 0.5 %/% to 0.15-0.2 %/%
  at tt. The pair is unequal: N26 (input nb) 12 fins, N27 (input na) 8 fins, so that it balances with nb
  about n Vt ln 1.5 above na (16.4 mV at tt, 20.8 at ss_hot, 13.2 at ff_cold: nb - na in bias_core_op.sp's
  runs), a drain that grows with temperature for N2 (0.140 V at ss_hot against 0.120 with equal pairs),
  and the core's law stays that of K = 8 within 0.2 %. N4's drain is that much lower than N3's, and N2's
  unit carries 0.4 % less than N1's (1.2651 against 1.2706 uA at tt). C2 (2 pF, pb to vdd) is its
  dominant pole: with K = 64 the 4096 fins of N2 put eight times the gate capacitance on na and eight
  times the drain junction on nb, and at 200 fF the core oscillated (5.8 ns period, pb 34 mV peak to
  peak at tt); the limit lies between 300 and 600 fF at ff_cold (a lone copy started from en, a scratch
  deck: docs/failures/bias-core-headroom.md), and 2 pF keeps a factor of 3 or more. (K = 8: N26 and N27
  8 fins each, C2 200 fF, stable at 50 fF.)
- vbn's feed since 6342bd6: N5 4 units of 1 fin on pb (the core's current, which rises with T/R: +18 % from
  tt to ss_hot) beside RX = {24k*rscale} from vc to y. vc - y is the follower N32's |Vgs| at its current
  (N33's less RX's), 0.258 / 0.257 / 0.259 V at tt / ss_hot / ff_cold, so RX carries that over R: 10.8 uA
  at tt, falling with R (-13 % at ss_hot, +18 % at ff_cold); it draws no current with en low (vc and y
  both clamped to vss). About half of each: N6 takes 4.26 / 4.36 / 4.47 uA a unit at tt / ss_hot /
  ff_cold, and a ring stage 521.4 / 521.4 / 544.0 uA (521.5 / 558.7 / 494.2 with N5 at 7 units alone),
  benches/unit/ring_bias_op.sp on this cell (transistors). The ring's tails sit at the replica's current
  or near it at every corner, not 7 % above it at ss_hot, and at ss_hot the stage's current moves 0.570 %
  for 1 % of vdd (0.735 before: less current in the same stack). N5 at 5 units with RX 54k gave +5.9 %
  from tt to ss_hot at 488 uA, 4 with 30k +2.6 % at 491 uA, 4 with 26k +1.0 % at 510 uA (the same deck,
  netlists edited in a scratch folder): RX's share moves y up toward the tails' drain (0.116 / 0.137 /
  0.101 V with 24k), which lowers the tail-to-replica ratio, so the share that holds the current flat is
  a little over the 26 % that the two laws alone would give. The cost: N5's 4 units average fewer
  offsets than 7 (bias_mc.sp not rerun), and the vbn users' currents follow the new law (the pump's
  current at ss_hot falls with the ring's, not rerun: cp_dc.sp). The paragraph that follows is the cell
  before 6342bd6.
- vbn (before 6342bd6): replica N6 (nmos_lvt l=40n, m=5 units of 1 fin) fed by N5 (m=7 units of 1 fin on pb): 7/4 of a
  pmos unit pair's share of the core (N3, N4 32 units each). At DC on the tree of 8a2a11c
  (ring_bias_op.sp; Operating points, below) N6 carries 3.71 / 4.40 / 3.40 uA a unit at tt / ss_hot /
  ff_cold (18.6 uA in all at tt), in triode at every corner: y 0.086 / 0.118 / 0.066 V against vdssat
  0.150 / 0.198 / 0.117 V. (With 2 units, the cell before cb525b7, N6 took 18.2 uA at y 0.164 V: 9.1 uA a
  fin.) Its gate, the core's output vc, is driven by the pmos_slvt
  follower N32 (12 fins, m=4 units of 3 fins, biased by N33, m=12 units of 1 fin, 28.8 uA;
  arrays since commit 1ed66ed, 1 and 4 instances before, the same fins and densities), so N6's drain (y) sits at about vc - 0.28 V
  at tt, the drain range of the blocks that use vbn, and N5 keeps its headroom at ss_hot. C3 (100 fF) on
  y compensates that loop. N32 and N33 were 2 fins each (4.8 uA); both grew together (to 3, then to 12)
  so that the follower slews the filter's capacitor faster at the same current density, hence the same
  gate-source voltage, the same y and the same vbn (N33 alone at 3 fins moved vbn by 10 mV: see
  docs/failures/bias_vbn_filter.md). 12 fins: CF is 10 pF, and 10 pF x 0.45 V / 28.8 uA = 156 ns at tt,
  the start that the 2 pF filter had with 3 fins.
  N6 is 5 units of 1 fin since 1797781 (6 in e91ab65, whose figures follow; the figures above are of 2 units): the ring's tails run at under half their
  former density (8 units of 14 fins a tail, cells/ring_stage.md), and the replica with them, about 3 uA a
  fin, vbn 0.363 / 0.391 / 0.346 V at tt / ss_hot / ff_cold (0.448 / 0.507 / 0.410 with 2 units). A ring
  stage draws 458.6 / 512.6 / 432.9 uA with 6 units, 521.5 / 558.7 / 494.3 with 5 (commit cb525b7), 572 / 573 /
  556 with 4 and a 160-fin cascode (522.5 / 485.0 / 514.0 with 2 units and the 56-fin tails;
  benches/unit/ring_tail.sp, transistors, 2026-12-20): 6 units, because at ss_hot the ring's supply
  pushing fell from 0.144 to 0.058 %/% for those 9 % of current (docs/failures/vco-pushing-lock-ss.md). At
  that density y sits at 0.075 / 0.102 / 0.058 V, below the tails' drain (0.15 V), so a user's current per
  fin, relative to N6's, rises at ss_hot: vbn's users grew to keep their currents (the pump's N17 2 fins ->
  5 units of 1, the out_buffers' tails 5 -> 2 units of 6 fins); the pump's amplifier tails (NA1, N7 on vbn)
  carry about 43 % of their former current. vbn's move for 1 % of vdd at ss_hot is 0.112 mV with the ring's
  tails (0.436 before).
- vcm, the varactor's cm-biased slices' gate level (since b5d350a): a replica of the ring's outputs' common
  mode, vdd - I R/2. A tail N44 (nmos_lvt l=40n, m=8 units of 1 fin, gate on the port vbn, after the
  filter) under a cascode N45 (nmos_slvt l=20n, 24 fins, gate vbn) draws 1/14 of a stage's current
  through RV = {5.19k*rscale} from vdd (750/2 x 14 = 5.25k, trimmed so that vcm is the balanced stage's cm
  at tt); CV = {10p*cscale} across RV. Units: 8, as a ring tail, so that their offsets average to 5.3 mV.
  The cascode at the ring's 320/112 of a tail fin: with vcm at 0.40 V at ss_hot it has the headroom that
  the ring's lacks under the pair's source (0.20 V), so the replica's current holds with vdd, and vcm
  moves 0.36 mV against vdd for 1 % of vdd at ss_hot where the outputs' common mode moved 1.77 mV
  (benches/unit/ring_tail.sp, transistors, b5d350a; the rest is vbn's own move). CV holds vcm to vdd above RV CV's
  pole (3.1 MHz at tt), as the loop filter holds vctrl, so that a fast supply step does not move the cm
  slices' Vgs; its noise (the replica's current through RV) is filtered above that pole. vcm at the
  balanced stage on b5d350a's feed: 0.502 / 0.404 / 0.576 V at tt / ss_hot / ff_cold with RV 5.25k, before its
  trim (cm 0.504 / 0.424 / 0.577): 20 mV low at ss_hot, where the ring's own stack loses current in triode
  and the replica does not; on 6342bd6's feed 0.5043 / 0.4314 / 0.5620 V (cm 0.5045 / 0.4402 / 0.5616), its
  move against vdd for 1 % of vdd -0.075 / -0.357 / -0.043 mV. 37 uA at tt
  (26 uW). en low: N44 and N45 off (vbn at vss), vcm at vdd through RV. Not simulated on it: bias_start.sp,
  bias_noise.sp (vcm's noise is not in the random-jitter estimate: the noise bench holds vcm at its DC).
- vbn filter: vc reaches the port vbn through RF = {50k*rscale}, with CF = {10p*cscale} from the port
  to vss: one pole at 318 kHz at tt (241 kHz at ss_hot, 441 kHz at ff_cold, with rscale and cscale),
  24 times below the loop's 7.6 MHz: the core's white 78 nV/sqrt(Hz) at vc becomes 3.3 nV/sqrt(Hz) at
  the port at 8 MHz (tt, bias_noise.sp, below). R and C: RF sets the DC drop that the users' gate
  current makes across it, which moves vbn with temperature and with who loads it; the pole sets the
  noise above it; CF is what the follower must charge at start. A first cut of 500 kOhm and 2 pF
  (159 kHz, 2.3 nV/sqrt(Hz) at 8 MHz) dropped 1.16 mV in the oscillator bench's deck at ss_hot (about
  2 nA: the oscillating ring's gates and the deck's rshunt) and the loop's preset moved with it
  (docs/failures/bias_vbn_filter.md); RF is ten times smaller here, so that drop is ten times smaller
  (about 0.1 mV at 2 nA), and CF five times larger keeps the pole at twice the first cut's. RF's own
  4kTR (29 nV/sqrt(Hz) at tt) adds to the core's below the pole, where the loop suppresses it. A still
  larger CF would cut the noise further but needs a larger follower to start in time; a larger RF
  brings the drop back. The users' gates in bias_noise.sp's deck (held, not oscillating) draw 2.1 /
  11.3 / 0.8 uV across RF at tt / ss_hot / ff_cold (42 / 196 / 18 pA). In the oscillator bench's
  deck at ss_hot (band 13, vctrl 0.405 V, its rshunt of 1e9 from every node, a copy of the vco bench's
  deck run for 30 ns from its operating point, 2026-12-19, not kept) vc - vbn is 0.098 mV at the
  operating point, 0.138 mV once the ring has started (its first ns), and 0.137 mV at 30 ns, slowly
  falling: against 1.16 mV with the first cut in the same deck.
- Start-up bypass: a transmission gate N37 (nmos_slvt, 8 fins, gate sn) and N38 (pmos_slvt, 8 fins,
  gate sp) across RF (8 fins: its on-resistance into 10 pF stays well under the follower's slew; the
  nmos has only vdd - vc, 0.25 V, of gate drive). sn is high while en is low (vbn then follows vc, which N17 clamps to vss) and
  stays high after en rises until the timer RT = {1.5meg*rscale} into CT = {330f*cscale} (from en; N39,
  gate enb, resets CT while en is low) crosses the threshold of the inverter N40/N41 (lvt, 1 fin);
  N42/N43 give sp. The bypass opens 326 ns after en rises at tt (444 at ss_hot, 231 at ff_cold: the RC
  moves with rscale x cscale), 1.8 to 1.9 times after vbn has come within 2 mV through it
  (bias_start.sp, below), and before 600 ns at every corner. Once open it has no voltage across it
  (vc = vbn), so it neither leaks between them nor adds noise; its junctions' leakage to the rails is
  part of the drop above. The inverters' slow input (CT's ramp) costs a few uA for some tens of ns
  once, after en rises, and nothing in steady state (tm at en, sn at vss, sp at vdd). With en low they
  and the bypass add 0.9 nA (tt) to 33 nA (ss_hot) of leakage with the 12-fin follower and the 8-fin
  bypass (0.4 to 11 nA with 3 and 2 fins); sram inverters cut the inverters' part, but the operating point of bias.sp's deck then failed at ff_cold and that of bias_start.sp
  at tt (docs/failures/bias_vbn_filter.md).
- vbp (since ef6be5b): the core's pmos gate pb itself, through RB = {1k*rscale} (a wire: the gates on vbp
  draw no DC current, so vbp = pb at DC), with C1 = {100f*cscale} from vbp to vdd. vbp's only user is the
  charge pump (its source N1 and replica NR1, units of pmos_lvt l=80n; its pmos tails and its vbt feeder,
  l=40n): one mirror from the core, whose pmos units run at 2.5 uA a fin (gm/Id about 13 /V, the core's tap
  of least gm/Id). The branch before, a replica N8 (2 units of pmos_lvt l=40n) fed by N7 (16 units on na)
  with its gate driven by the follower N9 (sink N10, C1 on its node x, clamp N19), put two more mirrors
  between the core and the pump, the first at na's 1.27 uA a unit and 22.5 /V; as many units as made its
  share small cost four times the current for each halving (docs/failures/mismatch-pump-reference.md, try 1:
  N7 and N8 at 64 units each still gave 4.0 and 2.5 % of the pump current's spread, and the core through na
  11.3 %, against 8.9 % through pb). With en low N16 (pb) and N18 (vbp) both hold vbp at vdd. vbp's level
  is pb's: 0.349 / 0.305 / 0.385 V at tt / ss_hot / ff_cold (cp_lock_op.sp, ef6be5b; 0.176 / 0.049 /
  0.264 V before), 0.3488 / 0.3047 / 0.3854 V on 7e7a3d2 (cp_lock_op.sp at the lock points of the `.ci/run`
  of d4e15a0, transistors), and bias_core_op.sp on 7e7a3d2 reads pb 0.3488 / 0.3047 / 0.3854 V with I R1
  127.1 / 170.6 / 99.0 mV. The pump's source units take their vdssat from this gate: 0.168 / 0.255 / 0.117
  V at tt / ss_hot / ff_cold, which is what makes the up current fall toward vdd - 0.15 V (-13 / -23 / -7 %
  against its N = 16 lock-point value, cells/charge_pump.md); a pmos core at a lower density would lower it
  and move the core's law. The pump's dummy-node buffer fix of 7e7a3d2 changed nothing in this cell. benches/unit/bias.sp and bias_mc.sp still name N7, N8, N9, N10, N19 and node x, and fail
  on this cell until those lines go.
  bias_start.sp on ef6be5b (`make unit DECK=benches/unit/bias_start.sp CORNER=C`, transistors,
  2026-12-21), tt / ss_hot / ff_cold: vbp within 2 mV 11.0 / 14.7 / 11.3 ns after en rises (8.7 / 13.5 /
  7.9 ns in the table below, the cell before the unit arrays); vbn within 2 mV 156.8 / 203.6 / 123.7 ns,
  its error at 600 ns 0.0030 / 0.0075 / 0.0012 mV, at 768 ns 0.0021 / 0.0057 / 0.0007 mV, the bypass open
  at 325.8 / 444.1 / 231.3 ns; en falls: vbn under 10 mV in 127.8 / 201.9 / 81.2 ns. At ff_cold the deck's
  first .op (its final_* lines) found no operating point (gmin and source stepping and the transient op
  failed, a singular matrix at the pump's NA8); an op-only copy of the deck on the tree of ae78a09 failed
  the same way, so it is not this change's; the transient's own operating point then converged by
  dynamic gmin stepping, and the figures above are from that run. This deck had not been run at ss_hot
  or ff_cold on the cell of 1ed66ed.
- vmid: pmos_lvt diode N11 (m=6 units of 8 fins) from vdd at about 2.6 uA a fin, where its |Vgs| is close to
  0.35 V at all three corners (a near zero-temperature-coefficient point), sunk by N12 (m=8 units of 12
  fins: 96 fins against N1's 64, about 122 uA at tt). vmid follows vdd (0.95-0.98 V/V). Its drive: pull-up is
  the diode, pull-down the sink; the filter's preset from vdd (C1 79 pF, tied to vmid by hold's switch on
  its node) is slewed by the sink and ends on the diode's 1/gm with C1. Until commit 2c67a29 both were
  half (4 and 6 fins a unit, about 62 uA): the preset then ended 1.5 to 3.4 us after en, past the logic's
  BIAS_WAIT (docs/failures/filter-preset-into-search.md); twice the fins a unit, the same units, keep the
  density (vmid's level, its tempco and its supply slope) and the mismatch netlist's instance count
  (under the specification's 15 mV an instance, vmid's spread is the units', unchanged). Cost: the sink's
  62 uA more from vdd (below).
- Start-up: N21 (pmos_rvt, weak, gate na) from vdd and the enable switch N20 (pmos_rvt, gate enb)
  below it raise st while na is low; N24 then pulls pb down and na up; once the core runs N22
  (nmos_slvt, 4 fins on na) holds st at ~10 mV and N24 is off. N21 sits on vdd (not below N20) so
  that with en low it holds their middle node sm at vdd instead of leaving it between two off devices.
- en low: N15, N16 (na, pb), N17 (vbn), N18 (vbp), N31 (nb), N34 (y) clamp the nodes and
  N30 opens the OTA's load so that the OTA cannot hold itself on through leakage (see
  docs/failures/bias_off_leak.md). N35 (pmos_lvt, 2 fins, gate en) ties vmid to vdd and N36
  (pmos_lvt, 1 fin, gate en) ties the OTA load's source sl to vdd: without them those nodes (and
  sm) were held by leakage alone with en low, pA at -40 C, and ngspice's DC operating point failed
  at ff_cold in a deck with an off copy (docs/failures/bias_ff_op.md). Both pull toward vdd,
  where no path to vss is on: the off current is 3.8 / 90 / 0.67 nA (tt / ss_hot / ff_cold), against
  3.7 / 90 / 0.55 nA before. enb from the inverter N13/N14.
- Supply current at tt: 162.5 uA with this cell (bias_mc.sp's operating point, vbn's loads at 0.18 V;
  +10 uA, the core's second 5 uA a branch). The split below is the cell before's: 151.2 uA (core 10.1, OTA 4.7, vbn 47 (N5 18.2, N33 28.8), vbp 25.7 (N7
  21.0, N9 4.8), vmid 61.5, start-up N21 2.3). The branch figures are device currents at the DC
  operating point of one copy with benches/unit/bias.sp's X5 loads (200 fins of gate on vbn, 40 on
  vbp), transistors, in a deck made for it and not kept, run on the tree of commit b555894,
  2026-12-19 (bias.sp itself does not print them), N33 scaled from 4.8 uA at 2 fins to 12 fins; the
  total, 151.2 uA, is bias.sp's supply current at tt in the table below (127.3 uA before the filter:
  +23.9 uA, N33's ten more fins, 17 uW; the filter and its timer draw nothing in steady state).
- With en low vmid now sits at vdd (at ff_cold it sat 68 mV below vdd, on leakage, before).

## Operating points on the tree of 6342bd6 (transistors)
benches/unit/ring_bias_op.sp and ring_tail.sp (`make unit DECK=... CORNER=C`, 2026-12-21): this cell with
four ring stages and two out_buffers on vbn, DC. In brackets the tree of 8a2a11c (the next section).

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| replica N6: current a unit (uA) | 4.261 (3.715) | 4.361 (4.399) | 4.472 (3.403) |
| replica N6: Vds (y) / vdssat (V); gm/gds | 0.116 / 0.150; 3.25 | 0.137 / 0.191; 2.45 | 0.101 / 0.121; 4.11 |
| vc - y, N32's abs(Vgs), RX's voltage (V) | 0.258 | 0.257 | 0.259 |
| vbn (V) | 0.3736 (0.3736) | 0.3937 (0.4052) | 0.3604 (0.3543) |
| vbn's move for 1 % of vdd (mV) | 0.016 | 0.140 | 0.005 |
| a ring stage (uA) | 521.4 (521.5) | 521.4 (558.7) | 544.0 (494.2) |
| vcm (V); its move against vdd for 1 % of vdd (mV) | 0.5043; -0.075 | 0.4314; -0.357 | 0.5620; -0.043 |
| the out_buffers' tails, both units (uA) | 44.3 | 32.9 | 51.3 |

The replica is still in triode (34 / 54 / 20 mV under its vdssat), nearer the tails' drain than before
(y 0.116 against m 0.154 V at tt), so the tails take 1.09 / 1.07 / 1.09 times its current a fin.
benches/unit/cp_dc.sp on this tree: the pump's current at mid rail 51.22 / 50.20 / 54.70 uA (51.2 / 54.4 /
49.8 before). benches/unit/bias_start.sp on this tree (tt / ss_hot / ff_cold): vbn within 2 mV 145.9 / 193.1 / 115.4 ns
after en rises (154.7 / 200.9 / 121.9 before), its error at 600 / 768 ns 0.0030 / 0.0021, 0.0068 / 0.0052,
0.0013 / 0.0008 mV, the bypass opens at 325.8 / 444.1 / 231.3 ns. Not rerun: bias_mc.sp (N5 at 4 units averages fewer offsets than 7), bias.sp,
bias_noise.sp.

## Operating points (transistors)
benches/unit/ring_bias_op.sp (`make unit DECK=benches/unit/ring_bias_op.sp CORNER=C`): this cell with four
ring stages and two out_buffers on vbn, DC; vdssat, gm, gds are BSIM-CMG's operating-point values. The
cell as drawn (K = 64, R1 1570, N26 12 fins; C2 is not in a DC figure), 2026-12-21, in brackets the cell
of K = 8 on the tree of commit 8a2a11c, whose cells are those of the `.ci/run` of 96bf676:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| I R1, the core's drop (mV) | 127.1 (71.1) | 170.6 (96.1) | 99.0 (55.2) |
| core unit current, N1 / N2 (uA) | 1.2706 / 1.2651 (1.271 / 1.270) | 1.4899 / 1.4767 (1.492 / 1.492) | 1.1628 / 1.1592 (1.160 / 1.160) |
| N2's Vds / vdssat (V) | 0.179 / 0.076 (0.221 / 0.080) | 0.140 / 0.098 (0.194 / 0.104) | 0.204 / 0.061 (0.237 / 0.064) |
| replica N6: current a unit (uA) | 3.714 (3.715) | 4.393 (4.399) | 3.410 (3.403) |
| replica N6: Vds (y) / vdssat (V); gm/gds | 0.086 / 0.150; 1.55 | 0.118 / 0.198; 1.48 | 0.066 / 0.117; 1.57 |
| vbn / vc (V) | 0.3736 / 0.3736 (0.3736 / 0.3737) | 0.4050 / 0.4051 (0.4052 / 0.4052) | 0.3545 / 0.3545 (0.3543 / 0.3544) |
| vmid (V) | 0.3464 (0.3463) | 0.3035 (0.3034) | 0.3826 (0.3827) |
| a ring stage's current (uA) | 521.3 (521.5) | 558.2 (558.7) | 495.3 (494.2) |
| a ring tail's current a fin at its 0.154 / 0.154 / 0.135 V of drain (uA) | 4.65 (4.66) | 4.98 (4.99) | 4.42 (4.41) |

- The replica runs in triode at every corner (64 / 80 / 51 mV under its vdssat), the tails it sets in
  saturation or at its edge at a higher drain: their current a fin is 1.25 / 1.13 / 1.30 times the
  replica's, so the ratio moves with the corner, and the ring's current rises 7.1 % from tt to ss_hot
  (ring_stage.md, operating points).
- I R1 is 127 / 171 / 99 mV (71 / 96 / 55 with K = 8): the core's threshold offsets act on that drop
  (Mismatch, below).
- The out_buffers' tails at the ring's balanced output: 44.3 / 31.7 / 47.3 uA (two units of 5 fins) at
  0.129 / 0.072 / 0.211 V of drain against 0.150 / 0.198 / 0.117 V of vdssat: in triode at tt and ss_hot
  (out_buffer.md).
docs/operating-points.md has these with the other cells' limits, and that RT (1.5 MOhm) is not
buildable as a resistor.

## Mismatch: benches/unit/bias_mc.sp
### On the cell as drawn (K = 64, R1 1570, N26 12 fins)
`tclsh benches/unit/unit_form.tcl benches/unit/bias_mc.sp CORNER`, transistors, 2026-12-21, the cell as drawn
but C2 at 200 fF (C2 is not in a DC operating point); in brackets the same deck on the cell of 8a2a11c
(K = 8), the same day. 287 units in the unit form, the same draws (the units and their order did not
change). Every one of the 30 operating points converged at each corner (the deck's .nodeset of na, nb, pb).

| figure (30 samples, sigma +-13 %) | tt | ss_hot | ff_cold |
|---|---|---|---|
| nominal vbn unit current (uA), drain 0.18 V | 4.8206 (4.8220) | 5.2681 (5.2744) | 4.6453 (4.6354) |
| nominal vbp unit current (uA) | 10.2721 (10.2744) | 9.8806 (9.8873) | 10.2299 (10.2116) |
| vbn unit current sigma (%) | 9.84 (12.02) | 7.04 (8.40) | 13.75 (16.72) |
| worst of 30 (%) | 23.4 (25.7) | 14.5 (18.0) | 35.8 (39.9) |
| vbp unit current sigma (%) | 12.24 (14.02) | 5.52 (6.29) | 19.29 (22.05) |
| vmid sigma (mV) | 13.8 (15.0) | 14.5 (15.6) | 13.5 (14.7) |

The nominal unit currents move -0.03 / -0.12 / +0.21 % (vbn's) and -0.02 / -0.07 / +0.18 % (vbp's). The
core's share fell (the drop across R1 1.79 times larger); what is left is led by the pmos mirror's N4 and
by the replica's mirror N5 / N6 and the follower (the K = 8 budget below), which this change does not
touch. The linear budget was not rerun on this cell.

### On the cell of K = 8 (the core scaled by 8, N32 and N33 as arrays; N6 m=5 of commit cb525b7)
`tclsh benches/unit/unit_form.tcl benches/unit/bias_mc.sp CORNER`, transistors, 2026-12-20, on the tree
of commit 1ed66ed (283 units of the cell; the deck now starts each operating point from a .nodeset of
na, nb and pb, see the deck). Before: the same deck on the cell of cb525b7 (the e576a33 core, N6 m=5),
the linear budget only (its 30 samples failed to converge at tt without the start, and were not rerun
with it).

| figure (30 samples, sigma +-13 %) | tt | ss_hot | ff_cold |
|---|---|---|---|
| nominal vbn unit current (uA), drain 0.18 V | 4.822 | 5.274 | 4.635 |
| nominal vbp unit current (uA) | 10.274 | 9.887 | 10.212 |
| vbn unit current sigma (%) | 12.0 | 8.4 | 16.7 |
| worst of 30 (%) | 25.7 | 18.0 | 39.9 |
| vbp unit current sigma (%) | 14.0 | 6.3 | 22.1 |
| vmid sigma (mV) | 15.0 | 15.6 | 14.7 |

With N6 m=6 (commit e91ab65; the deck's list with n6_6, 284 units; so every draw after N6's units lands
on another unit than above), the same day: nominal vbn unit current 4.249 / 4.712 / 4.065 uA, its sigma
15.4 / 9.9 / 21.5 % (worst of 30: 35.0 / 21.2 / 49.9 %), vbp 10.8 / 5.3 / 17.0 %, vmid 11.7 / 12.1 /
11.3 mV; the linear budget was not rerun on it.

Linear budget of the vbn unit current at tt (each array's units all at +15/sqrt(n) mV, one array at a
time, DC; scratch deck of the same form, not kept): N4 6.64 %, N5 5.57, N6 4.49, N1 3.51, N2 3.46,
N32 3.27, N3 2.96, N33 2.00, the OTA's four devices 0.9 to 1.1 each: 12.1 % as a root sum of squares.
On cb525b7's cell: N4 18.4, N1 9.9, N2 9.7, N3 8.3, N32 6.2, N5 5.6, N6 4.5, N33 3.5: 26.6 % (N32's
operating point failed in that deck, with the start too; 6.2 % is N32's figure on the core scaled by 4,
the same replica: the follower's share does not depend on the core's size). At
ff_cold on that cell N4 25.1, N1 12.8, N2 12.7, N3 11.5, N5 8.1, N32 8.1, N6 6.1, N33 5.0. Now the
pmos mirror's N4 (the core's share and its mirror to N5) leads, then N5 and N6 (the replica's mirror,
7 and 5 units): the three are 9.8 of the 12.1 %. vbp (tt): N1 6.0, N7 6.4, N3 5.1, N4 5.1, N8 4.0,
N2 2.6, N10 2.2, N9 1.6.

### On the cell of commit e576a33 (K = 8, 10 uA a branch, N6 m=2)
One copy with bias.sp's X5 gate loads; the users' unit devices (nmos_lvt l=40n, 1 fin, on vbn at a
drain of 0.18 V; pmos_lvt on vbp at vdd - 0.25 V) read what a user gets. Every transistor unit of
the cell (101) gets its own delvtrand from a Gaussian of 15 mV (ngspice's sgauss after setseed 1: the
same 30 samples each run), one DC operating point a sample. The units exist only in the mismatch
writer's unit form of the netlist, so the deck runs there: `tclsh benches/unit/unit_form.tcl
benches/unit/bias_mc.sp CORNER` (benches/unit/unit_form.tcl: the writer's units at nil offsets, 1e-12 V,
then the deck's alters). Transistors, 2026-12-20, on the tree of commit e576a33 (the arrays as instances
of multiplicity m): every figure of the table below to its last digit, at all three corners, the same
as the same deck's on the arrays drawn as separate unit instances (commit 405aa9c, `make unit`).
"before": the same deck with the cell before's 43 instances (its
netlist from the previous commit, the deck's device list made from it; a copy of the deck, not kept); at
tt one of its 30 operating points failed to converge, which fails the deck, so its tt figures are of the
29 others (the same draws, in a scratch deck of the same form).

| figure (30 samples, sigma +-13 %) | tt | ss_hot | ff_cold |
|---|---|---|---|
| nominal vbn unit current (uA); before | 9.456; 9.388 | 9.453; 9.428 | 9.447; 9.350 |
| nominal vbp unit current (uA); before | 10.274; 10.206 | 9.887; 9.867 | 10.212; 10.112 |
| vbn unit current sigma (%); before | 18.6; 55.0 | 10.7; 34.9 | 27.2; 77.3 |
| worst of 30 (%); before | 38.3; 122.6 | 22.7; 79.0 | 60.4; 208.6 |
| vbp unit current sigma (%); before | 25.9; 61.1 | 10.9; 30.3 | 40.9; 102.6 |
| vmid sigma (mV); before | 23.4; 75.0 | 23.5; 81.6 | 23.0; 70.2 |

Where the rest comes from (tt, one instance at a time at +15 mV, summed as squares; same deck form, not
kept): the vbn unit current's 24 % (linear) is N4 16.5 %, N2 9.8 %, N1 9.1 %, N3 7.2 %, N5 6.0 %, N6
5.0 %, N32 2.6 %, the OTA's four devices about 0.8 % each; vbp's adds N7 (7.1 %) and N8 (4.1 %). The
cold corner is worst: at -40 C the devices' gm/Id is highest. Not met: a figure near 5 % needs the pmos
mirror's share cut (more units at a higher core current, or degeneration that converges).

## benches/unit/bias.sp with vmid's diode and sink at twice the fins a unit (commit 2c67a29)
`make unit DECK=benches/unit/bias.sp CORNER=C`, transistors, 2026-12-22, the cell of commit 2c67a29 (N11 6
units of 8 fins, N12 8 units of 12) against the cell of 7c4bcf3 (4 and 6 fins) in brackets, the same deck
on the same day:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| vmid (V) | 0.346368 (0.346368) | 0.303495 (0.303502) | 0.382619 (0.382619) |
| d vmid / d vdd | 0.9797 (0.9798) | 0.9619 (0.9619) | 0.9852 (0.9852) |
| supply current (uA) | 371.4 (309.4) | 426.2 (354.4) | 348.1 (290.7) |
| supply current, en low (nA) | 10.1 (7.8) | 303.3 (260.9) | 1.47 (0.94) |
| vmid preset of 62 pF from vdd to within 10 mV (ns) | 258 (480) | 280 (514) | 245 (460) |
| saturation margin N11 / N12 (V) | 0.192 / 0.244 (0.192 / 0.244) | 0.119 / 0.170 (0.119 / 0.170) | 0.238 / 0.302 (0.238 / 0.302) |

The sink's current doubles (+62 / +72 / +57 uA from the supply); vmid's level moves by 7 uV at most
and its supply slope by 0.0001. With en low the larger N12 and N11 leak 2 to 42 nA more. The filter's
preset with this bias: cells/loop_filter.md (benches/unit/filter_preset.sp). Not rerun on this cell:
bias_mc.sp (the same units: vmid's spread is set by the units' count, not their fins, under the
specification's 15 mV an instance), bias_noise.sp, bias_start.sp (vbn's start: filter_preset.sp gives vbn
within 2 mV 178 / 236 / 143 ns after en, as before).

## benches/unit/bias.sp on the cell as drawn (K = 64)
`make unit DECK=benches/unit/bias.sp CORNER=ss_hot`, transistors, 2026-12-21, the cell as drawn; in
brackets the K = 8 cell's figures of the table below (1ed66ed). ss_hot: the deck's .op converged (X1..X6);
nmos unit current at drain 0.15 / 0.25 / 0.35 V 4.93 / 5.71 / 6.00 uA (4.94 / 5.72 / 6.01), pmos 7.17 /
9.88 / 11.45 (7.18 / 9.89 / 11.46); per 1 % of vdd nmos 0.048 %/% (0.10), pmos 0.49 (0.53); d vmid / d vdd
0.962 (0.954); supply current 351.6 uA (352.9), en low 270.8 nA (270.8); vbn within 2 % 204.4 ns after en
rises and 176.2 after the supply ramp (162.5 / 114.5), vbp settled 88.3 ns (11.3: C2 ten times larger),
the vmid preset within 10 mV 511 ns (471); saturation margins at ss_hot N1 0.156, N2 0.042 (0.090), N3
0.134, N4 0.113 V. At tt the deck's .op converged (X1..X6: vbn / vbp / vmid 0.37363 / 0.17444 / 0.34637 V, 305.6 uA), its
transient had not finished when this was written; ff_cold was not run; bias.sp's .op cut from
the deck failed at ff_cold as on 8a2a11c's cell (docs/failures/bias-core-headroom.md).

## benches/unit/bias.sp on the cell of K = 8 (1ed66ed)
The deck of `make unit DECK=benches/unit/bias.sp CORNER=...` run in a folder of its own on the
netlists of the tree of commit 1ed66ed (the core scaled by 8, N6 m=5), transistors, 2026-12-20:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| .op alone: vbn / vbp / vmid (V) | 0.37365 / 0.1744 / 0.3463 | 0.40524 / 0.0487 / 0.3034 | failed |
| vbn at 1400 ns (V) | 0.37365 | 0.40524 | 0.35438 |
| nmos unit current, drain 0.15 / 0.25 / 0.35 V (uA) | 4.63 / 5.08 / 5.27 | 4.94 / 5.72 / 6.01 | 4.50 / 4.82 / 4.99 |
| pmos unit current, drain vdd-0.15 / -0.25 / -0.35 V (uA) | 8.04 / 10.27 / 11.41 | 7.18 / 9.89 / 11.46 | 8.59 / 10.21 / 10.95 |
| nmos / pmos unit current per 1 % of vdd (%) | 0.005 / 0.17 | 0.10 / 0.53 | 0.001 / 0.17 |
| d vmid / d vdd | 0.978 | 0.954 | 0.985 |
| supply current (uA) | 306.0 | 352.9 | 282.9 |
| supply current, en low (nA) | 7.9 | 270.8 | 0.82 |
| vbn within 2 % after en rises / after the supply ramp (ns) | 132.8 / 100.3 | 162.5 / 114.5 | 108.6 / 91.5 |
| vbp settled after en rises (ns) | 8.4 | 11.3 | 8.8 |
| vmid preset of 62 pF from vdd to within 10 mV (ns) | 447 | 471 | 432 |

The deck's .op at ff_cold failed (dynamic gmin, true gmin and source stepping, "trouble with node
x1.na"); its transient, from uic, ran, and the ff_cold column is from it. The same .op cut from the deck
(its netlist part with an op alone) failed on the cell of cb525b7 too, and converged with either the
unpowered copy X1 or the en-low copy X3 taken out: a start from zero of several copies, not this cell's
operating point (bias_mc.sp's 30 at ff_cold converge with the start). Supply current: +140 uA at tt,
the core's 8 x 20 uA against 20 (the cell of cb525b7 not rerun here; 162.5 uA on e576a33's). The off
current is 7.9 nA at tt and 271 nA at ss_hot (4.9 and 133 on e576a33's cell; cb525b7's not run in this
deck, so the rise is not split between its N6 and the core's fins). vbn's start is shorter than on
e576a33's cell (152 ns at tt): vbn is 0.374 V against 0.448, less for the follower to slew into CF (not
split by a run either). Saturation margins
(|vds| - vdssat) of the core at ss_hot: N1 0.156, N2 0.090, N3 and N4 0.134 V, as on e576a33's cell;
N33's units 0.019 V at ss_hot (in triode by design before); N6 -0.06 to -0.08 V (the replica, y low
with N6 m=5).

benches/unit/bias_start.sp on the same netlists (1ed66ed, N6 m=5), tt / ss_hot / ff_cold: vbn within
2 mV 154.7 / 200.9 / 121.9 ns after en rises (172.5 at tt on e576a33's cell; 173 / 232 / 129 on the cell
before the arrays), its error at 600 / 768 ns 0.0030 / 0.0021, 0.0078 / 0.0059, 0.0012 / 0.0007 mV, the
bypass opens at 325.8 / 444.1 / 231.3 ns, vbp within 2 mV 9.7 / 13.0 / 10.7 ns, en falls: vbn below 10
mV in 127.8 / 201.9 / 81.2 ns. bias_noise.sp was not run on this cell.

### On the cell of commit e576a33
`make unit DECK=benches/unit/bias.sp CORNER=...`, transistors, 2026-12-20, on the tree of commit e576a33
(the arrays as instances of multiplicity m); in brackets the cell before the unit arrays (the bias.sp
table below):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| .op alone: vbn / vbp / vmid (V) | 0.44824 / 0.1744 / 0.3463 | 0.50730 / 0.0487 / 0.3034 | 0.41023 / 0.2637 / 0.3827 |
| .op with pump and filter: idle vctrl (V) | 0.346 (0.346) | 0.305 (0.306) | 0.381 (0.382) |
| nmos unit current, drain 0.15 / 0.25 / 0.35 V (uA) | 8.82 / 10.30 / 10.84 | 8.55 / 10.81 / 11.72 | 9.01 / 10.01 / 10.42 |
| pmos unit current, drain vdd-0.15 / -0.25 / -0.35 V (uA) | 8.04 / 10.27 / 11.41 | 7.18 / 9.89 / 11.46 | 8.59 / 10.21 / 10.95 |
| nmos / pmos unit current per 1 % of vdd (%) | 0.015 / 0.17 (0.02 / 0.17) | 0.20 / 0.53 (0.21 / 0.53) | 0.002 / 0.17 (0.005 / 0.18) |
| d vmid / d vdd | 0.978 (0.977) | 0.954 (0.951) | 0.985 (0.984) |
| supply current (uA) | 162.5 (151.2) | 180.3 (167.8) | 152.4 (141.6) |
| supply current, en low (nA) | 4.88 (4.67) | 132.9 (123.0) | 0.70 (0.70) |
| vbn within 2 % after en rises / after the supply ramp (ns) | 151.8 / 119.1 (153 / 120) | 191.6 / 143.3 (192 / 144) | 124.3 / 106.5 (125 / 107) |
| vbp settled after en rises (ns) | 8.8 | 11.4 | 9.3 |
| vmid preset of 62 pF from vdd to within 10 mV (ns) | 447 (450) | 471 (472) | 433 (436) |

Supply current: +11 to 12 uA, the core's second 5 uA a branch (twice the core current) and the pmos
arrays' share. Saturation at ss_hot, as for the cell before (its bias.sp paragraph below): the OTA's N25..N27 at -0.007 V (the edge, as before),
N33 and N10 in triode by design, N6 and N8 the replicas, N22 and N24 the start-up's; all others 0.08 V
or more (the start-up switch N20 0.082 V, N2 0.090 V, the least of the matched devices; the cell
before kept 0.11 V or more). At ff_cold every device but N6 and N22 keeps 0.015 V or more (N27 0.047 V).

## Figures of the cell before the unit arrays
The tables below (bias_noise.sp, bias_start.sp, bias.sp) were run on the cell before the unit arrays (K = 4,
single instances, R1 10k); bias.sp is above, and bias_noise.sp and bias_start.sp were rerun on this cell at
tt only (`make unit`, 2026-12-20, the tree of commit fd001b8): vbn noise at 1 kHz / 100 kHz / 1 MHz / 8 MHz
/ 30 MHz / 100 MHz 635 / 78.3 / 16.8 / 2.07 / 0.55 / 0.16 nV/sqrt(Hz) (1009 / 124 / 26.5 / 3.27 / 0.86 /
0.26 in the table below: the core's current doubled), the core's vc at 8 MHz 44.1 (77.8), slope 8 to 30
MHz -20.1 dB/decade, vbn's move for vdd +1 % / -1 % +0.0211 / -0.0195 mV, vdd to vbn at 1 / 100 MHz
-61.3 / -80.6 dB (-58.4 / -78.0), drop across RF 2.08 uV; start: vbn within 2 mV 172.5 ns after en
rises (173), its error at 600 / 768 ns 0.0039 / 0.0028 mV (0.0019 / 0.0013), bypass opens at 325.8 ns
(326), vbp within 2 mV 10.2 ns (8.7), en falls: vbn below 10 mV in 133.7 ns (134), 0.017 mV 350 ns
later. Start-up on this cell (bias.sp's X1 and X2 alone, the same
sources and gate loads, 800 ns, a deck not kept, 2026-12-20): vbn within 2 % 151.8 / 191.6 / 124.3 ns
after en rises (153 / 192 / 125 in the table below) and 119.1 / 143.3 / 106.5 ns after the supply ramp's
190 ns (120 / 144 / 107), at tt / ss_hot / ff_cold. The core's drop across R1 at the operating point:
71 / 96 / 55 mV (50 / 68 / 39 before). The
unit currents moved by 0.7 / 0.3 / 1.0 % (vbn) and 0.7 / 0.2 / 1.0 % (vbp) at tt / ss_hot / ff_cold
(bias_mc.sp's nominal figures above), vmid by -0.6 / -0.4 / -0.6 mV.

### Figures (transistors, schematic with wire loads; each bench run at tt, ss_hot and ff_cold with
`make unit DECK=... CORNER=...`, 2026-12-19, on this cell as committed with the filter and the
other cells of the tree of commit 237821e; "before" columns: the same benches on the cell without the filter, runs of
the same day on an earlier tree)

### benches/unit/bias_noise.sp: vbn at the port, with its real users
One copy, en high, vbn loaded by the real devices that use it (the four ring_stage tails and cascodes,
the two out_buffers' tails, the pump's three vbn gates; the users on a supply of their own), .op, then
.noise (Sparse solver), then vdd to vbn (.ac). "before": the same deck on the cell without the filter
(its netlist from the commit before, the deck's own copy, not kept).

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| vbn noise at 1 kHz (nV/sqrt(Hz)) | 1009 | 1500 | 628 |
| at 100 kHz | 124 | 167 | 88 |
| at 1 MHz | 26.5 | 26.0 | 27.0 |
| at 8 MHz | 3.27 | 3.07 | 3.53 |
| at 30 MHz | 0.86 | 0.80 | 0.94 |
| at 100 MHz | 0.26 | 0.21 | 0.28 |
| slope 8 to 30 MHz (dB/decade) | -20.1 | -20.4 | -20.0 |
| before: at 1 / 8 / 30 MHz | 84.4 / 79.0 / 79.3 | 107 / 97.9 / 97.4 | 63.9 / 61.2 / 61.2 |
| the core's own output vc at 8 MHz | 77.8 | 96.1 | 60.3 |
| vbn (V); before | 0.447166; 0.447168 | 0.506673; 0.506665 | 0.409201; 0.409202 |
| drop across RF (uV) | 2.08 | 11.3 | 0.79 |
| vbp / vmid (V), same before | 0.175717 / 0.346938 | 0.049434 / 0.303744 | 0.264868 / 0.383283 |
| vbn's move for vdd +1 % / -1 % (mV) | +0.0296 / -0.0268 | +0.4541 / -0.4722 | +0.0051 / -0.0036 |
| before | +0.0288 / -0.0276 | +0.4546 / -0.4717 | +0.0048 / -0.0039 |
| vdd to vbn at 1 MHz / 100 MHz (dB) | -58.4 / -78.0 | -35.9 / -68.6 | -71.9 / -78.6 |
| before | -47.9 / -29.1 | -23.2 / -15.2 | -64.3 / -34.1 |

The spectrum: the core's flicker below about 300 kHz (1 uV/sqrt(Hz) at 1 kHz at tt, the same as
before: below the pole the filter passes it, and the loop removes it), RF's and the core's white parts
under the pole, then one pole's -20 dB a decade from about 320 kHz on, to 1 GHz. vbn's DC level moves
by the users' gate current through RF only (11 uV at ss_hot in this deck); vbp and vmid do not move.
vbn's move with vdd is within 1 uV of the cell's before (the drop across RF follows vdd a little: the
bypass's pmos junctions sit on vdd); vbp's and vmid's are unchanged.

### benches/unit/bias_start.sp: vbn after en rises, with its real users
Two copies with the same real users as above (a copy on, the final values; a copy whose en falls at
50 ns and rises again at 400 ns, through 1 kOhm with a 20 ps edge); times from en's rise.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| vbn within 2 mV of its final value (ns) | 173 | 232 | 129 |
| vbn's error 600 ns after en rises (mV) | 0.0019 | 0.0117 | 0.0031 |
| at 768 ns, when the logic counts (mV) | 0.0013 | 0.0089 | 0.0019 |
| largest error from 600 to 1000 ns (mV) | 0.0019 | 0.0117 | 0.0031 |
| bypass opens (sn at vdd/2) (ns) | 326 | 444 | 231 |
| vbp within 2 mV (ns) | 8.7 | 13.5 | 7.9 |
| en falls: vbn below 10 mV (ns); vbn 350 ns later (mV) | 134; 0.017 | 213; 0.81 | 84; 0.001 |

The error left at 600 ns is the drop across RF (the copy that started held vc through the bypass,
the settled copy has the drop) and decays with RF x CF (0.5 us at tt); it is six to eight times
smaller than the first cut's. After en falls vbn (on 10 pF) is pulled down through the bypass by the
clamp N17 on vc, 2 fins: 84 to 213 ns, the off state being reached well before en rises again.

### benches/unit/bias.sp: operating point, unit currents, off state, vmid
DC operating point (.op, ngspice's own start from zero, no nodeset): X5 is one copy alone with gate
loads, X6 a copy with a charge pump (both switches off) and a loop filter (hold low) on vbn, vbp,
vmid, as in the PLL. Unit currents: one nmos_lvt / pmos_lvt of l=40n, nfin=1 on vbn / vbp, drain
0.15, 0.25, 0.35 V from its rail, read at 1400 ns. Supply sensitivity: a second copy at 1.01 x vdd.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| .op alone: vbn / vbp / vmid (V) | 0.44717 / 0.1757 / 0.3469 | 0.50668 / 0.0494 / 0.3037 | 0.40920 / 0.2649 / 0.3833 |
| .op with pump and filter: vbn / vbp / vmid (V) | 0.44717 / 0.1757 / 0.3469 | 0.50668 / 0.0494 / 0.3037 | 0.40920 / 0.2649 / 0.3833 |
| .op with pump and filter: idle vctrl (V) | 0.346 | 0.306 | 0.382 |
| vbn (V) | 0.447 | 0.507 | 0.409 |
| vbp (V) | 0.176 | 0.049 | 0.265 |
| vmid (V) / vdd - vmid | 0.347 / 0.353 | 0.304 / 0.361 | 0.383 / 0.352 |
| nmos unit current, drain 0.15 / 0.25 / 0.35 V (uA) | 8.76 / 10.21 / 10.76 | 8.53 / 10.77 / 11.68 | 8.92 / 9.90 / 10.31 |
| pmos unit current, drain vdd-0.15 / -0.25 / -0.35 V (uA) | 8.00 / 10.21 / 11.33 | 7.17 / 9.87 / 11.44 | 8.52 / 10.11 / 10.84 |
| nmos / pmos unit current per 1 % of vdd (%) | 0.02 / 0.17 | 0.21 / 0.53 | 0.005 / 0.18 |
| d vmid / d vdd | 0.977 | 0.951 | 0.984 |
| supply current (uA); before | 151.2; 127.3 | 167.8; 143.8 | 141.6; 119.4 |
| supply current, en low (nA); before | 4.67; 3.79 | 123.0; 90.1 | 0.70; 0.67 |
| vbn within 2 % after en rises (ns); before | 153; 6.4 | 192; 9.7 | 125; 5.3 |
| vbp within 5 mV after en rises (ns) | 6.7 | 11.8 | 7.0 |
| vmid preset of 62 pF from vdd to within 10 mV (ns) | 450 | 472 | 436 |

The .op converges at all three corners in both copies (the log shows only ngspice's usual dynamic
gmin stepping, which completes). The transient figures come from the same run (from zero node
voltages, uic), the .op rows from its first analysis. The idle vctrl is only the DC level that the
pump's leakage and the filter's 100 MOhm bleed agree on with the loop open (at ss_hot the pump's
leakage won and pulled it to 0.072 V with the first cut of the filter, 0.306 V now: a node held by
leakage alone); in the PLL the loop sets vctrl. The off current's "before" at tt is
this bench on the cell without the filter; at ss_hot an operating point of the cell alone with en low
(both not kept); at ff_cold the earlier table's. The en-low rise (+0.9 nA at tt, +33 nA at ss_hot): the
timer's inverters, the bypass's junctions and the follower's 12 fins, off with en low.
vbn's 2 % time is now the follower's slew into CF (bias_start.sp has the 2 mV figure with the real
users).

The vbp settling figure was 3.3 / 2.8 / 6.1 ns before: the measurement then took the last crossing
of (final - 5 mV), which misses a return from above; vbp at ss_hot dips to 0.054 V, rebounds to
0.16 V and settles from above. Measured now as the last time the error crosses 5 mV, the figure is
the same for the earlier circuit (11.8 ns at ss_hot, the earlier netlist rerun in the same bench):
the change is the measurement's, not the circuit's.

Start-up from a supply ramp (0 to vdd in 200 ns, en tied to vdd): vbn reaches 98 % of its final value
120 / 144 / 107 ns after the ramp's 190 ns (tt / ss_hot / ff_cold; before the filter, before the
ramp ended), the follower's slew into CF; the bypass opens after the ramp ends. vbp undershoots to
about 0.05 V at tt for a few ns after en rises (the pmos replica loop's start), then settles.

Saturation (|vds| - vdssat of the model, printed by the bench for each l=40n device): at ss_hot the
OTA's tail and pair (N25, N26, N27) are at -0.005 to -0.008 V, that is at the edge; N33 and N10
(follower biases, their precision does not matter) are in triode by design; N6 and N8 are the
replicas, in the same state as the devices they copy; N20, N21, N22 are start-up switches, N24 is
off. All others keep 0.11 V or more at ss_hot and ff_cold. The model's vdssat is conservative in weak
inversion. The filter's devices are switches (N37..N43) and are not listed.

## Not met / open
- The pmos unit current's supply sensitivity is 0.53 %/% at ss_hot (0.17-0.18 elsewhere): N7's drain
  (x) moves with vdd. A cascode on N7 would cut it; not done. The nmos side (vbn, which biases the
  ring's tails) is 0.21 %/% at ss_hot, 0.02 at tt.
- ngspice's first plain Newton iteration from zero goes to NaN at every corner (BSIM-CMG has no
  voltage limiting in this simulator); dynamic gmin stepping then converges. The bench was not run
  with WIRE=2; the .op alone (one copy on, one off; and one with pump and filter) converged with
  WIRE=2 at tt and ff_cold in decks made for it and not kept.
- vbp is the low-impedance output of a replica loop compensated at its inner node, run with 40 fins
  of gate (bias.sp) and the pump's gates (bias_noise.sp, bias_start.sp). vbn is now the filter's
  port: above its pole it is held by CF alone, and a DC step at vc reaches it with RF x CF (0.5 us at
  tt, 0.66 us at ss_hot). Not simulated here: the ring oscillating on it. Its tails' switching pulled
  the unfiltered vbn down by 1.2 mV at the ring's start (docs/failures/vco-bench-settling.md); on CF
  the step is smaller, but it settles with RF x CF, and a supply step now reaches vbn's DC level with
  RF x CF too (0.45 mV for 1 % of vdd at ss_hot): benches that read the ring a few ns after its start
  or after a supply step see the bias's part of the pushing only partly.
- The oscillator bench on this cell as separate unit instances (commit 405aa9c, transistors,
  2026-12-20): every row met at tt / ss_hot / ff_cold, pushing 0.0566 / 0.229 / 0.0044 %/%
  (docs/failures/vco-ss-pushing.md has the table). The oscillator bench on the m-form at ss_hot
  (`signoff sim signoff/avrin.toml vco --corner ss_hot`, the bench of commit 31dd582, a clean clone of
  commit e8f9b6a with e576a33, transistors, 2026-12-20; in brackets the CI run of be10c37 on the cell
  before): band_low 1.4505 GHz (1.450), band_high 5.278 GHz (5.277), overlap 39.08 % (39.13), supply
  pushing 0.2288 %/% (0.2295; limit 0.25, met), pushing_lock 0.2685 %/% (limit 0.25, missed: N = 12,
  band 11 at vctrl 0.199 V; the other ratios 0.206 to 0.218), 1807 CPU-s. tt and ff_cold not run on
  the m-form.
- The model bench on this cell and the pump's arrays (`signoff sim signoff/avrin.toml model --corner
  C`, on a clean clone of commit e8f9b6a with this change, 2026-12-20; model, block runs on the
  transistors): tt bw 7.59 MHz, least 5.62 MHz, peaking 0.894 dB, cold start 3.239 us, random jitter
  3.19 ps (an estimate; the bias 10.7 % of its variance), deterministic jitter 2.21 ps; ss_hot least
  bandwidth 4.84 MHz, peaking 1.277 dB, cold start 3.563 us, deterministic jitter 10.41 ps (the
  stretch row's 8 ps missed, as before: 10.30), the block runs' pushing 0.217 %/% in band 13.
  Not run on this cell then: the loop and loop_mc benches; bias_noise.sp and bias_start.sp at ss_hot and
  ff_cold. The loop bench has since run on the present cell in the `.ci/run` of 96bf676 (every loop row
  met at the three corners), and loop_mc once on a1ab20f (README, known issues); bias_noise.sp and
  bias_start.sp at ss_hot and ff_cold still not.
- The benches were not run with WIRE=2. Mismatch: above (bias_mc.sp); with the core scaled by 8 the unit
  currents' sigma is 8.4 to 16.7 % (vbn) and 6.3 to 22.1 % (vbp) over the corners (ff_cold the worst),
  against a sigma near 6 % that a worst of 20 seeds of about 15 % would want. What is left is no longer
  the core's alone: N5 and N6 (the replica's mirror, 7 and 5 units) are 7.2 of the 12.1 % at tt, and
  the pmos mirror's N4 6.6 (its mirror to N5 is half of it). More units there need more current at the
  same densities (N5 and N6 carry the replica's 18 uA), or a longer channel on the mirror pairs.
- Not a limit of this cell, for the record: random jitter with this bias (model, an estimate): the
  model bench at tt (`signoff sim signoff/avrin.toml model --corner tt`, 2026-12-19, on this cell and
  the other cells of the tree of commit 237821e; loop: band 11, vctrl 0.384 V, kvco 2.45 GHz/V, icp
  52 uA, bandwidth 7.58 MHz; kvbn 4.91 GHz/V) gives rj_ps = 3.45: the ring 73.6 % of the variance, the
  bias 23.5 %, the loop filter 2.2 %, the pump 0.35 %, the divider 0.19 %, the reference 0.07 %;
  11.50 ps with the unfiltered bias (93 % the bias, the same bench on commit 5227483), 3.29 ps with
  the first cut's 500 kOhm / 2 pF (the same bench on the retuned loop).
