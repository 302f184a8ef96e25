# The loop's run in steps failed at its first halt

Seen: the first loop bench run with the main run in steps (`signoff sim` of the loop bench at tt,
2026-12-19, transistors) retried its main run with every node shunt: each try reached the breakpoint at
the end of the first step ("1 : condition met: stop when time > 2.2947e-08"), and ngspice then printed
"doAnalyses: Too many iterations without convergence" and "run simulation interrupted". The bench took
the doAnalyses line as a failure. A toy RC deck halted the same way printed "doAnalyses: pause
requested" there instead.

Cause: at a halt ngspice prints the analysis's last kept message on its doAnalyses line. In the PLL
deck that message is left over from the operating point, whose plain Newton iterations failed before
dynamic gmin stepping converged ("Note: Dynamic gmin stepping completed" in the same log); it is not
a failure of the transient.

Fix (benches/lib/ngspice.tcl, ::avrin::ng::bad_line, with tests): a doAnalyses line that directly
follows a "condition met: stop" line is the halt's report and is not taken as a failure; every other
doAnalyses line still is. A real failure printed at that very moment would pass there and show only
at the next step.
