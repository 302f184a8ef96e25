# Behavioural loop: the 0.8 ps transient stalls again once the filter has its bleed resistor

**Seen.** `model/loop_bhv.sp` (all blocks behavioural, 0.8 ps largest step, tt) ran to its end
before the model's filter took the transistor filter's 100 MOhm bleed R4 from vctrl to vmid. With
R4 in the model, and the deck setting every other value to what it had before (icp 70 uA, the
proposal's filter, band 12 at 3.0 GHz/V, bias 0.3 / 0.3 V), the transient stopped advancing
and the time-out ended it:

| deck (all else as before) | run | stopped at |
|---|---|---|
| as committed before (no R4, no hold switch on in) | ran to the end: step -301.8 ps, settle 252 ns, static phase 5.875 ps, wander 2.4 ps, 18.75 ppm | - |
| R4 = 1e15 Ohm and the hold switch on in | stalled | 144.5 ns |
| R4 = 100 MOhm and the hold switch on in | stalled | 160.5 ns |
| R4 = 1e15 Ohm, no hold switch on in | stalled | 148.5 ns |
| R4 = 100 MOhm, no hold switch on in | stalled | 216.6 ns |

(ngspice-45, `timeout 300 ngspice -b` in build/unit/loop_bhv-tt and scratch copies; the time is
the last transient progress line of the log, which then repeats with the same time.) A
resistor of 1e15 Ohm changes no figure of the loop; it only moves where the time points fall.

**Cause.** The one in docs/failures/model-xspice-stall.md, still not found in full: the XSPICE
logic (adc_bridge, d_dff, dac_bridge of bhv_pfd and bhv_divider) and the analog step control
stall at one time point, depending on where the time points fall. Any change of the deck's
matrix moves them, so the 0.8 ps deck is a matter of luck.

**Fix.** Open. The loop bench's swap runs (docs/swap.md), which use the same XSPICE blocks at the
bench's 5 ps largest step, ran to their end; each runs under a time-out. `model/loop_bhv.sp` is
kept with the proposal's values written on its instances, and stalls; its figures in
model/README.md are from the run before R4. A model of the PFD and divider without XSPICE
events (analog latches) would remove the cause; not done.
