# The loop started with a frequency error that took longer than the run to settle

Seen: a short run of the loop bench (tt, settle time cut to 20 ns, 159 ns in all) with the reference
stepped by 300 ps: the phase error went from +300 ps through zero to -286 ps at 46 ns and then came
back only slowly, -160 ps at 155 ns (a time constant near 190 ns), so that 32 cycles later it had not
settled. vctrl settled at 0.400 V; the preset was 0.417 V. In the first 12 ns of the run, before the
first comparison, vctrl rose from 0.417 to 0.61 V: the pump was on from t = 0.

Causes, two:
- The preset was interpolated on the chord through two fixture runs at 0.25 and 0.45 V. Band 11's
  tuning curve bends (the varactor flattens toward high vctrl: about 3 GHz/V at 0.25 V, 2 GHz/V at
  0.45 V), so the chord put 4 GHz 17 mV too high: 0.85 % of frequency.
- The PFD's flip-flops came out of the operating point with up high (one of the three states their
  latches can hold with both inputs low), and the pump ran until the divided clock's first edge,
  7 ns later: 0.68 pC, about 11 mV on C1 (0.5 %).
A frequency error e at the start leaves a phase error of about e x 37 ns on the loop's slow real pole
(damping 1.5: poles at 0.38 and 2.6 times wn, the slow one near 216 ns), against 17 % of the step for
the step itself: 1.35 % of error gave the -286 ps swing.

Fix (benches/lib/fixture.tcl, benches/loop.tcl): the preset is the root of the parabola through three
fixture runs (mid control and 0.1 V either side), then one more run there and a Newton step with the
parabola's slope. A first short run of the whole PLL shows C1's voltage at the first reference edge's
time; a second starts the filter that much lower, so that C1 is at the preset when the first intended
comparison begins. The bench prints what it found (preset_check_ppm, pfd_start_state,
start_charge_mv, start_left_mv).

Later fix (benches/loop.tcl): the compensation above left the loop's start depending on which state
the flip-flops took, and at ff_cold a start with up high ran the pump to the rail, where ngspice
slowed to minutes a ns. The bench now starts the PFD with both flip-flops clear: .ic of their y nodes
30 mV below vdd (an .ic at 0 V on q, a device's own source rail, left that device's internal nodes
singular, and 30 mV on q failed the operating point). With that, the first short run finds almost no
charge (start_charge_mv near 0 at all three corners in the CI run of commit 304652c), so the two
short runs now do the work of one; both are kept as a check.

Final fix (cells/pfd.sch, spice/pll.spice, benches/loop.tcl): the PFD has a clear input, clr, driven by
hold in the pll (rst = qu & qd | clr, cells/pfd.md). The loop bench no longer sets any PFD node: hold is
high from the start of the main run, as the logic holds it through the band search, so the operating
point and the first nanoseconds have both flip-flops held clear; it falls 2 ns before the first
reference edge reaches the PFD (1 ns at first: docs/failures/loop-ff-cold-step.md). In every loop run
made with it (transistors: tt, ss_hot, ff_cold, the pump fault at tt) pfd_start_state was 0: up and
dn stayed low from the start to the first reference edge. What hold does to the preset: for those
nanoseconds it also ties vctrl and the pump's node (C3, C2) to the bias's vmid through the filter's
switches, and C1 keeps nearly its preset; after hold falls, C2's charge is shared with C1. At the first
reference edge (start_vctrl_mv, start_charge_mv, against vpre; first_error_ps, the step the loop saw):
- tt (vmid 0.347 V, vpre 0.359 V; hold 4.0 ns; run_loop_tt_f): vctrl -6.9 mV, C1 -0.14 mV, 298.1 ps;
- ff_cold (vmid 0.383 V, vpre 0.356 V; hold 4.8 ns; run_loop_ff_cold_v2): vctrl +15.8 mV, C1 +0.50 mV,
  309.5 ps. The ring runs fast while vctrl recovers, which speeds the first cycles' phase (the error
  reached -74 ps at 20 ns), and C1's +0.5 mV (about 0.04 % of
  frequency at 3 GHz/V) is left for the slow tail to remove (not told apart from the step's own tail
  in these runs);
- ss_hot (vmid 0.304 V, vpre 0.311 V; hold 1.7 ns; run_loop_ss_hot_f): vctrl -3.6 mV, C1 -0.03 mV, 299.5 ps.
The chip itself leaves hold with C1 at vmid (the logic holds it for microseconds); the bench's preset
at vpre stands for a loop that starts near its lock point, as the specification's loop run asks.
