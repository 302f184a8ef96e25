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
What is left is not the core's alone: N5 and N6 (the replica's mirror, 7 and 5 units) are 7.2 of the
12.1 % at tt, and N4's mirror to N5 about half of N4's 6.6. A sigma near 6 % needs those too: more units
at the same densities (more of the replica's current), or a longer channel on the mirror pairs. The
pump's own mirrors add to the pump current's spread (cells/charge_pump.md: Icp 37.7 to 63.9 uA over 20
seeds with its bias held ideal, the pump of e576a33, before its N17 became 4 units in cb525b7).
