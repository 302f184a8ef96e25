# Behavioural cold start: the 1 ns record missed the lock flag's edge

**Seen.** The cold-start deck halts ngspice when lock rises (`stop when v(lock) > vdd/2`) and writes a
record on a 1 ns grid (`linearize`). That record had no rising edge of lock, and its rows went on to
the transient's tstop (8 us) with values that no run had made.

**Cause.** `linearize` fills the grid from the transient's start to its tstop, whatever time the run
halted at; and the halt comes at the first time point past the flag's crossing, so no grid point
after the crossing lies inside the run.

**Fix.** After the halt the deck deletes the stop conditions and runs 20 ns more, prints the time it
reached (sim_end_s), and the reader keeps only the record's rows up to that time.
