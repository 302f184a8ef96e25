# The loop's main run stopped at a time step too small at ff_cold, after the PFD's clear came in

Seen: `signoff sim signoff/avrin.toml loop --corner ff_cold` (transistors, the tree of commit ef805b0:
the PFD cleared by hold, hold falling 1 ns before the first reference edge reaches the PFD) stopped in
the main run's first step: "doAnalyses: TRAN: Timestep too small; time = 2.26989e-08, timestep =
6.25e-24: trouble with node "ref_a"" (ref_a: the reference source's node behind its 100 Ohm, at the
first kit buffer's input). The same deck run whole in batch mode stopped at the same time, so the
steps (halts) play no part. tt and ss_hot ran to their ends with the same bench.

Cause, as far as the runs show: the reference chain's nodes (ref_a, ref_b, ref: tiny capacitances
behind low resistances, time constants far under the 5 ps largest step) ring in the trapezoidal rule's
undamped mode, alternating sign every time step: about 7 uV on ref_a from 6 ns on, in a run that wrote
every time point. The ringing starts when hold falls: the PFD's clear is released (rst falls, the
flip-flops' x nodes rise) and that couples a few mV into ref (3.5 mV) and fb (11 mV) through the gate
capacitances of the transistors they drive, a real kick; the chain then keeps ringing at the
solver's noise level, and at 22.699 ns, at a divided clock's rising edge, the time step collapsed.
- With `.options xmu=0.49` (a damped trapezoidal rule) the ringing fell to 1e-10 V and the run went on,
  but the ring's period at the same vctrl came out 0.12 % shorter (243.195 against 243.492 ps over 1 to
  2 ns): a numerical change of the oscillator too large to take into every run, and not taken.
- With hold falling 0.5 ns or 2 ns before that edge (all else equal) the run went through to its end
  at ff_cold (sim_ns 203.7 and 207.7).

Fix (benches/loop.tcl): hold falls HOLD_LEAD = 2 ns before the first reference edge reaches the PFD,
about half a reference period, nearer the logic's own timing (it drops hold after a reference edge).
This is a change of timing that avoided the failure in the runs made, not a cure of the ringing; a
run at another corner or a later deck may meet it again. Not tried: a gear method (the project keeps
trap, known here), a finer largest step (the loop run's cost).

## Met again, at 231 ns
Seen: `signoff sim signoff/avrin.toml loop --corner ff_cold` on the tree of commit c009426 (settling on
32 cycles, so the run is longer) stopped in the main run at 230.95 ns, at a reference edge: "Timestep
too small; time = 2.30953e-07, timestep = 6.25e-24: trouble with node "ref_a"".
Cause: as above. ref_a is behind 100 Ohm with only the kit buffer's input and the corner's wire, a few
attofarads. Its time constant is thousands of times under the 5 ps step, so trap leaves its ringing
almost undamped (a factor near -1 a step).
Fix (benches/loop.tcl, and the reference path deck in benches/lib/fixture.tcl, which must see the same
source): the reference's wire at the source, CSRC = 20 fF times cscale on ref_a. With the 100 Ohm that is
a 2 ps time constant, near the step, where trap damps a node's error to about a tenth a step. The
reference edge at the buffer keeps its 25 ps ramp. The ff_cold loop bench with it (`signoff sim ...
loop --corner ff_cold`, a run folder of commit 1cd83ca's benches and 1b7f8fa's bias, 2026-12-19) ran its
main run to its end at 412 ns, settled at 148 ns.
