# CI did not finish within its time

Seen: the CI service stopped the run of `.ci/run` on the commits after 304652c at its limit of
7200 s, during the fault check. The same `.ci/run` on a clean clone here had taken about 2 h: the spec
group 3716 s (the loop bench at a corner up to 62 min of wall time), then the fault check 3585 s.

Cause: the loop bench ran a fixed 539 ns main run (400 ns of settling and 33 reference cycles) at
about 5 CPU s a simulated ns, at every corner; and a [[fault]] reruns its row's bench at every corner,
so the pump_up_dn_crossed fault ran three more loop benches of the same length, although the crossed
pump made the divided clock slip a cycle within about 50 ns and nothing after that could change the
verdict. Two short runs of the whole PLL before the main run had become one's work once the PFD
started clear (docs/failures/loop-preset.md).

Fix (benches/loop.tcl, benches/lib/ngspice.tcl, benches/lib/measure.tcl): the main run is one ngspice
transient run in steps of 4 reference cycles (ngspice's pipe mode: a breakpoint at the step's end,
then resume), and after each step ::avrin::meas::run_end reads the reference and divided edges so far:
once 32 cycles in a row lie within 10 ps peak to peak the run goes on 32 cycles more and ends, those
last 32 judged; at a cycle slip it ends once it holds 32 cycles, the last 32 (which hold the slip)
judged; 400 ns of settling and 33 cycles stay the longest run. One short run of the whole PLL remains,
for the divided clock's first edge (it still prints start_charge_mv as a check of the PFD's clear
start). The figures that these runs gave are in the README's table, from the CI run it names.

Result (CI: `.ci/run` on a clean clone of commit b5e835c, 2026-12-19, empty HOME, 8 cores): 3084 s in
all; the spec group 2180 s (main runs of 308 to 349 ns), the fault check 900 s (the crossed pump's run
slipped 36 ns after the step and ended at 140 ns). The run of commit 2211996 (the same figures): 3316 s,
the spec group 2360 s, the fault check 951 s. Still over the 30-minute aim.

Later (benches/loop.tcl, benches/lib/measure.tcl run_end): a run ends at the cycle slip itself, its
figures from the cycles it holds (judged_cycles, the slip among them, with a note line), and a run
counts as settled once 16 cycles in a row lie within 10 ps (8 were tried: docs/failures/
loop-settle-short.md), then runs the 32 judged cycles. Runs (transistors, `signoff sim ... loop`,
this machine shared with other runs): the crossed pump's run at tt slipped 36 ns after the step and
ended at 54 ns of simulated time (140 ns before), its bench 881 s of wall time in all; main runs
under the 8-cycle rule 223 ns (tt), 229 ns (ss_hot), 204 to 208 ns (ff_cold), and under the 16-cycle
rule, from the records of the 32-cycle runs, 255, 277 and 240 ns (320, 349 and 308 ns before).
