# Under mismatch the bias core's spread still moved the pump current and stopped a ring

## Seen
The short mismatch bench (`signoff sim signoff/avrin.toml mismatch --corner tt`, transistors, 20 seeds,
on f6b7d66 in a clean clone): mismatch_ring_start 1 seed of 20 against 0 (seed 3: the ring gives no
edge; its bias gives the pump 29.7 / 25.6 uA up / down against 52.0), mismatch_pump_current 61.04 %
against 25 % (seed 11's down current 20.3 uA; 10 of 20 seeds beyond 25 %). The static phase error
under mismatch, 14.4 ps, was met (limit 40 ps).

## Cause
bias_cgm's unit current under threshold offsets (benches/unit/bias_mc.sp, cells/bias_cgm.md): sigma
18.6 / 10.7 / 27.2 % at tt / ss_hot / ff_cold on the cell of e576a33. Its linear budget (each array's
units at +15/sqrt(n) mV, one array at a time, DC, tt) is led by the core: the pmos mirror N4 (the
core's share, through the drop across R1, plus its mirror to the replica's feed N5), then N2, N1
(8 units each) and N3 (4 units). The core's devices keep their current densities (N1 1.25 uA a fin,
N3/N4 2.5 uA a fin: below that the OTA loses its headroom at ss_hot), so more units need more core
current.

## Attempts (transistors, 2026-12-20; scratch decks of bias_mc.sp's form in a folder of their own, not
kept, unless named)
1. The core at 4 times the units (N1, N2 32 units, N3, N4 16) with K = 16 (N2 of 16 fins), R1 2.22k
   (the unit currents within 0.4 % of the cell before at the three corners; drop across R1 90 / 122 /
   70 mV), N6 m=2: vbn unit current sigma 12.6 / 7.0 / 19.0 % (bias_mc.sp, unit form), linear 12.2 %
   at tt. Not kept: bias.sp's .op at ff_cold failed (gmin and source stepping, "trouble with node
   x1.na") at R1 2.2k, 2.22k and 2.25k; with K = 32 it converged at R1 2.9k and failed at 2.68k, and
   with N2 as 64 units of 8 fins it failed: the convergence is not a property one can size for.
2. The same 4 times the units at K = 8, R1 1.75k: the cell of e576a33 scaled, every node where it sat
   (drop 71 / 96 / 55 mV); linear 13.3 % at tt with N6 m=2. Its .op at ff_cold converged. Then N6 went
   to 5 units of 1 fin (commit cb525b7, its replica at half the density, y at 0.086 V at tt): the
   follower N32's share rose to 6.2 % and N33's to 3.5 %, linear 16.1 % at tt.
3. Kept (commit 1ed66ed): 8 times the units at K = 8 (N1, N2 64 units, N3, N4 32, R1 875), and N32 as 4
   units of 3 fins, N33 as 12 units of 1 fin (the same fins and densities). bias_mc.sp (unit form, 30
   samples, on the tree of 1ed66ed with N6 m=5): vbn unit current sigma 12.0 / 8.4 / 16.7 %, vbp 14.0 /
   6.3 / 22.1 %; linear at tt 12.1 % (N4 6.64, N5 5.57, N6 4.49, N1 3.51, N2 3.46, N32 3.27, N3 2.96,
   N33 2.00), against 26.6 % on the cell of cb525b7. Nominal unit currents, vbn, vbp, vmid within
   0.001 % and 0.01 mV of the cell before; supply current +140 uA at tt (306 uA, bias.sp).

bias_mc.sp now starts each operating point from a .nodeset of na, nb and pb: from zero, 1 to 2 of its 30
samples failed to converge at tt or ff_cold on cb525b7's cell and on these; the samples that converged
without it give the same figures with it.

## The short mismatch bench on the kept cell
`signoff sim signoff/avrin.toml mismatch --corner tt` in a clean clone of commit 1ed66ed (the ring, pump
and buffers of cb525b7 with it), transistors, 2026-12-20, 4 seed processes beside other runs on the
machine (load 4.5 to 5.7 at its start): lock point band 11 at 0.3211 V; nominal static phase 1.57 ps, Icp 51.57 / 51.57 uA.
- mismatch_ring_start met: 0 seeds of 20 (seed 3's ring now runs; its pump gets 49.1 / 46.5 uA).
- mismatch_pump_current missed: 39.81 % (seed 12's down current, 72.1 uA; up 69.7), against 61.04 %;
  6 of 20 seeds beyond 25 % (5: 34.5, 8: 25.3, 10: 34.1, 11: 27.7, 12: 39.8, 17: 35.8 %), against 10.
  Seeds 5, 12 and 17 move up and down together (69 to 72 uA): a common error, the bias's or the
  pump's reference mirror (N17 into N18), not split here; seed 10 is the pump's own (up 51.4, down
  69.2 uA).
- static_phase_error_mismatch met: 23.47 ps at seed 10 (limit 40 ps), against 14.41 ps: seed 10's
  up/down imbalance, the pump's; the next 12.6 ps (seed 6).
- Cost: cpu_s 10869 (seeds 166 to 1090 CPU-s, the preset 405), wall about 60 min, against 4285 CPU-s
  and 25 min on f6b7d66: the ring, pump and buffers of cb525b7 and the bias's 96 more units are in it,
  not split. The bench's time-out in signoff/avrin.toml is 90 minutes.

## Left
Since: the core at K = 64 (N2 64 units of 64 fins, R1 1570, the OTA's N26 12 fins, C2 2 pF), with I R1 of
127 / 171 / 99 mV and the vbn unit current's sigma 9.8 / 7.0 / 13.8 % at tt / ss_hot / ff_cold
(docs/failures/bias-core-headroom.md). What is left is not the core's alone: N5 and N6 (the replica's mirror, 7 and 5 units) are 7.2 of the
12.1 % at tt, and N4's mirror to N5 about half of N4's 6.6. A sigma near 6 % needs those too: more units
at the same densities (more of the replica's current), or a longer channel on the mirror pairs. The
pump's own mirrors add to the pump current's spread (cells/charge_pump.md: Icp 37.7 to 63.9 uA over 20
seeds with its bias held ideal, the pump of e576a33, before its N17 became 4 units in cb525b7).

## The common error of seeds 5, 12 and 17, split (analysis)
What was run: the icp deck of the short mismatch bench (bias_cgm and the charge pump, the pin held at the
bench's lock point, band 11 at vctrl 0.32107 V, tt; transistors, DC operating points) for seeds 0, 5, 12, 17
and 10, written by the bench's own procedures (::avrin::mmb::icp_deck, ::avrin::mismatch::apply_aside with
the bench's SIGMA of 15 mV and seed numbers, the bias first and the pump second, the nominal static deck's
operating point as the .nodeset start, as the bench's step 2 makes it), on a clean clone of commit 2ce292a,
2026-12-21; scratch decks in a run folder of their own, not kept. 369 transistor units (bias 283, pump 86).
The currents are read as the bench reads them (every deck's operating point served without a node shunt:
the shunts' share 0). On this tree the pump's amplifier tails are those of 7b0dcab (NA1 5 fins, N7 9), so
the seeds' figures differ a little from the bench's run of 1ed66ed above (seed 12 up 69.65 / down
72.02 uA against 69.7 / 72.1; seed 10's down current 69.89 against 69.2).

Each seed's deck was run with all its offsets, then with delvtrand=0 on every unit but a chosen set:
the bias's units only, the pump's only, the pump's reference mirror only (N17, 4 units of nmos_lvt on vbn,
into the pmos diode N18, 4 units: gp, which sets both the source N1 and the replica's source NR1, is fed by
nothing else), the pump's units but those two, then N17 or N18 alone and the bias by parts (the core N1 to
N4; the replica's feed and follower N5, N6, N32, N33; the rest: the OTA, vbp's and vmid's branches, the
enable and start devices). The draws are the bench's: seed 12's table gives, row by row, the draws of the
bench's run of d69e777 for the same seed (all 369 values the first 369 of its 371); its bias rows agree
device by device through N6's fifth unit, after which that tree's sixth unit of N6 takes the next draw and
every later unit (N32 on, and the pump) sits one draw further on; with the bias of 1ed66ed (N6 at 5 units)
and the pump's N17 at 4 units, this tree's tables are those of the run above.

Nominal (seed 0): up 51.57, down 51.57 uA. Currents in uA, % off nominal:

| seed | offsets on | up | up % | down | down % |
|---|---|---|---|---|---|
| 5 | all | 69.38 | +34.5 | 67.19 | +30.3 |
| 5 | bias only | 61.40 | +19.0 | 61.37 | +19.0 |
| 5 | pump only | 59.30 | +15.0 | 56.92 | +10.4 |
| 5 | reference mirror N17, N18 only | 60.21 | +16.7 | 60.19 | +16.7 |
| 5 | pump but N17, N18 | 50.76 | -1.6 | 48.35 | -6.2 |
| 12 | all | 69.65 | +35.0 | 72.02 | +39.7 |
| 12 | bias only | 60.19 | +16.7 | 60.17 | +16.7 |
| 12 | pump only | 60.53 | +17.4 | 62.50 | +21.2 |
| 12 | reference mirror N17, N18 only | 58.35 | +13.1 | 58.33 | +13.1 |
| 12 | pump but N17, N18 | 53.68 | +4.1 | 55.38 | +7.4 |
| 17 | all | 70.04 | +35.8 | 69.20 | +34.2 |
| 17 | bias only | 57.55 | +11.6 | 57.54 | +11.6 |
| 17 | pump only | 63.45 | +23.0 | 62.75 | +21.7 |
| 17 | reference mirror N17, N18 only | 61.38 | +19.0 | 61.35 | +19.0 |
| 17 | pump but N17, N18 | 53.51 | +3.8 | 52.97 | +2.7 |
| 10 | all | 51.38 | -0.4 | 69.89 | +35.5 |
| 10 | bias only | 52.99 | +2.7 | 52.98 | +2.7 |
| 10 | pump only | 50.00 | -3.0 | 68.27 | +32.4 |
| 10 | reference mirror N17, N18 only | 53.56 | +3.8 | 53.55 | +3.8 |
| 10 | pump but N17, N18 | 48.11 | -6.7 | 66.02 | +28.0 |

Sum check (up / down, %): bias + pump against all: seed 5 +34.0 / +29.4 against +34.5 / +30.3; seed 12
+34.1 / +37.9 against +35.0 / +39.7; seed 17 +34.6 / +33.3 against +35.8 / +34.2; seed 10 -0.3 / +35.1
against -0.4 / +35.5 (the product of the two factors overshoots by 1 to 2 points). Reference mirror +
the rest of the pump against the pump: within 0.7 point at every seed.

Parts (up %; down within 0.1): seed 5: N17 alone +10.5, N18 alone +6.0; the bias's core +15.3 (N1 and N2
together +9.7, N4 alone +4.0), its replica feed +2.8, the rest +0.4. Seed 12: N17 +4.2, N18 +8.8; core
+8.3, replica feed +8.9, rest -0.6. Seed 17: N17 -4.1, N18 +23.6; core +4.1, replica feed +5.5, rest +1.8.

Conclusion: the common error of seeds 5, 12 and 17 is the bias's and the pump's reference mirror's in
about equal parts, and neither alone is beyond the 25 %: the bias gives +11.6 to +19.0 %, N17 into N18
+13.1 to +19.0 %, and the two add to the 30 to 40 %. The rest of the pump adds -6 to +7 %, up and down
apart by at most 4.6 points. By the tables' draws (dvth, positive a higher |Vth|): at seed 17 the diode N18
(units +10.7, +41.1, +23.3, +3.7 mV: mean +19.7 mV, 2.6 sigma of a 4-unit mean) carries most of it alone,
+23.6 %; at seed 5 N17's units 6.2, -13.3, -29.4, 2.0 mV (mean -8.6) and N18's mean +5.0, with the bias's
core pair N1 (mean +1.38 mV over 64 units) against N2 (-2.07 mV) and N4 (+2.63 mV over 32); at seed 12
N18's +28.6 mV unit (mean +8.0), and in the bias the replica N6 (units 5.8, 1.6, 28.0, 3.3, -1.8 mV: mean
+7.4) and the core. From these runs each of N17's and N18's 4-unit means moves the pump current by about
1.2 % a mV, so each gives about 9 % a sigma (15/sqrt(4) mV) and the reference mirror about 13 % (an
estimate, linear, from these seeds' slopes): as much as the whole bias (its vbn unit current's sigma 12.0 %
at tt, above). A mismatch_pump_current within 25 % needs the pump's reference mirror to have more units
(or a lower gm/Id) as well as the bias. Seed 10's error is the pump's own (the pump but N17, N18: down
+28.0 %, up -6.7 %), not split here.
