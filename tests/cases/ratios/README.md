# A made-up `make ratios` folder for tests/test_ratios_table.tcl (own test input, not a run's)

Three runs: N = 10 at tt settled and locked (figures chosen by hand), N = 16 at tt lost lock at 212 ns
(run_end 2; the bench exited 0), N = 14 at ss_hot failed at its band search (the bench's Tcl error,
exit 1 through signoff sim). The test copies this folder into build/ and spoils a copy for each refusal.
