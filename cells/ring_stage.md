# ring_stage: one differential stage of the ring oscillator

**As drawn** (cells/ring_stage.sch, unchanged since commit cb525b7): pair 120 fins, cascode 320 fins, tail 8
units of 14 fins; bias_cgm's replica N6 is 5 units of 1 fin (since 1797781; 6 units in e91ab65, whose
runs some paragraphs below quote and name), fed since 6342bd6 by a current that mixes T/R with 1/R, so
that the stage draws the same at tt and ss_hot ("On the bias of 6342bd6", next). The operating points of
the bias before: "Operating points" below.

## On the bias of 6342bd6 (transistors)

benches/unit/ring_bias_op.sp and ring_tail.sp (`make unit DECK=... CORNER=C` on the tree of 6342bd6,
2026-12-21): bias_cgm's feed of its replica is N5 (4 units on pb, ~T/R) beside RX 24k (~1/R)
(cells/bias_cgm.md; the tries: docs/failures/vco-tail-corner-rise.md). In brackets the tree of 8a2a11c
(the table under "Operating points").

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| stage current (uA); from tt | 521.4 (521.5) | 521.4; 0.0 % (558.7; +7.1 %) | 544.0; +4.3 % (494.2; -5.2 %) |
| its move for 1 % of vdd (%/%) | 0.085 (0.069) | 0.570 (0.735) | 0.034 (0.024) |
| t, the pair's source (V) | 0.276 (0.276) | 0.220 (0.200) | 0.329 (0.348) |
| N3 cascode: Vds / vdssat (mV); gm/gds | 122 / 86; 14.9 | 58 / 117; 1.15 (46 / 125; 0.62) | 192 / 70; 38.9 |
| N4 tail: Vds / vdssat (mV); gm/gds | 154 / 150; 7.1 | 163 / 191; 3.9 (154 / 198; 2.9) | 137 / 121; 9.5 |
| headroom, t minus N3's and N4's vdssat (V) | +0.040 | -0.087 (-0.123) | +0.138 (+0.163) |
| the outputs' common mode cm / bias_cgm's vcm (V) | 0.5045 / 0.5043 | 0.4402 / 0.4314 | 0.5616 / 0.5620 |

At ss_hot the stack still does not fit under t (the cascode 58 mV against 117 of vdssat), but 6.7 % less
current there gives it 36 mV more and halves the ring's supply pushing in the oscillator bench (0.069 %/%
at the lock points against 0.136 with the varactor's vcm alone: docs/failures/vco-tail-corner-rise.md).
At ff_cold the stage draws 10 % more than before (the 1/R share rises as R falls). In oscillation at N = 16's lock point at ss_hot
(benches/unit/vco_lock_op.sp on the tree of 0e3badc, whose cells are 6342bd6's, stage 4, means from 7 to
12 ns): band 13 at 0.2960 V, t 0.238 V and m 0.169 V (0.216 and 0.162 V at 0.227 V on 8a2a11c); tt and
ff_cold not rerun.

Ports: `inp inn outp outn vbn vdd vss` (blocks.md's order). Four of them make the ring in
`spice/vco.spice`; every stage's outputs also carry one `cap_bank` and one `varactor`.

## Topology

```
        vdd          vdd
         |            |
        R1 750       R2 750          C1, C2 = 24 fF from outp, outn to vss (fixed load)
         |            |
 outn ---+            +--- outp
         |            |
   inp -| N1        N2 |- inn        pair: nmos_slvt l=20n, 120 fins each
         +-----t------+
               |
        vbn -| N3                    cascode: nmos_slvt l=20n, 320 fins, gate on vbn
               | m
        vbn -| N4                    tail: nmos_lvt l=40n, 8 units of 14 fins (mirror of vbn)
               |
              vss
```

A resistor-loaded differential pair with a constant tail current: the fixed loads and the constant
current fix the swing (I·R) and the delay (about R·C), so neither moves with vdd; the common mode of
the outputs is vdd − I·R/2 and follows vdd exactly, as does the varactor bias that the outputs set.
The stage is non-inverting (outp follows inp); the ring's odd inversion is a crossed pair of wires in
`spice/vco.spice`.

## Sizes and why

The tail stack (N3 over N4) must fit under the pair's source t, which sits at vdd − I·R/2 − Vgs(pair):
0.19 to 0.20 V at ss_hot (0.665 V, 125 °C, R 15 % up). With the first cut's densities (pair 60 fins,
cascode 160, tail 56 fins at about 9.3 µA a fin) the cascode had 41 mV across it at ss_hot against its
175 mV of vdssat and the tail 158 mV against 265: the tail current moved 1.1 % for 1 % of vdd there, and
that made 89 % of the ring's supply pushing at ss_hot (docs/failures/vco-pushing-lock-ss.md). The sizes
below take the stack's current density to under half (the pair's too), which lowers every Vgs and vdssat in it: at
the same current, t is higher and the tail needs less drain. At ss_hot the stack still does not fit:
t is 0.200 V against the 0.323 V of N3's and N4's vdssat, the cascode in triode (Operating points,
below). The size paragraphs below give figures of several trees, each named by its commit.

| device | size | reason |
|---|---|---|
| N4 tail | nmos_lvt, l=40n, 8 units of 14 fins (m=8, 112 fins) | vbn is set by bias_cgm's replica N6 (nmos_lvt l=40n, 5 units of 1 fin since 1797781, 6 in e91ab65, fed about 18 µA): 22.4 fins of tail a replica fin (112 / 5; 18.7 was e91ab65's 112 / 6). At DC (benches/unit/ring_tail.sp, a stage held balanced, bias_cgm and four stages on vbn; transistors, 2026-12-20, a clean clone of commit 1ed66ed with N6 at 6 units) 458.6 / 512.6 / 432.9 µA a stage at tt / ss_hot / ff_cold (the first cut: 522.5 / 485.0 / 514.0), 4.1 µA a fin at tt at the tail's 0.151 V of drain. The replica's own drain (y, bias_cgm's follower: 0.075 / 0.102 / 0.058 V) sits below the tail's (0.151 / 0.164 / 0.132 V), and at ss_hot, where 4kT/q is 0.14 V, that difference gives the tail 12 % more current than at tt, where the first cut gave 7 % less: the corner spread of the current is the replica's (a replica with the tail's cascode over it would remove it; bias_cgm's core is not this cell's). The ratio: with 5 units (commit cb525b7) the stage drew 521.5 / 558.7 / 494.3 µA, tt's current as before, and the ring's pushing at ss_hot was 0.144 at mid control and 0.149 at the lock points; with 6 units 0.058 and 0.066 (docs/failures/vco-pushing-lock-ss.md): at ss_hot the stack is at the edge of its headroom, and 9 % less current there halves what vdd does to it. The cost: 12 % less current at tt (the ring 1.84 against 2.11 mA), 16 % less at ff_cold, a slower ring (band 0's low end 1.82 GHz at tt against 1.80 before, 2.28 at ff_cold against 2.26). Units: the specification's 15 mV of threshold sigma is per instance whatever its size, so 8 units average to 5.3 mV a tail (one 56-fin instance against a 2-fin replica added about 10 % of current sigma a tail); the nominal benches evaluate one instance of multiplicity 8, the mismatch writer expands it. Twice the minimum length against flicker noise, as before. |
| N3 cascode | nmos_slvt, l=20n, 320 fins, gate on vbn, one instance | the tail's drain m = vbn − Vgs(N3): twice the fins (1.4 µA a fin at tt) lower its Vgs and hold m at 0.164 V at ss_hot although vbn fell from 0.507 to 0.391 V there (N6 at 6 units, 1ed66ed; on the present cell m is 0.154 V at ss_hot with vbn 0.405 V, and N3 is in triode there: Operating points). With 160 fins on the same tail the stage's current moved 0.52 against 0.43 %/% with 320 at ss_hot (vbn held, 513 µA, a deck not kept); 480 fins gave 0.31 at 489 µA against 0.33 with 320 (the capacitance on t grows for little). Its threshold offset moves m, which moves the current only through the tail's output conductance: one instance. Without a cascode the ring's pushing at tt was 0.24 %/% (docs/failures/vco-tail-clm.md). |
| N1, N2 pair | nmos_slvt, l=20n, 120 fins | about 2 µA a fin: a lower Vgs puts t at 0.225 V at ss_hot (0.192 with 60 fins at their 485 µA), 0.305 at tt, 0.373 at ff_cold (benches/unit/ring_tail.sp, N6 at 6 units, 1ed66ed; on the present cell 0.200 / 0.276 / 0.348 V at ss_hot / tt / ff_cold: Operating points). 150 fins gave 0.668 against 0.736 %/% of current at ss_hot (with N6 at 5 units, bias_cgm on vbn, a deck not kept) for 25 % more gate capacitance on every ring node: not taken. |
| R1, R2 | 750 Ω ·rscale | swing about 0.28 V peak to peak a side at tt with bias_cgm (0.25 to 0.3 V is the aim); the outputs' common mode vdd − I·R/2, 0.528 V at tt at DC (balanced stage). |
| C1, C2 | 24 fF ·cscale | fixed part of the load: puts the fastest band (code 15, vctrl high) near 7 GHz at tt, so that 4.5 GHz holds at ss_hot with margin; a large linear share of the load also keeps the delay free of bias-dependent parasitics. |
| Cw1, Cw2 | cwire | wire load of the local nets t and m. |

The stage's DC current against vdd (benches/unit/ring_tail.sp, transistors, 2026-12-20; this cell with N6
at 6 units on a clean clone of commit 1ed66ed; "5 units": the tree of commit cb525b7; "before": the
cells of commit f070b5d):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| stage current (µA); 5 units; before | 458.6; 521.5; 522.5 | 512.6; 558.7; 485.0 | 432.9; 494.3; 514.0 |
| current per 1 % of vdd (%/%); 5 units; before | 0.043; 0.069; 0.484 | 0.512; 0.736; 1.129 | 0.022; 0.024; 0.048 |
| vbn (V); 5 units; before | 0.3633; 0.3736; 0.4482 | 0.3912; 0.4052; 0.5072 | 0.3465; 0.3543; 0.4102 |
| vbn's move for 1 % of vdd (mV); before | 0.003; 0.020 | 0.112; 0.436 | 0.000; 0.000 |
| t / m (V); before | 0.305 / 0.151; 0.237 / 0.173 | 0.225 / 0.164; 0.192 / 0.153 | 0.373 / 0.132; 0.311 / 0.160 |

At ss_hot with vbn held by a source at 513 µA a stage (one balanced stage, a deck not kept) the same
sizes move 0.43 %/%; with bias_cgm at the same current 0.51: the rest is vbn's own move.

## Operating points of the present cell (transistors)

benches/unit/ring_bias_op.sp (`make unit DECK=benches/unit/ring_bias_op.sp CORNER=C`, the tree of commit
8a2a11c, whose cells are those of the `.ci/run` of 96bf676, 2026-12-21): bias_cgm with four stages on
vbn, one held balanced, DC; the devices' vdssat, gm and gds are BSIM-CMG's operating-point values.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| stage current (µA); from tt | 521.5 | 558.7; +7.1 % | 494.2; −5.2 % |
| t, the pair's source (V) | 0.276 | 0.200 | 0.348 |
| N3 cascode: Vds / vdssat (mV); gm/gds | 122 / 86; 14.9 | 46 / 125; 0.62 | 213 / 69; 42.8 |
| N4 tail: Vds / vdssat (mV); gm/gds | 154 / 150; 7.1 | 154 / 198; 2.9 | 135 / 117; 10.3 |
| N3's and N4's vdssat together (V); headroom, t minus that | 0.236; +0.040 | 0.323; −0.123 | 0.186; +0.163 |
| tail current a fin (µA) | 4.66 | 4.99 | 4.41 |

At ss_hot the stack does not fit under t: the cascode has 46 mV across it against its 125 mV of vdssat
(gm/gds 0.62: it no longer shields the tail), the tail 154 mV against 198. At tt the tail is 4 mV over
its vdssat. The stage current rises 7.1 % from tt to ss_hot: the replica that sets vbn runs in triode at
a lower drain than the tails (bias_cgm.md, operating points), and that difference grows at ss_hot. The
same figures on the tree of cb525b7 (the "5 units" column of the table under Sizes: 521.5 / 558.7 /
494.3 µA) are this cell's. In oscillation at the lock point of N = 16 (benches/unit/vco_lock_op.sp,
stage 4, means from 7 to 12 ns, same tree): t 0.307 V and m 0.155 V at tt (band 11, vctrl 0.321 V), 0.216
and 0.162 V at ss_hot (band 13, 0.227 V), 0.381 and 0.136 V at ff_cold (band 7, 0.424 V). docs/operating-points.md has these with the other
cells' limits.

## Bias points (transistors)

This cell in the oscillator bench (`signoff sim signoff/avrin.toml vco --corner C --out
build/w_ring/k6_C`, a clean clone of commit 1ed66ed with N6 at 6 units, 2026-12-20; vco, bias_cgm, the
divider's out_buffer and div2_tspc; band 8 at mid control; outp read from 5.5 ns to the run's end; "5
units": the same on a clean clone of commit cb525b7; in brackets the .ci run on a clean clone of commit
5a5886f, the cell before):

| figure | tt | ss_hot |
|---|---|---|
| the vco's supply current (mA), four stages, mean of the vdd −1 % and +1 % holds; 5 units | 1.8375; 2.0916 (2.1142) | 2.0732; 2.2760 (1.9723) |
| outp: mean (V), vdd −1 % run; 5 units | 0.522; 0.496 (0.495) | 0.436; 0.414 (0.448) |
| outp: swing peak to peak (V), vdd −1 % run; 5 units | 0.209; 0.237 (0.239) | 0.245; 0.268 (0.212) |

ff_cold: 1.7324 mA (2.0590); outp's swing 0.174 V peak to peak a side about 0.588 V (0.209 about 0.563). The ring's power at tt, band 8: 1.29 mW (1.48). At DC (a stage held
balanced, benches/unit/ring_tail.sp): the table above, under Sizes.

The first cut (pair 60, cascode 160, tail 56 fins) with bias_cgm at tt, band 11, vctrl 0.359 V (a deck
of the oscillator bench's form, tree of commit b555894, 2026-12-19, not kept): 526.8 µA in each tail,
outputs' common mode 502 mV, swing 277 mV peak to peak a side, vbn 0.447 V, t 262 mV, m 180 mV.

## Must meet, and what was simulated

- Bands 2.5 to 4.5 GHz at every corner with 15 % overlap, pushing ≤ 0.25 %/%: judged by benches/vco.tcl
  (the whole oscillator). Results are in the vco notes of the report, not here.
- Simulated: the ring of four with cap banks and varactors in benches/vco.tcl with bias_cgm, out_buffer
  and a divider (this cell: the runs above and docs/failures/vco-pushing-lock-ss.md); one stage at DC in
  benches/unit/ring_tail.sp. benches/unit/vco_band.sp's stand-in bias (a diode at 10 µA a fin) is of the
  first cut's tail density: it puts about twice the current in these tails, and was not rerun.
- Not simulated on this cell: mismatch (the mismatch bench's ring start, the loop_mc bench), noise
  (.noise and ISF are the model's), the loop and model benches, doubled wire loads.
