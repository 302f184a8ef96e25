# The loop bench ran at 100 CPU seconds per simulated ns

Seen: the whole pll with the bench's kit cells (two reference buffers, the clock-root buffer, two
inverters; the kit's netlists carry their extracted resistors and capacitors) and a largest step
of 1.5 ps ran the first 1.3 ns at tt in 131 s of transient: 1408 time points, 20950 Newton
iterations (15 a point). At that rate the 520 ns run would take 14 hours.

Runs from the same start (tt; the first two rows over 1.3 ns, the others over 5 ns; decks not kept; figures from ngspice's
acct statistics):

| deck | largest step | time points / ns | iterations / point | CPU s / ns |
|---|---|---|---|---|
| with kit cells | 1.5 ps | 1083 | 15 | 100 |
| kit cells replaced by their input capacitance | 1.5 ps | 673 | 3.1 | 12 |
| with kit cells | 3 ps | 336 | 3.4 | 7.4 |
| with kit cells | 5 ps | 203 | 3.8 | 4.6 |
| with kit cells, gear | 5 ps | 203 | 4.0 | 5.6 |

Cause (part found): the time points are set by the largest step, not by the edges; the load of one
iteration (6 ms) is the same with and without the kit cells. The fifteen iterations a point came
only with the kit cells and the 1.5 ps step: their extracted networks (a few ohms into attofarads,
time constants near 1e-20 s) are stiff, and trap rings on such nodes. Why 3 ps and 5 ps steps do
not show it was not found.

Fix: a largest step of 5 ps (50 steps a 4 GHz cycle, the frequency rule of this project's tools
notes): trap's frequency error there (about -0.15 %, benches/vco.tcl) is a constant that the loop
takes out with vctrl, and the edges' crossing times are interpolated within steps that the step
control shortens at each edge. The oscillator fixture uses the same step.

Later (decks of the CI run of be10c37 at tt, ngspice 45 batch, transistors; docs/failures/ci-time.md
has the runs): the step is still what sets the main run's cost, and 5 ps stays. At 10 ps the main
deck stopped ("Timestep too small ... trouble with node hold", 8.2 ns) and so did the fixture ("...
node en", 10.9 ns). At 7 ps it ran with 28 % fewer time points but 16 % more iterations a point
(4.6 against 3.95), 16 % fewer iterations in all, while trap's frequency error grew by 0.06 to 0.23 %
of f (which moves the preset 2.8 mV); the loop bench whole at 7 ps settled 20 ns later, its main run
12 % cheaper, its figures 1 to 5 ps, 22 ppm and 4.6 dB from the 5 ps run's. The matrix solver is not the cost: 86 % of the CPU is the
devices' evaluation (ngspice's load time, 222 of 257 s over the first 27 ns), and KLU, with the same
time points and edges to 0.002 ps, saved 14 % but left "singular matrix" warnings at the operating
point, which the benches count as a failed run.
