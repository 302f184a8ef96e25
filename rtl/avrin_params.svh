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
// Where the numbers come from: the oscillator bench's ramp curves (signoff sim signoff/avrin.toml vco
// at tt, ss_hot and ff_cold on the staggered, band-switched varactor of commit 7c70b63, 2026-12-19;
// transistors), f against vctrl over 0.15 V .. vdd - 0.15 V a band, read at vmid = vdd - 0.35 V. There
// the reach below vmid is 6.1 to 7.4 % of f at ss_hot and 9 to 15 % at tt and ff_cold, and above it
// 9 to 16 %: the flatter curve gives reach on both sides, so the reach limits are 6 % below (ss_hot's
// least, rounded down) and 9 % above. With them, and each count taken as floor(W f / target), the band
// chosen for N = 10, 12, 14, 16, 18 holds the target inside the control range with at least 4.5 % of
// the target to spare at every corner (ss_hot, N = 18, band 14, 4.5 % below its top); the numbers of
// the curve before (9 and 3) left 1.2 % (ss_hot, N = 16, band 14, above its bottom), and 6 and 6 or 7
// and 7 left 2.0 % (ss_hot, N = 12, band 11). Calculated from those curves (the bench's vco_ramp.csv),
// not simulated in a loop. One count is 1/W of the target: 1.6 % at W = 64, against the least margin
// of 4.5 % (2.8 counts). The reach limits refuse no choice at the five targets at any corner; they
// refuse a band only when the table is far off (calibration impossible).
localparam int SEARCH_WINDOW = 64;   // reference cycles counted a code: one count is 1/64 = 1.6 % of the target
localparam int SEARCH_SETTLE = 8;    // reference cycles after each code change before the count starts
localparam int BAND_DOWN_PCT = 6;    // reach assumed below vmid, % of the target (see above)
localparam int BAND_UP_PCT   = 9;    // reach assumed above vmid, % of the target (see above)
//
// The logic's other counts (avrin_ctrl and its modules). Times from the transistor runs named.
localparam int BIAS_WAIT     = 256;  // reference cycles in BIAS (1.024 us) before the search, from en rising.
                                     // The bias's currents settle in 9.7 ns at ss_hot (vbn within 2 %,
                                     // cells/bias_cgm.md, transistors); the kicked ring's first divided
                                     // edge comes 0.45 ns after its start (benches/vco.tcl); the longest part is
                                     // vmid pulling the filter's C1 down from vdd (en low holds vmid at vdd):
                                     // 472 ns to within 10 mV for a bare 62 pF at ss_hot (cells/bias_cgm.md,
                                     // transistors), 762 ns scaled to ss_hot's C1 of 87 pF x 1.15; the whole
                                     // first-cut filter took 0.7 to 1.2 us to within 5 mV (cells/loop_filter.md),
                                     // 1.0 to 1.7 us scaled to 87 pF (both calculated from those runs, not
                                     // simulated). 1.024 us covers the first; the tail runs into the first
                                     // windows, whose decision (the top bit) is the coarsest.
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
