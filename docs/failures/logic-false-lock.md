# The logic declared lock during the pull-in and lost it again (loop model, ss_hot)

**Seen.** The logic's bench (`tclsh tb/run_logic.tcl`, the loop model in Icarus; model, no
transistors), with its oscillator tables generated anew from the oscillator bench's ramp curves
(`signoff sim signoff/avrin.toml vco` at each corner on the tree of commit 675e1c8, vco_ramp.csv),
failed two of its 20 cases: cold_ss_hot_n14 (band 12) and cold_ss_hot_n18 (band 14). Lock rose 506
reference cycles after the count's start, then fell with lol set within the next 256 cycles ("lock
low or lol not 0 in 252 of the 256 cycles after lock"). Run alone (`+case=cold_ss_hot_n14`), the same
case passed, with lock 530 cycles after the start: the outcome hung on where the loop model's filter
started, which the case before had left.

**Cause.** The lock detector counts seven clean cycles (pfd_wide low) from the moment hold falls. After
the search the loop starts from vmid with the band's error there (up to BAND_DOWN_PCT of the target)
and pulls in; while it does, the phase error sweeps through zero, and at a frequency error under
about 1 % it drifts less than 40 ps a cycle, so it stays inside the 150 ps window for seven cycles
before the frequency has come in. The detector declared that lock, and the next wide cycle took it
away: a false lock, the weakness of a short phase-window count during acquisition.

**Fix.** The logic waits PULL_IN_WAIT = 64 reference cycles (256 ns) after hold falls on a new band
before its lock detector counts (rtl/avrin_lock_detect.sv, rtl/avrin_params.svh); the seven-cycle
criterion itself is unchanged, and a relock by tracking has no wait. The loop model had locked 16 to
40 cycles after hold fell. With the wait all 20 cases pass on the new tables (cold starts lock 562 to
636 cycles after the count's start, 2.25 to 2.54 us; model). The case six_clean_then_wide now waits
past PULL_IN_WAIT before it drives its pattern, and the logic fault (lock after six cycles) is still
caught (failures = 1, in six_clean_then_wide), both run on the same tree.
