# Supply pushing at ss_hot: the tail's cascode runs out of headroom (met against 0.25 %/%: 0.058 with the tail stack at under half its density; the aim of 0.1 %/% met at ss_hot)

## Attempt 1 (the first cut of the ring)
Seen: benches/vco.tcl at ss_hot (SS, 0.665 V, 125 C, R and C x1.15) gave a supply pushing of 0.27 %/%
(band 0) to 0.46 %/% (band 15), above the specification's 0.25 %/%; at tt the worst band gave 0.10 %/%.
With the stand-in bias (benches/unit/vco_band.sp at ss_hot) the ring alone gave 0.15 to 0.28 %/%, so
about half comes from the ring and half from the bias's own supply sensitivity.

Cause: headroom at ss_hot. The outputs sit at vdd − I·R/2 = 0.47 V, the pair's source t at 0.216 V
(balanced operating point, stand-in bias), and the cascode's gate is vbn (0.47 V), which puts the
tail's drain m at 0.169 V: the cascode has 47 mV across it and is in triode. m then follows t (0.45
of t's move) and the ring's current rises 0.78 % for 1 % of vdd (tt: 0.26 %/%, ff_cold: 0.04 %/%).
A wider pair (120 fins: t 0.256 V) or a longer cascode (l=40n) cut that only to 0.53 %/%.

Fix: not done. The ways open: less drop on the loads for the same swing (a pair that switches more
fully, so that I·R/2 falls from 0.19 V toward 0.14 V), or a cascode gate below vbn made in the stage
(a replica branch), so that the tail and the cascode each get about 0.12 V at ss_hot; and a bias whose
current follows vdd less at ss_hot (bias_cgm).

## Where it stands
The oscillator bench in the CI run of be10c37 (transistors): pushing 0.0556 / 0.2295 / 0.0145 %/% at tt /
ss_hot / ff_cold, within 0.25 at every corner; the ripple row (supply_ripple_jitter, stretch) gave 10.30
ps at ss_hot against 8, which needs about 0.17 %/%. Earlier runs at ss_hot (band 15; their decks were not kept and are not in this tree) put the ring's
current's own move at 1.07 %/% of vdd, with pushing P = S_I (0.22 + 0.21 V x Kvco/f): 0.1 %/% needs S_I
near 0.24 %/% (0.25 needs about 0.6). Variants run there: cascode gate 60 mV below vbn 0.38; tail current -25 % 0.34; no cascode
0.43; an ideal bias 0.28; an ideal bias and a lower cascode gate 0.18 .

## Attempt 2: bias_cgm's matched devices as arrays (a change for mismatch, read here for its pushing)
Changed: bias_cgm's core at K = 8 and 10 uA a branch, R1 7k, and its matched devices as arrays of unit
instances (cells/bias_cgm.md). Its supply sensitivity is about that of the cell before: a 1-fin user on vbn
(drain 0.18 V) moves 0.014 / 0.176 / 0.001 %/% of vdd at tt / ss_hot / ff_cold (an operating point at
vdd and at 1.01 vdd, one copy with bias.sp's X5 loads, a deck not kept; the cell before in the same
deck: 0.19 %/% at ss_hot).
Figures (`signoff sim signoff/avrin.toml vco --corner C`, transistors, 2026-12-20, this cell and the other
cells of the tree of commit 317354f):
| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| pushing (%/%, worst band); CI of be10c37 | 0.0566; 0.0556 | 0.229; 0.2295 | 0.0044; 0.0145 |
| fmin / fmax (GHz) | 1.7987 / 6.6298 | 1.4505 / 5.2783 | 2.2621 / 8.4691 |
| overlap (%) | 59.99 | 39.07 | 74.56 |
| ring current (mA) | 2.114 | 1.972 | 2.059 |
| bench cpu_s (CI of be10c37) | 1942.7 (1636) | 1692.1 (1791) | 1976.2 (2004) |

Every vco row holds; the pushing is the cell before's within 0.011 %/%: the arrays do not move it, as the
bias's unchanged supply sensitivity (above) leads one to expect. The machine was loaded
(about 11 runs on 8 cores) during these runs, so the CPU figures are high by an unknown share.

## Attempt 3: a replica bias that regulates the swing (a prototype, run at ss_hot only: worse)
The idea: an amplifier sets the tails' gate vbn so that a replica half-stage, at the ring's conditions,
drops a reference I_ref R_ref: the tail current is then set by the replica's drop, not by the tail's
drain voltage, and the replica's drain is the ring's output common mode, which the same loop pins at
vdd - I_ref R_ref (the varactors' bias). Sized as a prototype (a netlist beside the cell, not kept; the cell is unchanged by it):
- replica half-stage at 1/28 of a stage's tail: R 10.5k (750 x 14, rscale) from vdd to r; one pair
  device nmos_slvt l=20n, 4 fins, its gate on its own drain r (the balanced stage: gate and drain both at
  the outputs' common mode); cascode nmos_slvt l=20n, 6 fins; tail nmos_lvt l=40n, 2 units of 1 fin; the
  cascode's and the tail's gates on vbn, as in the ring (18.8 uA, 4.7 / 3.1 / 9.4 uA a fin against the
  ring's 4.4 / 3.3 / 9.4);
- reference: R_ref 19.8k (rscale) from vdd to q, sunk by 8 units of 1 fin on the core's na (10 uA),
  so that vdd - q = 0.198 V, the ring's I R / 2 at tt; both drops follow rscale, so the tail current
  follows 1/R as the constant-gm current does now;
- amplifier: nmos_slvt pair (4 units of 1 fin a side; r on the diode side, q on the output side) with a
  pmos_lvt mirror load, 20 uA tail on na, driving vc, which reaches vbn through the existing 50 kOhm / 10
  pF filter (N5, N6, the follower N32/N33 and C3 go). vc rises when r rises above q: more tail current,
  r falls (negative feedback);
- loop: vbn -> r gain gm_tail x 10.5k, about 1.3; the amplifier's about 30: a loop gain near 40, which
  leaves about 2.5 % of the tail's own supply dependence (S_I from 1.07 to about 0.03 %/% at DC, the
  ring's swing and delay then set by R and C). The filter is inside the loop and its pole
  ((R_out + RF) x CF, about 130 kHz) is the dominant one; the r node (10.5k x about 8 fF) and the
  mirror are above 1 GHz. A supply ripple at 100 MHz is far above the loop: there vbn is held by CF and
  the ripple row sees the tails' drain dependence as now.
Open before it can be the cell: the amplifier's input offset (15 mV per instance over 4 units a side,
about 11 mV) moves vdd - q against vdd - r and the tail current by about 5 %, more than the constant-gm
core's share now; its noise reaches vbn inside the loop's bandwidth (about 5 MHz, against the filter's
318 kHz now), where the random jitter row's bias share (23.5 % of the variance at tt) would grow; the
pump's currents from vbn then follow the ring's regulation (a few % of shift at the corners, which moves
bandwidth_typical within its window of 7.2 to 8.8 MHz only if it stays within about 5 %); start-up (vc
rises from 0 at the amplifier's 20 uA into CF, about 250 ns at tt); the headroom at ss_hot (r at 0.47 V,
the pair's source at about 0.22 V, the cascode about 50 mV of drain: in triode, as in the ring, which the
replica copies on purpose).
Seen (transistors, the prototype in copies of the oscillator bench's ss_hot decks of band 15 at mid
control, vdd -1 % and +1 % each from its own operating point, as the bench does, 2026-12-20, decks not
kept): 4.8931 and 4.9258 GHz, pushing 0.332 %/% (this cell in the bench: 0.229 %/%, band 15 0.229);
vbn 0.5637 and 0.5683 V: it rose 4.6 mV with vdd where it should have fallen, and the ring's current
rose 2.14 to 2.20 mA, 1.5 %/% of vdd, more than with the constant-gm bias. Its level was also 8 % high
(R_ref was set by hand for tt and not run there). Cause, from operating points of the prototype alone at
ss_hot (one copy, bias.sp's X5 loads, vdd and 1.01 vdd, decks not kept): the reference drop vdd - q was
0.279 V (the 8 sink units on na carry 12.3 uA at q's 0.39 V of drain, not 10), more than the replica
could drop with vc at the amplifier's top (0.566 V, r 52 mV above q): the loop was railed and vbn
followed the amplifier's rail, that is vdd. With R_ref 15k the amplifier leaves the rail (vc 0.467 V)
but r stays 29 mV above q and the replica's current still moves 0.95 % for 1 % of vdd: the amplifier's
gain is far below the 30 assumed. Likely (not tested): the diode side's input device has only 0.117 V
of drain-source voltage (dd 0.302 V under the pmos_lvt diode's 0.363 V, the pair's source at 0.186 V),
below 4 kT/q (0.14 V at 125 C), so it sits near triode; slvt loads or a pmos-input pair would give it room. Not run: tt, ff_cold, start-up, stability, noise. Fix: none yet; the cell keeps its constant-gm vbn.
Next: the amplifier's gain measured alone (its DC transfer from r - q to vc), then a reference drop set
from the replica's own current range at each corner.

Attempt 2's bias core (K = 8, unit arrays) is in the product since e576a33, its arrays drawn as
instances of multiplicity m that only the mismatch writer expands into units (the separate units'
101 extra instances had made CI's benches run past their time-outs: docs/failures/cp_mismatch.md).
The oscillator bench at ss_hot on it (signoff sim on 7852a06, transistors) read supply_pushing
0.2289 %/% at mid control, met, and 0.2687 %/% at N = 12's lock point (band 11, 0.199 V), missed:
docs/failures/vco-pushing-lock-ss.md.

## Attempt 4: the tail stack at half the current density, bias_cgm's N6 at 5 units (commit cb525b7)
Changed: the ring's pair 60 -> 120 fins, cascode 160 -> 320, tail 56 fins -> 8 units of 14, bias_cgm's
replica N6 2 -> 5 units of 1 fin; vbn's other users doubled (cells/ring_stage.md; the lock-point row's
note, docs/failures/vco-pushing-lock-ss.md, has the analysis that led there). Lower densities lower
every Vgs and vdssat in the stack: at ss_hot the pair's source t rose from 0.192 to 0.200 V at a 15 %
larger current, the tail's drain stayed at 0.154 V, and one stage's current moves 0.736 %/% of vdd
(1.129 before; benches/unit/ring_tail.sp, transistors). The oscillator bench (`signoff sim
signoff/avrin.toml vco --corner C`, a clean clone of cb525b7, transistors, 2026-12-20): supply_pushing
0.0133 / 0.1439 / 0.0060 %/% at tt / ss_hot / ff_cold (0.0567 / 0.2289 / 0.0044 in the .ci run on a
clean clone of 5a5886f); at ss_hot 0.111 in band 0 to 0.144 in band 15. Still above the aim of 0.1 at
ss_hot: the tails' current at ss_hot is 15 % above tt's, because bias_cgm's replica drain (y, 0.118 V)
sits below the tails' (0.154 V); with vbn held at 513 uA a stage the same stage moves 0.43 %/%. The
way on: a replica in bias_cgm with the tail's cascode over it (a device on vc beside N6), so that its
drain is the tails'.

## Attempt 5: N6 at 6 units
The same ring with bias_cgm's N6 at 6 units (the tails 12 % below tt's old current, 9 % below attempt
4's at ss_hot; vbn's users grown to keep theirs). One stage at DC at ss_hot: 512.6 uA, 0.512 %/% of vdd.
The oscillator bench (`signoff sim signoff/avrin.toml vco --corner C --out build/w_ring/k6_C`, a clean
clone of commit 1ed66ed with this change, transistors, 2026-12-20): supply_pushing 0.0071 / 0.0580 /
0.0079 %/% at tt / ss_hot / ff_cold (ff_cold: the bench's band figures, printed before it stopped at its
N = 10 lock point, docs/failures/vco-pushing-lock-ss.md), at ss_hot 0.043 to 0.058 over the bands (band 15 the worst).
docs/failures/vco-pushing-lock-ss.md has the table and the costs. The ripple row (stretch, the model
bench) was not rerun; by the estimate above it needs about 0.17 %/%.
