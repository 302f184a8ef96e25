# Under mismatch the pump's own reference mirror and sink moved its current (attempt 4)

## Seen
The short mismatch bench in the `.ci/run` of be78774 (tt, 20 seeds, transistors): mismatch_pump_current
39.66 % against 25 % (seed 12's down current 72.0 uA against 51.6 uA without offsets). The three attempts
before (docs/failures/mismatch-bias-core.md) changed bias_cgm's core; none touched the pump's reference
mirror N17 (4 units of nmos_lvt on vbn) into N18 (4 units of 3-fin pmos, the diode gp that set the source
N1 and the replica's source NR1), which the split of seeds 5, 12 and 17 in that note found as large as
the whole bias.

## The bench's own form, at DC
benches/unit/cp_icp_mc.tcl writes the mismatch bench's pump deck (::avrin::mmb::icp_deck: bias_cgm first,
the pump second, its pin held at the lock point, 0.32107 V at tt) and draws each seed's offsets with the
bench's own writer and SIGMA (::avrin::mismatch::apply_aside, 15 mV a transistor unit), from the nominal's
node voltages as .nodeset (as the bench starts them), without a node shunt. `-only PATTERNS` keeps the
offsets of some units and sets the others to 0. On the tree of ae78a09 (`tclsh benches/unit/cp_icp_mc.tcl
-corner tt -seeds 1-20`, 2026-12-21, transistors) it gave the bench's figure: 39.66 % at seed 12, down;
sigma over seeds 1-20 17.62 % up, 18.15 % down, means +5.47 / +6.87 %; 369 units.

The linear budgets below are from a scratch deck of the same circuit and lock point (each array's
instance of multiplicity n given delvtrand = -15/sqrt(n) mV, that is every unit at +15/sqrt(n) mV, one
array at a time, the up and the down current each a DC operating point; not kept), tt, transistors,
2026-12-21, in % of the nominal current; "rss" is the root sum of squares.

## Tries (2026-12-21, transistors, tt unless named; scratch decks not kept unless named)
1. **vbp through many units (withdrawn).** The route with no new port: N1 and NR1 on bias_cgm's
   vbp, N17/N18 removed; vbp's branch as a diode: N7 64 units of nmos_lvt l=40n 1 fin on the core's na
   (81 uA), N8 64 units of pmos_lvt l=80n 1 fin as the diode vbp (its follower N9, sink N10, C1 and the
   clamp N19 of its inner node gone); N1 and NR1 41 units of pmos_lvt l=80n 1 fin, N2 and NR2 24 units of
   nmos_lvt l=80n 1 fin (the same fins as 12 of 2). Icp 52.6 / 60.2 / 48.4 uA at tt / ss_hot / ff_cold
   (cp_lock_op.sp's lock points). cp_icp_mc seeds 1-20 (one seed's operating point failed before the
   .nodeset start was added; 19 seeds): sigma 14.6 % up, 13.0 % down. Linear: the bias 12.5 % (the core
   through na: its N1 7.1, N4 6.0, N3 5.9, N2 3.1; N7 4.0, N8 2.5), the pump 3.25 % up, 7.44 % down
   (NR2 4.6, N2 4.5, NR1 3.2): total 12.9 / 14.5 %. Withdrawn: through na the core's share, 11.3 %, is
   above its share through vbn (8.8 % in an earlier budget of the bias through vbn, whose run is not
   recorded here), and N7 mirrors na, where a unit
   runs at 1.27 uA and a gm/Id of 22.5 /V (a 1-fin table of the kit's devices at 0.3 V of drain, tt):
   each halving of its share costs four times its 81 uA and units.
2. **The sink at l=160n, 24 units (a step).** The same with N2, NR2 as 24 units of l=160n and N1, NR1 40:
   the pump's down share 6.32 % (NR2 3.6, N2 3.6, NR1 3.3). cp_dc.sp's balance at ss_hot at 0.15 V: 6.5 %
   (1.86 % as drawn).
3. **vbp on the core's pmos gate (an estimate that decided the route).** A scratch copy of bias_cgm's
   netlist with its vbp port on pb (the core's pmos gate) and the same pump: the bias 8.75 % (N4 6.5, N1
   3.4, N2 3.3, N3 2.9, the OTA's four devices 0.9 to 1.0 each), the pump 3.2 / 6.1 %: total 9.3 / 10.7 %
   against 12.9 / 14.5 % through na. One mirror from pb replaces two (na into N7, N8 into N1), and pb is
   the core's tap of least gm/Id (its pmos units at 2.5 uA a fin, 13 /V).
4. **Kept (commit ef6be5b): vbp tied to pb inside bias_cgm**, no new port: RB 1 kOhm from pb to vbp (the
   wire; the gates draw no DC current) and C1 100 fF from vbp to vdd; the vbp branch's N7, N8, N9, N10,
   C1 (the old one on x) and N19 removed. In the pump: N1 37 units, NR1 74 (the replica at twice the
   scale), pmos_lvt l=80n 1 fin on vbp; N2 36 units, NR2 72, nmos_lvt l=160n 1 fin; NR3 64 fins, NR5 32
   (twice the main switches); the switches N3, N4 32 fins, N5, N6 16; the amplifier's pmos tails NA6 5
   fins and N12 10 fins of l=40n on vbp (the core's density); its nmos pairs NA2, NA3 16 fins and N8, N9
   32; its nmos tails NA1 (32 fins) and N7 (64) on the pump's own bias vbt (NT1, a pmos of 4 fins on
   vbp, into the diode NT2 of 16 fins: 0.6 uA a fin). Steps on the way, each with cp_icp_mc on the
   bench's seeds and the linear deck:
   - N1, NR1 37 units (Icp 51.18 uA at tt), N2, NR2 24 units of l=160n: linear 9.50 / 10.95 % (bias 8.9,
     pump 3.36 / 6.42); 40 seeds sigma 9.14 / 10.44 %, seeds 1-20 worst 27.33 % (seed 5, down).
   - The sink at 36 units (cp_dc.sp at ss_hot, 0.15 V balance, scratch netlists): l=160n x 24 4.97 %,
     x 36 1.73 %, l=120n x 32 1.13 %, l=80n x 36 0.52 %, l=320n x 24 22.5 %. 36 units of l=160n kept
     (their gm/Id 14.5 /V at 1.4 uA; the l=80n units' 18 /V).
   - The replica at twice the scale (NR1 74, NR2 72): the pump's down share 6.42 -> 5.28 % (N2 3.58, NR2
     2.57, NR1 2.38, the amplifier's 16 devices 0.3 to 0.6 each); 80 seeds sigma 9.42 / 9.95 %.
   - The amplifier's wider pairs and its nmos tails on vbt (for headroom, below): the same figures within
     0.02 point.

## Figures of the kept circuit (transistors, the tree of ef6be5b)
- cp_icp_mc (`tclsh benches/unit/cp_icp_mc.tcl -corner tt -seeds 1-80`): nominal up 51.18, down
  51.17 uA; sigma over 80 seeds 9.42 % up, 9.93 % down, means +2.11 / +3.00 %; worst of 20 in four
  blocks of seeds 18.60 % (1-20, the bench's seeds: seed 3, down; its up current +17.93 %), 31.26 % (21-40),
  20.78 % (41-60), 34.10 % (61-80, seed 77, down); 517 units (bias 262, pump 255). The bench's row on
  these circuits would read 18.60 % at its seeds 1-20 (this deck is its pump deck with its draws; its
  shunt's share aside), within 25 %; the other blocks say that a sample of 20 can give up to about 34 %:
  the sigma, not the lucky block, is the figure to judge.
- The same 80 seeds' draws split (`-only xbias.*`, `-only xcp.*`): the bias's offsets alone sigma 9.11 %
  (up and down alike), mean +0.83 %, worst 26.6 % (seed 77); the pump's alone 3.24 % up, 4.99 % down,
  means +1.29 / +2.21 %, worst 16.9 % (seed 56, down).
- Linear at tt (up / down): the bias 8.9 / 8.9 % (N4 6.6, N1 3.4, N2 3.4, N3 2.9, the OTA 1.9), the pump
  3.4 / 5.3 %: 9.5 / 10.3 %. The pump's share fell from 12.3 (reference) and 10.9 (sink) % to 5.3 %; the
  bias's from 11.9 to 8.9 % (the replica feed N5, N6, N32, N33 and vbn's own error are out of the pump's
  path). What is left is the core's.
- Icp at the lock points (cp_lock_op.sp): 51.18 / 61.14 / 45.90 uA at tt / ss_hot / ff_cold (51.6 / 56.5
  / 49.3 with N17/N18, which followed vbn): the core's law (its unit current 1.27 / 1.49 / 1.16 uA),
  not the units' length (21 units of l=40n, pb's own unit, gave 52.34 / 61.93 / 46.86 uA in a scratch
  netlist: the same ratios within 0.5 point). cp_dc.sp at mid rail: 50.86 / 59.23 /
  46.37 uA, its worst balance over 0.15 V .. vdd - 0.15 V 0.32 / 1.65 / 0.12 % (0.17 / 1.86 / 0.23 % on
  8a2a11c).
- cp_mform.tcl at tt: the two forms agree within 1.97e-4 % (774 units in the unit form).
- The balance under mismatch (benches/unit/cp_mc.tcl, tt, seeds 0-20, the PFD, pump and bias with
  offsets, 627 units): static phase sigma 3.57 ps, worst 10.13 ps (seed 16), seed 0 -2.38 ps; 8.59 ps and
  29.3 ps on the cell before (e8f9b6a). Its seeds' draws are not the mismatch bench's (another deck).

- The loop bench at tt (`signoff sim signoff/avrin.toml loop --corner tt --out build/h_pump/loop_tt` in this
  clone at ef6be5b (its circuits; started 16:04), the fixture's runs one at a time, AVRIN_FIXTURE_SLOTS=1, beside other runs; transistors):
  band 11, vpre 0.32107 V, the pump's 51.175 uA there (51.57 before), Kvco 2.209 GHz/V; settled at 56.0 ns;
  lock_tt 0.516 ps, static_phase_error 0.982 ps (0.054 ps in the `.ci/run` of be78774), its charge balance's
  0.258 ps, output_frequency 3.79 ppm, reference_spur -82.24 dBc, power 2.021 mW (2.012), model_agreement
  4.67 %, duty_cycle 0.108 %; every row met; bench CPU 2565 s (main run 1967). bandwidth_typical (the model
  bench) was not run: an estimate from Icp alone, 8.046 MHz x 51.175 / 51.57 = 7.98 MHz (within 7.2 to 8.8).

## Left
- sigma 9.9 % of the down current against the 6.5 % that a worst of 20 within 20 % wants: the core's
  8.9 %, of which N4 (the pmos mirror's half that feeds N2) 6.6. The core is not this attempt's (bias_cgm's
  core, N1 to N4, R1 and the OTA, is the subject of docs/failures/mismatch-bias-core.md); with the core's share at half (four times its
  units) the linear total would be about 7.0 %.
- The pump's own share, 5.3 % down: N2 (36 units of l=160n, 3.6 %) is the largest; longer units broke
  the balance at ss_hot at 0.15 V (above), more units at the same current raise their gm/Id.
- Cost: 517 units in the pump's deck against 369; the balance deck (bias, pump, PFD, divider, reference
  buffers; about 670 units before) grows by the same 148, about 22 %, and the ring deck (the bias without
  the pump) falls by 21 of 632. The balance runs were 8,475 of the bench's 10,918 CPU-s on d3d7197: about
  +1,800 CPU-s for the bench (an estimate from the unit counts, cost following the instance count; the
  bench was not run).
- benches/unit/bias.sp and bias_mc.sp still name the removed N7, N8, N9, N10, N19 and node x (their
  saturation lines and alter lists): they fail on this cell until those lines go (not this attempt's
  files).
