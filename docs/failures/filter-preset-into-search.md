# The filter's preset ran into the band search

## Seen
benches/unit/filter_preset.sp (commit 21db432) starts bias_cgm and the loop filter as the logic
starts them: the operating point with en low (bias_cgm ties vmid to vdd, so every filter node sits at
vdd) and hold high, then en rising. On the cells of commit 7c4bcf3 (`make unit`, transistors,
2026-12-22) vctrl came within 1 mV of its settled level 2440 / 3408 / 1692 ns after en at tt / ss_hot /
ff_cold, and C1's node n1 3279 / 4480 / 2317 ns; the logic starts the search 1.024 us after en
(BIAS_WAIT), where vctrl was still 13.6 / 24.9 / 5.8 mV above vmid and C1 61 / 101 / 29 mV. At the
oscillator's gain over f of about 61 %/V, 25 mV is 1.5 % of f, most of a search count (1/64 of the
target): the first windows counted on a falling vctrl (the model's cold start had met it once:
coldstart-calfail-ff-cold.md, where the band rule's margin was widened for it). The cell's note had
given 1.2 to 2.1 us to within 5 mV from a start with the filter uncharged and the bias from zero (uic),
and the logic's comment a calculation from a bare 62 pF.

## Cause
Two things in series. The hold switches tie vctrl and in to vmid, not C1's node: C1's charge left
through R1 (R1 C1 = 403 ns), and its current held in, vctrl and vmid itself above their levels (vmid
10.6 / 18.8 / 4.7 mV high at the search's start). And vmid is a pmos diode (N11) on a fixed sink (N12,
about 62 uA): the sink slews the filter's 80 pF from vdd, then the diode's 1/gm sets the tail with C1.
A switch on n1 alone (8 fins, the sink as it was) still left vctrl's 1 mV at 1067 / 1478 / 776 ns, and n1
lagged vmid by 1.5 times vmid's own error in the tail at ss_hot (the switch's resistance with C1).

## Fix (commit 2c67a29)
- loop_filter: a third hold switch N7/N8 from n1 to vmid, 24 fins (8 fins reached n1's 1 mV at 1118 ns
  at ss_hot with the stronger sink below, 16 fins 850 ns, 24 fins 753 ns).
- bias_cgm: N11 and N12 at twice the fins a unit (8 and 12 fins; the same 6 and 8 units, so the same
  density: vmid within 7 uV of its level and its supply and mismatch behaviour, no instance added to the
  mismatch netlist): about 122 uA of sink, twice the slew and the diode's gm.
- The same deck after (transistors, 2026-12-22): vctrl within 1 mV 520 / 710 / 386 ns after en, n1 548 /
  753 / 402 ns; at the search's start vctrl 0.0008 / 0.052 / 0.0000 mV and n1 0.001 / 0.078 / 0.000 mV
  from vmid. BIAS_WAIT stays 256 cycles (1.024 us): 271 ns (26 %) after n1's 1 mV at ss_hot.
- Costs: 62 uA more supply current in the bias (+72 uA at ss_hot in bias.sp: 426 against 354 uA);
  n1's switch off leaks up to 1.43 nA at ss_hot (C1 at vdd - 0.15 V; 70 pA at tt, 106 pA at ff_cold),
  which the pump restores in lock (0.09 ps of static phase at ss_hot); its hold drag on C1 at the loop
  bench's start, which the bench now measures in its pre-run and starts C1 against (benches/lib/pll_run.tcl,
  c1_compensated).
- The model: the behavioural loop's filter has the same switch (r_hold_n1, measured by the model bench's
  filter run), and the model bench prints vctrl's and n1's distance from the settled vmid when the search
  starts (preset_search_vctrl_mv, preset_search_n1_mv).

## The loop bench after it
`signoff sim signoff/avrin.toml loop --corner tt` on commit ec01d29 (transistors, 2026-12-22): every
loop row met. The pre-run measured C1's move +0.104 mV, the main run started C1 that far below, and C1
sat +0.0016 mV from its start when the first reference edge reached the PFD; settled at 60.0 ns, C1
drifting -0.043 mV/us, wander 0.413 ps, static phase 0.085 ps, model_error_pct 4.16 %. At ff_cold
(commit 940c319, after a stop of its main run at 63.2 ns that the halts' grid avoids:
loop-halt-at-edge.md): every loop row met, C1's move -0.110 mV compensated to -0.0022 mV, settled at
76.0 ns, wander 0.223 ps, static phase 0.790 ps, model_error_pct 5.31 %. Not run: ss_hot.

## The model bench after it
`signoff sim signoff/avrin.toml model` at ss_hot (commit 542d013) and ff_cold (621b47f), model on block
runs on the transistors: every model row met; cold_start 3.543 / 3.591 us (3.459 / 3.579 before); the
search starts with vctrl +0.030 / +0.0008 mV and C1 +0.045 / +0.0000 mV from the model's settled vmid.
Not rerun at tt.

## Left
A search that starts again from lock (a retune, TRACK's time-out) has no BIAS_WAIT: its first window
(40 to 296 ns after hold rises) still counts on a moving vctrl, which starts 48 to 111 mV and ends 0.15
to 12.6 mV from vmid from the lock range's ends (filter_preset.sp of b74bf42, transistors; 20 to 36 mV
at its end before the switch on n1). The windows after it count on a settled vctrl. Not changed: the
logic's SEARCH_SETTLE is the same for every code.
