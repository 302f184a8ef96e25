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
// pulls up, into the flat part). Each candidate's error at vmid, as a share of the target, is
// e_hi = (C_hi - W) / W and e_lo = (W - C_lo) / W. BAND_DOWN_PCT and BAND_UP_PCT are the reach of the
// pump's control range from vmid that the rule assumes, below and above, as a share of the target.
// The choice is the candidate with the larger share of that reach left:
//   k_hi iff (C_hi - W) x BAND_UP_PCT <= (W - C_lo) x BAND_DOWN_PCT.
// Where only one candidate exists (every code slow: k_lo = 15; code 0 already fast: k_hi = 0) it is
// that one. The choice holds the target iff e_hi x 100 < BAND_DOWN_PCT (k_hi) or
// e_lo x 100 < BAND_UP_PCT (k_lo); otherwise calibration has failed.
//
// Where the numbers come from: the oscillator bench's curves (signoff sim signoff/avrin.toml vco at tt,
// ss_hot and ff_cold on the ring of commit cb525b7, its tail stack at half the current density,
// 2026-12-20; transistors; vco_bands.csv, each band's parabola through f at 0.15 V, mid control and
// vdd - 0.15 V), read at the bias's measured vmid (0.3034 / 0.3463 / 0.3827 V at ss_hot / tt / ff_cold,
// not vdd - 0.35 V). Calculated with the bench's own choice (::avrin::vcoramp::lock_point) on those
// curves, not simulated in a loop. The reach below vmid is 4.7 to 5.7 % of f at ss_hot, 8.7 to 10.8 % at
// tt, 12.9 to 16.2 % at ff_cold; above it 8.1 to 10.4, 10.9 to 13.3 and 14.1 to 16.1 %. With 6 below and
// 9 above (the numbers of the curves before), ff_cold's N = 10 fails calibration: band 0, the only band
// that holds 2.5 GHz there, counts 68 of 64 at vmid (6.25 % fast, its reach 12.9 %). With 7 below and 9
// above every choice holds its target; the band chosen and its margin to the band's edge (below / above
// the target, % of the target):
//   N:        10            12            14            16            18
//   ss_hot    7  4.4/10.0   9  7.7/6.4    11 7.5/7.2    13 2.7/13.3   14 4.2/11.8
//   tt        4  8.0/12.9   7  8.8/12.8   9  10.0/11.8  11 8.6/14.3   12 11.2/11.3
//   ff_cold   0  6.5/22.4   2  14.7/12.4  5  14.8/13.3  7  16.6/11.8  9  15.4/14.0
// 4.5 % is kept everywhere but at ss_hot N = 16 (2.7 %, band 13, 0.227 V) and N = 18 (4.2 %) and 10
// (4.4 %): there the bands' spacing leaves no better choice (N = 16: band 12 would keep 3.1 % above, band
// 13 keeps 2.7 % below; N = 18: band 13 0.7 %; N = 10: band 6 3.1 %), at any numbers of the rule (4 to 8
// below, 7 to 12 above give the same choices at ss_hot and tt). At ss_hot, where the reach below vmid
// is only 4.7 %, no choice counts more than one above W (1.6 %); 7 below would accept a band up to 7 %
// fast there, which the pump could not pull in: the limits refuse a band only when the table is far off.
// One count is 1/W of the target: 1.6 % at W = 64.
// 8 below, not 7: the model bench's cold start at ff_cold (the behavioural loop with this logic in
// d_cosim, on the model's curves of the block runs on commit 1797781's transistors, 2026-12-20) failed
// calibration at N = 10 with 7 (band 0, fast at vmid by 6.25 % when settled, counted while vctrl still
// fell toward vmid) and locked with 8 at 3.46 us (a copy of that run's deck with the logic compiled at
// 8, and at 9: the same); on the oscillator bench's curves above 8 makes the same choices as 7 at all
// three corners (calculated with lock_point).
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
