# ring_stage: one differential stage of the ring oscillator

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
   inp -| N1        N2 |- inn        pair: nmos_slvt l=20n, 60 fins each
         +-----t------+
               |
        vbn -| N3                    cascode: nmos_slvt l=20n, 160 fins, gate on vbn
               | m
        vbn -| N4                    tail: nmos_lvt l=40n, 56 fins (mirror of vbn)
               |
              vss
```

A resistor-loaded differential pair with a constant tail current: the fixed loads and the constant
current fix the swing (I·R) and the delay (about R·C), so neither moves with vdd; the common mode of
the outputs is vdd − I·R/2 and follows vdd exactly, as does the varactor bias that the outputs set.
The stage is non-inverting (outp follows inp); the ring's odd inversion is a crossed pair of wires in
`spice/vco.spice`.

## Sizes and why

| device | size | reason |
|---|---|---|
| N4 tail | nmos_lvt, l=40n, 56 fins | vbn is set by a replica nmos_lvt l=40n at about 10 µA a fin (the stand-in bias: a diode fed 10 µA a fin; bias_cgm: 9.1 µA a fin at its replica's 0.16 V of drain, tt): 56 fins give 482 µA with the stand-in bias and 527 µA with bias_cgm at tt (9.4 µA a fin at the tail's 0.18 V of drain; runs below). Twice the minimum length against flicker noise. |
| N3 cascode | nmos_slvt, l=20n, 160 fins, gate on vbn | Without it the tail's drain sat on the pair's common source, which follows vdd: channel-length modulation moved the current 0.47 %/% with vdd and the supply pushing of band 15 was 0.24 %/%. The cascode's low Vgs (slvt, 3 µA a fin) leaves N4 about 0.18 V of drain (tt, with bias_cgm) and holds it there: pushing 0.03 %/% with the stand-in bias (see docs/failures/vco-tail-clm.md). |
| N1, N2 pair | nmos_slvt, l=20n, 60 fins | 4 µA a fin: a low Vgs puts the pair's source t at about 0.28 V (tt, stand-in bias; 0.26 V with bias_cgm's larger current), headroom for the cascode; with lvt and 40 fins t was 0.22 V and the swing 0.23 V. The pair does not switch fully: the swing is set by I·R and the pair's gm. |
| R1, R2 | 750 Ω ·rscale | swing 0.26 V peak to peak a side at tt with the stand-in bias, 0.28 V with bias_cgm (0.25 to 0.3 V is the aim); common mode vdd − 0.18 V and vdd − 0.20 V (runs below). |
| C1, C2 | 24 fF ·cscale | fixed part of the load: puts the fastest band (code 15, vctrl high) at about 7 GHz at tt, so that 4.5 GHz holds at ss_hot (R and C 15 % up, slow devices) with margin; a large linear share of the load also keeps the delay free of bias-dependent parasitics. |
| Cw1, Cw2 | cwire | wire load of the local nets t and m. |

## Bias points at tt (transistors)

With the stand-in bias (`make unit DECK=benches/unit/vco_band.sp CORNER=tt`, tree of commit b555894,
2026-12-19; band 8, mid control):
- ring supply current 1.93 mA (the bench's i_vco_ma, 1.968 mA, holds the stand-in's own 40 µA as well):
  four stages of 482 µA each, 1.35 mW.
- outputs: common mode 519 mV (vdd − 181 mV), swing 259 mV peak to peak a side, at any band (the swing
  is set by the pair's DC transfer, not by the load).
- pair source t: 284 mV.

With bias_cgm, as in the PLL (the oscillator bench's deck form: vco, bias_cgm, the divider's
out_buffer and the divider at M = 8, vctrl held 0.359 V above vss by a source from vdd; band 11,
vctrl 0.359 V, where the loop locks at tt; a deck made for it and not kept, tree of commit b555894,
2026-12-19; 4.002 GHz):
- the tail's drain current, averaged over 8 cycles: 526.8 µA in each of the four stages (526.8 to
  526.9); the vco's supply current 2.108 mA, 1.48 mW.
- outputs: common mode 502 mV (vdd − 198 mV), swing 277 mV peak to peak a side (outp, over the same
  8 cycles).
- vbn 0.447 V; pair source t: 262 mV; tail drain m: 180 mV (drain ≥ 0.15 V, as vbn's promise needs).

## Must meet, and what was simulated

- Bands 2.5 to 4.5 GHz at every corner with 15 % overlap, pushing ≤ 0.25 %/%: judged by benches/vco.tcl
  (the whole oscillator). Results are in the vco notes of the report, not here.
- Simulated: the ring of four with cap banks and varactors, with the stand-in bias at tt, ss_hot and
  ff_cold (band tables), and in benches/vco.tcl with bias_cgm, out_buffer and a divider.
- Not simulated: mismatch (the loop_mc bench does that for the PLL), noise (.noise and ISF are the
  model's), doubled wire loads.
