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
// ss_hot and ff_cold on the ring whose tail stack runs at under half its first density, bias_cgm's N6 at
// 6 units: a clean clone of commit 1ed66ed with that change, run folders build/w_ring/k6_CORNER,
// 2026-12-20; transistors; vco_bands.csv, each band's parabola through f at 0.15 V, mid control and
// vdd - 0.15 V), read at the bias's measured vmid (0.3034 / 0.3463 / 0.3827 V at ss_hot / tt / ff_cold,
// not vdd - 0.35 V). Calculated with the bench's own choice (::avrin::vcoramp::lock_point) on those
// curves, not simulated in a loop. The reach below vmid is 5.0 to 6.3 % of f at ss_hot, 9.1 to 11.8 % at
// tt, 13.0 to 16.7 % at ff_cold; above it 8.2 to 10.6, 10.8 to 13.5 and 13.9 to 16.2 %. The band chosen and its
// margin to the band's edge (below / above the target, % of the target), with 7 below and 15 above:
//   N:        10            12            14            16            18
//   ss_hot    7  7.5/6.9    10 3.6/12.2   11 10.6/4.3   13 6.0/10.3   14 7.4/8.9
//   tt        4  10.8/9.9   7  11.7/9.9   9  13.0/8.9   11 11.8/11.4  12 14.3/8.5
//   ff_cold   0  8.8/19.4   3  12.9/15.3   6  12.3/17.3   8  13.1/17.0   9  17.8/11.1
// 4.5 % is kept everywhere but at ss_hot N = 12 (3.6 %, band 10 at 0.246 V; band 9 would keep 3.5 %) and
// N = 14 (4.3 %, band 11 at 0.422 V; band 12 would keep 1.8 %): the bands' spacing leaves no better
// choice there. Why 7 and 15: ff_cold's N = 10 can be held by band 0 alone, which counts 67 of 64 at vmid
// (4.7 % fast; 68 on the ring of commit cb525b7): below 5 the rule fails calibration there, and 7 leaves
// that count room. ss_hot's N = 14 has band 11 (4 counts slow) and band 12 (2 fast): the rule takes the
// slow one only where 2 x UP > 4 x DOWN, so 15 above (with 9 above, the numbers of the curves before,
// band 12 at 0.198 V, 1.8 %). 15 is more than ss_hot's reach above vmid (8.2 %) and 7 more than its reach
// below (5.0 %): at ss_hot no choice counts more than 4 below or 1 above W (6.3 % and 1.6 %, within its
// reach); the limits refuse a band only when the table is far off. Pairs tried on these curves: 3 to 9
// below with 6 to 18 above; 5 / 11 to 18, 6 / 13 to 18, 7 / 15 to 18 and 8 / 17 to 18 keep the least
// margin at 3.6 %, every other pair 1.8 % or less or a failed calibration, every pair with fewer than 5 below fails ff_cold's
// N = 10; 7 keeps two counts' room there. One count is 1/W of the target: 1.6 % at W = 64.
localparam int SEARCH_WINDOW = 64;   // reference cycles counted a code: one count is 1/64 = 1.6 % of the target
localparam int SEARCH_SETTLE = 8;    // reference cycles after each code change before the count starts
localparam int BAND_DOWN_PCT = 7;    // reach assumed below vmid, % of the target (see above)
localparam int BAND_UP_PCT   = 15;   // reach assumed above vmid, % of the target (see above)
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
