# bias_cgm: constant-gm bias with start-up

Ports: en vbn vbp vmid vdd vss. en high = on; en low = vbn at vss, vbp at vdd, no current.

## Topology and sizes
- Core: beta multiplier in weak inversion. N1 (nmos_lvt l=40n, 4 fins, diode) and N2 (16 fins, K = 4)
  with R1 = {10k*rscale} in N2's source; pmos mirror N3/N4 (pmos_lvt, 2 fins each). About 5 uA a
  branch at tt. In weak inversion the branch current is n*kT/q*ln(K)/R: it rises with temperature
  and falls with R, which keeps the mirrored 10 uA a fin within a few % over the three corners.
- OTA N25..N29: pmos_slvt input pair (8 fins each, low input common mode, ~0.29 V) with an nmos
  mirror load; it drives the pmos gates pb so that nb = na. N3/N4 then see equal drain voltages
  whatever vdd does: this cut the current's supply sensitivity from about 0.5 %/% to 0.15-0.2 %/%
  at tt. C2 (200 fF, pb to vdd) is its dominant pole.
- vbn: replica N6 (nmos_lvt l=40n, 2 fins) fed by N5 (7 fins on pb): 7/2 of the core's 5.04 uA
  branch is 17.6 uA, and the DC operating point (under supply current, below) gives 18.2 uA: N5 has
  more drain-source voltage than N3 and N4 (y at 0.164 V, their drains near 0.29 V), so it carries a
  little more. That is 9.1 uA a fin in N6. Its gate is driven by the pmos_slvt follower
  N32 (biased by N33, 4.8 uA), so N6's drain (y) sits at about vbn - 0.28 V at tt, the
  drain range of the blocks that use vbn, and N5 keeps its headroom at ss_hot. C3 (100 fF) on y
  compensates that loop.
- vbp: replica N8 (pmos_lvt l=40n, 2 fins) fed by N7 (16 fins on na: 16/4 of the branch, 20.2 uA;
  21.0 uA at the operating point below); its gate driven by the
  nmos_slvt follower N9 (sink N10). A diode could not be used: at ss_hot vbp is 0.05 V, where no
  nmos sink would stay in saturation. C1 (100 fF) on x compensates that loop.
- vmid: pmos_lvt diode N11 (24 fins) from vdd at about 2.6 uA a fin, where its |Vgs| is close to
  0.35 V at all three corners (a near zero-temperature-coefficient point), sunk by N12 (48 fins:
  48/4 of the branch, 60.5 uA; 61.5 uA at the operating point below). vmid follows vdd (0.95-0.98
  V/V). Its drive: pull-up is the diode (output resistance about 1 kOhm, strong), pull-down is the
  62 uA sink: a 62 pF load preset from vdd comes within
  10 mV of vmid in about 450 ns (bench figure below; ideal 62 pF, no hold switch).
- Start-up: N21 (pmos_rvt, weak, gate na) from vdd and the enable switch N20 (pmos_rvt, gate enb)
  below it raise st while na is low; N24 then pulls pb down and na up; once the core runs N22
  (nmos_slvt, 4 fins on na) holds st at ~10 mV and N24 is off. N21 sits on vdd (not below N20) so
  that with en low it holds their middle node sm at vdd instead of leaving it between two off devices.
- en low: N15, N16 (na, pb), N17 (vbn), N18 (vbp), N19 (x), N31 (nb), N34 (y) clamp the nodes and
  N30 opens the OTA's load so that the OTA cannot hold itself on through leakage (see
  docs/failures/bias_off_leak.md). N35 (pmos_lvt, 2 fins, gate en) ties vmid to vdd and N36
  (pmos_lvt, 1 fin, gate en) ties the OTA load's source sl to vdd: without them those nodes (and
  sm) were held by leakage alone with en low, pA at -40 C, and ngspice's DC operating point failed
  at ff_cold in a deck with an off copy (docs/failures/bias_ff_op.md). Both pull toward vdd,
  where no path to vss is on: the off current is 3.8 / 90 / 0.67 nA (tt / ss_hot / ff_cold), against
  3.7 / 90 / 0.55 nA before. enb from the inverter N13/N14.
- Supply current at tt: 127.3 uA (core 10.1, OTA 4.7, vbn 22.9 (N5 18.2, N33 4.8), vbp 25.7 (N7
  21.0, N9 4.8), vmid 61.5, start-up N21 2.3). The branch figures are device currents at the DC
  operating point of one copy with benches/unit/bias.sp's X5 loads (200 fins of gate on vbn, 40 on
  vbp), transistors, in a deck made for it and not kept, run on the tree of commit b555894,
  2026-12-19 (bias.sp itself does not print them); its total, 127.3 uA, is bias.sp's supply current
  at tt in the table below.
- With en low vmid now sits at vdd (at ff_cold it sat 68 mV below vdd, on leakage, before).

## Figures (bench benches/unit/bias.sp, transistors, schematic with wire loads; run at each corner)
DC operating point (.op, ngspice's own start from zero, no nodeset): X5 is one copy alone with gate
loads, X6 a copy with a charge pump (both switches off) and a loop filter (hold low) on vbn, vbp,
vmid, as in the PLL. Unit currents: one nmos_lvt / pmos_lvt of l=40n, nfin=1 on vbn / vbp, drain
0.15, 0.25, 0.35 V from its rail. Supply sensitivity: a second copy at 1.01 x vdd.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| .op alone: vbn / vbp / vmid (V) | 0.4472 / 0.1757 / 0.3469 | 0.5067 / 0.0494 / 0.3037 | 0.4092 / 0.2649 / 0.3833 |
| .op with pump and filter: vbn / vbp / vmid (V) | 0.4472 / 0.1757 / 0.3469 | 0.5067 / 0.0494 / 0.3037 | 0.4092 / 0.2649 / 0.3833 |
| .op with pump and filter: idle vctrl (V) | 0.346 | 0.072 | 0.382 |
| vbn (V) | 0.447 | 0.507 | 0.409 |
| vbp (V) | 0.176 | 0.049 | 0.265 |
| vmid (V) / vdd - vmid | 0.347 / 0.353 | 0.304 / 0.361 | 0.383 / 0.352 |
| nmos unit current, drain 0.15 / 0.25 / 0.35 V (uA) | 8.76 / 10.21 / 10.76 | 8.53 / 10.77 / 11.68 | 8.92 / 9.90 / 10.31 |
| pmos unit current, drain vdd-0.15 / -0.25 / -0.35 V (uA) | 8.00 / 10.21 / 11.33 | 7.17 / 9.87 / 11.44 | 8.52 / 10.11 / 10.84 |
| nmos / pmos unit current per 1 % of vdd (%) | 0.02 / 0.17 | 0.21 / 0.53 | 0.005 / 0.18 |
| d vmid / d vdd | 0.977 | 0.951 | 0.984 |
| supply current (uA) | 127.3 | 143.8 | 119.4 |
| supply current, en low (nA) | 3.8 | 90 | 0.67 |
| vbn within 2 % after en rises (ns) | 6.4 | 9.7 | 5.3 |
| vbp within 5 mV after en rises (ns) | 6.7 | 11.8 | 7.0 |
| vmid preset of 62 pF from vdd to within 10 mV (ns) | 450 | 472 | 436 |

The .op converges at all three corners in both copies (the log shows only ngspice's usual dynamic
gmin stepping, which completes). The transient figures come from the same run (from zero node
voltages, uic), the .op rows from its first analysis. The idle vctrl is only the DC level that the
pump's leakage and the filter's 100 MOhm bleed agree on with the loop open (at ss_hot the pump's
leakage wins and pulls it low); in the PLL the loop sets vctrl.

The vbp settling figure was 3.3 / 2.8 / 6.1 ns before: the measurement then took the last crossing
of (final - 5 mV), which misses a return from above; vbp at ss_hot dips to 0.054 V, rebounds to
0.16 V and settles from above. Measured now as the last time the error crosses 5 mV, the figure is
the same for the earlier circuit (11.8 ns at ss_hot, the earlier netlist rerun in the same bench):
the change is the measurement's, not the circuit's.

Start-up from a supply ramp (0 to vdd in 200 ns, en tied to vdd): vbn is at 98 % of its final value
before the ramp ends at every corner (the start-up time figure is negative). vbp undershoots to
about 0.05 V at tt for a few ns after en rises (the pmos replica loop's start), then settles.

Saturation (|vds| - vdssat of the model, printed by the bench for each l=40n device): at ss_hot the
OTA's tail and pair (N25, N26, N27) are at -0.005 to -0.008 V, that is at the edge; N33 and N10
(follower biases, their precision does not matter) are in triode by design; N6 and N8 are the
replicas, in the same state as the devices they copy; N20, N21, N22 are start-up switches, N24 is
off. All others keep 0.11 V or more at ss_hot and ff_cold. The model's vdssat is conservative in weak
inversion.

## Not met / open
- The pmos unit current's supply sensitivity is 0.53 %/% at ss_hot (0.17-0.18 elsewhere): N7's drain
  (x) moves with vdd. A cascode on N7 would cut it; not done. The nmos side (vbn, which biases the
  ring's tails) is 0.21 %/% at ss_hot, 0.02 at tt.
- ngspice's first plain Newton iteration from zero goes to NaN at every corner (BSIM-CMG has no
  voltage limiting in this simulator); dynamic gmin stepping then converges. The bench was not run
  with WIRE=2; the .op alone (one copy on, one off; and one with pump and filter) converged with
  WIRE=2 at tt and ff_cold in decks made for it and not kept.
- vbn and vbp are the low-impedance outputs of replica loops compensated at their inner nodes;
  they were run with 200 fins of gate on vbn and 40 on vbp. A large decoupling capacitor on them
  moves the second pole and was not simulated.
- No mismatch run, no noise run.
