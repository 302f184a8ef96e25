// Avrin's logic: the numbers of its rules, in one place. The logic (rtl/) includes this file; the
// loop bench's band search (benches/lib/fixture.tcl) and the logic's bench (tb/) read the same lines,
// so that the rule and its numbers are written once. Every wait is a count of reference cycles
// (250 MHz, 4 ns each).
//
// Band search (hold high: vctrl held at vmid = vdd - about 0.35 V by the loop filter's switch).
// The divided clock's rising edges are counted over SEARCH_WINDOW reference cycles: the count C is
// SEARCH_WINDOW x f / (N x 250 MHz), less a fraction, so a code is "slow" when C < SEARCH_WINDOW.
// A successive-approximation search over the four bits (most significant first; a trial code is kept
// when slow) gives k_s, the highest slow code; the candidates are k_hi = k_s + 1 (fast at vmid: the
// loop will pull vctrl down, into the steep part of the tuning curve) and k_lo = k_s (slow: the loop
// pulls up, into the flat part). Each candidate's error at vmid, in counts: e_hi = C_hi - W and
// e_lo = W - C_lo.
// The choice is the candidate with the larger margin left to its end of the control range: the reach
// from vmid that the rule assumes (BAND_REACH_DOWN_PCT below, BAND_REACH_UP_PCT above, % of the
// target) less the candidate's error, each count taken at the middle of its step (C stands for a true
// ratio between C and C + 1, so k_hi's error is e_hi + 1/2 and k_lo's e_lo - 1/2):
//   k_hi iff (e_lo - e_hi - 1) x 100 >= (BAND_REACH_UP_PCT - BAND_REACH_DOWN_PCT) x W
// (at 6 and 10 and W = 64: e_lo - e_hi >= 4). Where only one candidate exists (every code slow:
// k_lo = 15; code 0 already fast: k_hi = 0) it is that one. The choice holds the target iff
// e_hi x 100 < BAND_DOWN_PCT x W (k_hi) or e_lo x 100 < BAND_UP_PCT x W (k_lo); otherwise calibration
// has failed.
//
// The reach: the oscillator bench's held ends (f at 0.15 V and vdd - 0.15 V) against the loop
// fixture's held runs at the bias's vmid (signoff sim signoff/avrin.toml vco at tt, ss_hot, ff_cold on
// commit 00db2ad, 2026-12-22, transistors; the bands the searches visit): below / above vmid 5.0 to
// 5.8 / 8.9 to 10.7 % at ss_hot, 8.8 to 10.2 / 11.3 to 13.4 % at tt, 12.2 to 14.4 / 13.5 to 16.0 % at
// ff_cold. The choice is made with the least (ss_hot's, rounded: 6 and 10), because the margins are
// least there and the choice decides them there; at tt and ff_cold both candidates mostly keep more
// than 5 % (rtl/README.md, "Margins", has every candidate at every corner and ratio). The rule before
// (k_hi iff e_hi x BAND_UP_PCT <= e_lo x BAND_DOWN_PCT, with the acceptance numbers 8 and 9 as the
// reach) took band 12 at ss_hot N = 14, 1.4 % above its low end, and band 10 at N = 12 (3.1 %); this one
// takes bands 11 (4.5 %) and 9 (3.7 %), and the same band as before at every other ratio and corner
// (the loop bench's N = 16 among them). The least margin, 3.7 % at ss_hot N = 12, is the bands' plan,
// not the rule: 3.0 GHz lies near the middle of bands 9 and 10's overlap there (band 9 3.7 % below its
// top, band 10 3.1 % above its bottom). The overlap is p R wide (R band 9's range, 14.1 % of the
// target; p the share of it that band 10 shares, 48.4 %): 6.8 %, so a target at its middle keeps at
// most 3.4 % in either band, and 3.0 GHz sits 0.3 % from the middle. No rule on these counts reaches
// 5 % there (nor at N = 14: bands 11 and 12 share 5.8 % of the target, band 11 keeps 4.5 %).
// The acceptance numbers are apart from the reach: they decide only a code alone at an end of the
// bank, where the die's own band is the one that must hold. Code 0 alone is fast at N = 10 only on a
// die like ff_cold, where band 0 reaches 12.2 % below vmid: BAND_DOWN_PCT = 8 admits up to 5 counts
// (7.8 %), and band 0 counts 65 of 64 there (band 0's own capacitors, cells/cap_bank.md; 69 before,
// one count from a failed calibration). Code 15 alone (every code slow at N = 18) needs a die slower
// than ss_hot (band 15 counts 70 of 64 there); its reach above vmid at ss_hot is 10.7 %, and
// BAND_UP_PCT = 9 admits up to 5 counts (7.8 %). With the counts' one count of phase (the logic reads
// floor or ceil of W f / (N x 250 MHz)), a true error one count beyond these may be admitted: still
// inside those reaches. The model bench's cold start at ff_cold (the behavioural loop with this logic
// in d_cosim) calibrates at N = 10 in band 0; its run on these cells: rtl/README.md.
// One count is 1/W of the target: 1.6 % at W = 64.
localparam int SEARCH_WINDOW = 64;   // reference cycles counted a code: one count is 1/64 = 1.6 % of the target
localparam int SEARCH_SETTLE = 8;    // reference cycles after each code change before the count starts
localparam int BAND_DOWN_PCT = 8;    // acceptance: a fast choice within this share of the target (see above)
localparam int BAND_UP_PCT   = 9;    // acceptance: a slow choice within this share of the target (see above)
localparam int BAND_REACH_DOWN_PCT = 6;  // the choice: the control range's least reach below vmid, % of the target
localparam int BAND_REACH_UP_PCT   = 10; // the choice: ... above vmid (ss_hot's, where the margins are least)
//
// The logic's other counts (avrin_ctrl and its modules). Times from the transistor runs named.
localparam int BIAS_WAIT     = 256;  // reference cycles in BIAS (1.024 us) before the search, from en rising.
                                     // The longest part is the loop filter's preset (en low holds vmid, and so
                                     // every filter node, at vdd): with hold's switch on C1's node and vmid's
                                     // sink at 122 uA, vctrl is within 1 mV of its settled level 520 / 710 / 386
                                     // ns after en at tt / ss_hot / ff_cold and C1's node 548 / 753 / 402 ns
                                     // (benches/unit/filter_preset.sp, transistors, commit 2c67a29's cells);
                                     // 1 mV is about 1/20 of a search count (1/64 of the target) at the
                                     // oscillator's 61 %/V. 1.024 us leaves 271 ns (26 %) after C1's 1 mV at
                                     // ss_hot, the slowest; the search then starts with vctrl 0.05 mV and C1
                                     // 0.08 mV from it there (0.001 mV or less at tt and ff_cold). Before the
                                     // switch on C1's node (R1 C1 = 403 ns) vctrl took 2.4 / 3.4 / 1.7 us and
                                     // the search counted on a falling vctrl. The cold start (model, the logic
                                     // in d_cosim; signoff sim model at ss_hot on commit 542d013, at ff_cold on
                                     // 621b47f: the filter's model with the switch on C1's node) is 3.543 /
                                     // 3.591 us at ss_hot / ff_cold against 4 us (3.459 / 3.579 before; tt not
                                     // rerun: 2.963 before), the search starting with vctrl 0.030 / 0.001 mV
                                     // and C1 0.045 / 0.000 mV from the model's settled vmid; a longer wait
                                     // adds to it one for one. vbn is within 2 mV 178 / 236 / 143 ns after en
                                     // (filter_preset.sp); the kicked ring's first divided edge comes 0.45 ns
                                     // after its start (benches/vco.tcl).
localparam int CNT_SYNC_LAT  = 2;    // reference cycles (8 ns) by which the synchronised fb count lags the
                                     // fb clock: the two flops per bit; the search waits SEARCH_SETTLE plus
                                     // this after a code change, so the counted window starts SEARCH_SETTLE
                                     // cycles (32 ns) after the band moved
localparam int LOCK_CLEAN    = 7;    // clean reference cycles in a row (pfd_wide low) that declare lock: 28 ns
localparam int WIDE_SYNC_LAT = 2;    // reference cycles (8 ns) of pfd_wide's two synchronising flops; on
                                     // entering TRACK that many samples (taken while the PFD was held
                                     // clear) are not counted as clean
localparam int PULL_IN_WAIT  = 64;   // reference cycles (256 ns) after hold falls on a new band before the lock
                                     // detector counts clean cycles: the loop's pull-in from vmid. The band's
                                     // error at vmid is up to BAND_DOWN_PCT, and while it is pulled in the
                                     // phase error sweeps through the 150 ps window: at 1 % of frequency error
                                     // it drifts 40 ps a cycle, so seven cycles in the window happen before
                                     // the frequency is in. The logic's bench saw that false lock, then a loss
                                     // of lock (ss_hot, N = 14 and 18, the loop model on the oscillator
                                     // bench's ramp tables: docs/failures/logic-false-lock.md); the model locked
                                     // there 16 to 40 cycles after hold fell. Not used on a relock by tracking.
localparam int TRACK_TIMEOUT = 512;  // reference cycles (2.048 us) that TRACK waits for lock before a new
                                     // search. The transistor loop settles a 300 ps step from its preset in
                                     // 44 to 88 ns (README's results, CI run of commit 2211996); the loop's
                                     // slow real pole is near 216 ns (docs/failures/loop-preset.md) and the
                                     // loop design settles a 300 ps step to 10 ps in 352 ns at tt (model,
                                     // cells/loop_filter.md). 2.048 us is 9.5 slow-pole time constants,
                                     // room for the pull-in from a band's error of up to BAND_DOWN_PCT.
