`timescale 1ns/1fs
// tb_logic: the self-checking bench of avrin_ctrl, its loops closed around the loop model
// (tb/loop_model.sv, with the oscillator tables tb/osc_<corner>.svh). Icarus: iverilog -g2012 -I rtl
// -I tb; tb/run_logic.tcl compiles and runs it.
//
// Each case starts from a reset of the logic and a fresh model (power-up state) and drives the
// logic only through its ports: the register bus, rst_n and the model's fb_clk and pfd_wide. Every
// wait is bounded by a count of reference cycles (a watchdog a wait, never wall time); a wait that
// runs out is a failed check and the case goes on or ends. Each check that fails prints its case and
// what was seen. The bench prints one line a case (`case NAME: pass` or `case NAME: FAIL (k checks)`),
// then `failures = N` (failed checks, all cases) and `cases = N`. It cannot be built without its
// tables (an include), and stops with $fatal (non-zero exit) only where it cannot run: a table with
// too few or too many points in a band, a filter whose modes do not resolve, or its own overall
// watchdog (BENCH_WATCHDOG cycles in all).
//
// Counts (reference cycles of 4 ns):
//   LOCK_MAX   1000 cycles (4 us) to lock in a cold start, from the third reference edge after
//              rst_n's release (power_up's return): the specification's cold-start limit (the model
//              bench judges that row; here it bounds the logic's part).
//   RELOCK_MAX 1000 cycles from a retune (ratio write, restart) to lock again.
//   Lock quality, after lock: HOLD_CHECK cycles with lock high and lol low, the divided clock's mean
//   period over them within 0.1 % of the reference's, vctrl inside the control range.
module tb_logic;
  `include "avrin_params.svh"

  localparam real TREF       = 4.0;      // ns, the 250 MHz reference
  localparam real FREF       = 250e6;
  localparam int  LOCK_MAX   = 1000;
  localparam int  RELOCK_MAX = 1000;
  localparam int  HOLD_CHECK = 256;
  // the longest search: five windows of SEARCH_SETTLE + CNT_SYNC_LAT + SEARCH_WINDOW, and the choice
  localparam int  SEARCH_MAX = 5 * (SEARCH_SETTLE + CNT_SYNC_LAT + SEARCH_WINDOW + 2) + 8;
  localparam int  CAL_MAX    = BIAS_WAIT + SEARCH_MAX + 16;
  localparam int  BENCH_WATCHDOG = 200000;   // cycles in all; beyond it the bench cannot finish

  // ---- DUT and model ----
  logic       ref_clk = 1'b0;
  logic       rst_n   = 1'b1;        // falls at 0.5 ns (an edge, for the flops' asynchronous reset)
  logic       reg_wr  = 1'b0;
  logic [1:0] reg_addr = 2'd3;
  logic [7:0] reg_wdata = 8'd0;
  logic       en, hold, lock, lol;
  logic [3:0] band, m;
  logic [7:0] reg_rdata;
  logic       fb_clk, wide_model;
  logic       wide_ovr_en = 1'b0, wide_ovr = 1'b0;   // the bench's own pfd_wide (case six_clean_then_wide)
  wire        pfd_wide = wide_ovr_en ? wide_ovr : wide_model;

  avrin_ctrl dut (
    .ref_clk(ref_clk), .rst_n(rst_n), .fb_clk(fb_clk), .pfd_wide(pfd_wide),
    .reg_wr(reg_wr), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
    .en(en), .hold(hold), .band(band), .m(m), .lock(lock), .lol(lol), .reg_rdata(reg_rdata));

  loop_model mdl (
    .ref_clk(ref_clk), .en(en), .hold(hold), .band(band), .m(m),
    .fb_clk(fb_clk), .pfd_wide(wide_model));

  always #(TREF / 2.0) ref_clk = ~ref_clk;

  int cyc = 0;                 // reference cycles since time 0
  always @(posedge ref_clk) begin
    cyc = cyc + 1;
    if (cyc > BENCH_WATCHDOG) $fatal(1, "tb_logic: bench watchdog: %0d reference cycles", cyc);
  end

  // STATUS is the parked read address, so that its bits can be watched between accesses.
  wire st_lock      = (reg_addr == 2'd3) ? reg_rdata[0] : 1'bx;
  wire st_calfail   = (reg_addr == 2'd3) ? reg_rdata[2] : 1'bx;
  wire st_badratio  = (reg_addr == 2'd3) ? reg_rdata[3] : 1'bx;
  wire st_searching = (reg_addr == 2'd3) ? reg_rdata[4] : 1'bx;

  // ---- Bookkeeping ----
  string case_name;
  int    case_fails;
  int    failures = 0;
  int    cases    = 0;
  int    failed_cases = 0;
  string case_info;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      case_fails++;
      $display("  FAIL %s: %s (t = %0.1f ns, cycle %0d)", case_name, what, $realtime, cyc);
    end
  endtask

  task automatic begin_case(input string name);
    case_name  = name;
    case_fails = 0;
    case_info  = "";
  endtask

  task automatic end_case();
    cases++;
    failures += case_fails;
    if (case_fails == 0) $display("case %s: pass%s", case_name, case_info);
    else begin
      failed_cases++;
      $display("case %s: FAIL (%0d checks)%s", case_name, case_fails, case_info);
    end
  endtask

  // ---- Stimulus ----
  task automatic cycles(input int n);
    repeat (n) @(posedge ref_clk);
  endtask

  task automatic reg_write(input logic [1:0] a, input logic [7:0] d);
    @(negedge ref_clk); reg_wr = 1'b1; reg_addr = a; reg_wdata = d;
    @(negedge ref_clk); reg_wr = 1'b0; reg_addr = 2'd3; reg_wdata = 8'd0;
  endtask

  task automatic reg_read(input logic [1:0] a, output logic [7:0] d);
    @(negedge ref_clk); reg_addr = a;
    #0.1 d = reg_rdata;
    reg_addr = 2'd3;
    #0.1;
  endtask

  // Reset the logic (rst_n low for 4 cycles) and start the model afresh at corner C, its table
  // scaled by FS. Returns 3 reference edges after rst_n's release (1.3 ns after an edge): the
  // logic's reset synchroniser releases its flops on the second edge, and a register write before
  // that is lost.
  task automatic power_up(input int c, input real fs);
    @(posedge ref_clk); #1.3 rst_n = 1'b0;
    reg_wr = 1'b0; reg_addr = 2'd3; wide_ovr_en = 1'b0; wide_ovr = 1'b0;
    mdl.load_corner(c);
    if (fs != 1.0) mdl.set_fscale(fs);
    cycles(4);
    #1.3 rst_n = 1'b1;
    cycles(3);
  endtask

  // Wait until lock (WHICH 0) or STATUS.searching (WHICH 1) is high, at most MAXC cycles; returns the
  // cycles waited (-1 when it ran out).
  task automatic wait_high(input int which, input int maxc, output int waited);
    int k;
    waited = -1;
    for (k = 0; k < maxc; k++) begin
      @(posedge ref_clk); #0.5;
      if ((which == 0 ? lock : st_searching) === 1'b1) begin waited = k + 1; break; end
    end
  endtask
  task automatic wait_lock(input int maxc, output int waited);
    wait_high(0, maxc, waited);
  endtask
  task automatic wait_searching(input int maxc, output int waited);
    wait_high(1, maxc, waited);
  endtask

  // The table's reach of band B: does it hold F (Hz) between the ends of the control range?
  function automatic bit band_holds(input int b, input real f);
    return mdl.table_f(b, mdl.table_vlo(b)) <= f && f <= mdl.table_f(b, mdl.table_vhi(b));
  endfunction

  // The band whose reach holds F with the most room to either end (-1: none)
  function automatic int best_band(input real f);
    int b, best;
    real room, best_room, lo, hi;
    best = -1; best_room = -1.0;
    for (b = 0; b < 16; b++) begin
      lo = mdl.table_f(b, mdl.table_vlo(b)); hi = mdl.table_f(b, mdl.table_vhi(b));
      room = (f - lo < hi - f) ? f - lo : hi - f;
      if (room > best_room && lo <= f && f <= hi) begin best_room = room; best = b; end
    end
    return best;
  endfunction

  // Checks of a lock just reached at ratio N: the band holds the target, lock holds for HOLD_CHECK
  // cycles without lol, the divided clock's mean period is the reference's within 0.1 %, vctrl is
  // inside the control range, and nothing else is set.
  task automatic check_locked(input int n, input bit lol_set = 1'b0);
    real target, t0, t1, per, vc;
    int b, e0, e1, k, drops;
    target = n * FREF;
    b = band;
    check(band_holds(b, target), $sformatf("band %0d does not hold %0.3f GHz in the control range (table: %0.3f .. %0.3f GHz)",
          b, target / 1e9, mdl.table_f(b, mdl.table_vlo(b)) / 1e9, mdl.table_f(b, mdl.table_vhi(b)) / 1e9));
    check(m == n / 2, $sformatf("m = %0d, not %0d", m, n / 2));
    check(hold === 1'b0 && en === 1'b1, $sformatf("in lock en = %b, hold = %b", en, hold));
    check(st_calfail === 1'b0 && st_searching === 1'b0, "cal_failed or searching set in lock");
    @(posedge fb_clk); #0.01;
    e0 = mdl.fb_rises; t0 = mdl.t_fb_rise;
    drops = 0;
    for (k = 0; k < HOLD_CHECK; k++) begin
      @(posedge ref_clk); #0.5;
      if (lock !== 1'b1 || lol !== lol_set) drops++;
    end
    @(posedge fb_clk); #0.01;
    e1 = mdl.fb_rises; t1 = mdl.t_fb_rise;
    check(drops == 0, $sformatf("lock low or lol not %b in %0d of the %0d cycles after lock", lol_set, drops, HOLD_CHECK));
    per = (t1 - t0) / (e1 - e0);
    check(per > TREF * 0.999 && per < TREF * 1.001, $sformatf("divided clock's mean period %0.4f ns after lock", per));
    vc = mdl.vctrl_now();
    check(vc > mdl.table_vlo(b) && vc < mdl.table_vhi(b), $sformatf("vctrl %0.3f V outside the control range", vc));
    case_info = {case_info, $sformatf(", band %0d, vctrl %0.3f V", b, vc)};
  endtask

  // The search's choice against the table: at vmid (vdd - 0.35 V, where hold holds vctrl) k_s is the
  // highest code slower than N x 250 MHz, and the rule (rtl/avrin_params.svh) picks k_s or k_s + 1.
  // A code within two counts of the window (2 / SEARCH_WINDOW of the target) at vmid may count on
  // either side (the count's phase), so k_s lies between the highest code clearly slow (k_a) and the
  // highest code not clearly fast (k_b): the choice must lie in k_a .. k_b + 1.
  task automatic check_rule_choice(input int n);
    real target, vm, r;
    int b, ka, kb;
    target = n * FREF;
    vm = mdl.osc_vdd - mdl.VMID_DROP;
    ka = -1; kb = -1;
    for (b = 0; b < 16; b++) begin
      r = mdl.table_f(b, vm) / target;
      if (r < 1.0 - 2.0 / SEARCH_WINDOW) ka = b;
      if (r < 1.0 + 2.0 / SEARCH_WINDOW) kb = b;
    end
    if (ka < 0) ka = 0;
    check(band >= ka && band <= kb + 1,
          $sformatf("band %0d chosen; at vmid %0.3f V the table gives k_s in %0d .. %0d (the choice in %0d .. %0d)",
                    band, vm, ka, kb, ka, kb + 1));
  endtask

  // ---- Cases ----
  string cname [0:2] = '{"tt", "ss_hot", "ff_cold"};

  // Cold start at corner C, ratio N: RATIO written in the first cycle after reset's release (N = 16
  // is RATIO's reset value and needs no write).
  task automatic case_cold(input int c, input int n);
    int w, k, saw_search, bad_ctl;
    begin_case($sformatf("cold_%s_n%0d", cname[c], n));
    power_up(c, 1.0);
    if (n != 16) reg_write(2'd1, 8'(n / 2));
    saw_search = 0; bad_ctl = 0; w = -1;
    for (k = 0; k < LOCK_MAX; k++) begin
      @(posedge ref_clk); #0.5;
      if (st_searching === 1'b1) begin
        saw_search = 1;
        if (en !== 1'b1 || hold !== 1'b1) bad_ctl++;
      end
      if (lock === 1'b1) begin w = k + 1; break; end
    end
    check(saw_search == 1, "searching never seen");
    check(bad_ctl == 0, $sformatf("en low or hold low in %0d searching cycles", bad_ctl));
    check(w > 0, $sformatf("no lock within %0d cycles (band %0d, cal_failed %b, vctrl %0.3f V)", LOCK_MAX, band, st_calfail, mdl.vctrl_now()));
    case_info = $sformatf(" (lock after %0d cycles", w);
    check_rule_choice(n);
    if (w > 0) check_locked(n);
    else check(band_holds(band, n * FREF), $sformatf("band %0d does not hold the target", band));
    case_info = {case_info, ")"};
    end_case();
  endtask

  // Ratio change in lock: from N = 16 to 12, then to 18; each relocks by a new search.
  task automatic case_ratio_change();
    int w, k, drop;
    begin_case("ratio_change_relock");
    power_up(0, 1.0);
    wait_lock(LOCK_MAX, w);
    check(w > 0, "no first lock at N = 16");
    case_info = $sformatf(" (N 16 lock after %0d", w);
    cycles(20);
    for (int r = 0; r < 2; r++) begin
      int n;
      n = (r == 0) ? 12 : 18;
      reg_write(2'd1, 8'(n / 2));
      drop = -1;
      for (k = 0; k < 4; k++) begin
        @(posedge ref_clk); #0.5;
        if (lock === 1'b0) begin drop = k; break; end
      end
      check(drop >= 0, $sformatf("lock still high 4 cycles after the ratio write to N = %0d", n));
      check(m == n / 2, $sformatf("m = %0d after writing %0d", m, n / 2));
      wait_searching(8, w);
      check(w > 0, $sformatf("no search after the ratio write to N = %0d", n));
      wait_lock(RELOCK_MAX, w);
      check(w > 0, $sformatf("no relock at N = %0d within %0d cycles", n, RELOCK_MAX));
      case_info = {case_info, $sformatf(", N %0d relock after %0d", n, w)};
      if (w > 0) check_locked(n);
    end
    case_info = {case_info, ")"};
    end_case();
  endtask

  // Calibration impossible: the tt table scaled by FS so that no code holds N x 250 MHz.
  task automatic case_calfail(input string name, input real fs, input int n);
    int w, k, moved, bad;
    logic [3:0] b0;
    begin_case(name);
    power_up(0, fs);
    if (n != 16) reg_write(2'd1, 8'(n / 2));
    check(best_band(n * FREF) < 0, "the scaled table still has a band that holds the target (bench error)");
    w = -1; bad = 0;
    for (k = 0; k < CAL_MAX; k++) begin
      @(posedge ref_clk); #0.5;
      if (lock !== 1'b0) bad++;
      if (st_calfail === 1'b1) begin w = k + 1; break; end
    end
    check(bad == 0, $sformatf("lock high in %0d cycles of a calibration that cannot succeed", bad));
    check(w > 0, $sformatf("cal_failed not set within %0d cycles", CAL_MAX));
    case_info = $sformatf(" (cal_failed after %0d cycles, band %0d", w, band);
    // it stays: hold high, lock low, no search, the band still, for TRACK_TIMEOUT + 100 cycles
    b0 = band; moved = 0; bad = 0;
    for (k = 0; k < TRACK_TIMEOUT + 100; k++) begin
      @(posedge ref_clk); #0.5;
      if (band !== b0) moved++;
      if (hold !== 1'b1 || lock !== 1'b0 || en !== 1'b1 || st_calfail !== 1'b1 || st_searching !== 1'b0) bad++;
    end
    check(moved == 0, "the band moved in CALFAIL");
    check(bad == 0, $sformatf("%0d cycles in CALFAIL without en 1, hold 1, lock 0, cal_failed 1, searching 0", bad));
    // a restart searches again and ends in cal_failed again (no hang)
    reg_write(2'd0, 8'h03);
    wait_searching(8, w);
    check(w > 0, "no search after CTRL.restart");
    w = -1;
    for (k = 0; k < SEARCH_MAX + 16; k++) begin
      @(posedge ref_clk); #0.5;
      if (st_calfail === 1'b1 && st_searching === 1'b0) begin w = k + 1; break; end
    end
    check(w > 0, "cal_failed not set again after the restart");
    check(lock === 1'b0 && hold === 1'b1, "lock high or hold low after the second search");
    case_info = {case_info, $sformatf("; again after restart in %0d)", w)};
    end_case();
  endtask

  // A ratio outside 5..9 refused and flagged, in lock: M kept, bad_ratio set, lock kept; cleared by a
  // write of 1 to STATUS bit 3; a valid write of the same value retunes.
  task automatic case_bad_ratio();
    int w, k, drops;
    logic [7:0] d;
    logic [7:0] bad [0:3] = '{8'd4, 8'd10, 8'h15, 8'd0};
    begin_case("bad_ratio_refused");
    power_up(0, 1.0);
    wait_lock(LOCK_MAX, w);
    check(w > 0, "no lock at N = 16");
    for (int i = 0; i < 4; i++) begin
      reg_write(2'd1, bad[i]);
      drops = 0;
      for (k = 0; k < 20; k++) begin
        @(posedge ref_clk); #0.5;
        if (lock !== 1'b1 || st_searching !== 1'b0) drops++;
      end
      check(m == 4'd8, $sformatf("m = %0d after the refused write of 0x%02h", m, bad[i]));
      check(st_badratio === 1'b1, $sformatf("bad_ratio not set by 0x%02h", bad[i]));
      check(drops == 0, $sformatf("lock dropped or a search began after the refused write of 0x%02h", bad[i]));
      reg_read(2'd1, d);
      check(d == 8'h08, $sformatf("RATIO reads 0x%02h after the refused write of 0x%02h", d, bad[i]));
      reg_write(2'd3, 8'h08);   // clear bad_ratio
      @(posedge ref_clk); #0.5;
      check(st_badratio === 1'b0, "bad_ratio not cleared by writing 1 to STATUS bit 3");
    end
    // a write of 0 to bit 3 leaves it set
    reg_write(2'd1, 8'd3);
    reg_write(2'd3, 8'hF7);
    @(posedge ref_clk); #0.5;
    check(st_badratio === 1'b1, "bad_ratio cleared by a STATUS write with bit 3 at 0");
    reg_write(2'd3, 8'h08);
    // a valid write of the same value retunes
    reg_write(2'd1, 8'd8);
    wait_searching(8, w);
    check(w > 0, "a valid write of the same ratio did not search again");
    wait_lock(RELOCK_MAX, w);
    check(w > 0, "no relock after the same-ratio write");
    check(st_badratio === 1'b0, "bad_ratio set by a valid write");
    end_case();
  endtask

  // Six clean cycles then a wide one: no lock; seven clean ones: lock. pfd_wide comes from the bench
  // (held wide until TRACK, then the pattern), set 80 ps after each reference edge as the PFD's clear
  // does; each value is sampled at the next edge.
  task automatic case_six_then_wide();
    int w, k, k7, early, up_at;
    bit pat [0:31];
    begin_case("six_clean_then_wide");
    power_up(0, 1.0);
    wide_ovr_en = 1'b1; wide_ovr = 1'b1;
    w = -1;
    for (k = 0; k < CAL_MAX + 20; k++) begin
      @(posedge ref_clk); #0.5;
      if (hold === 1'b0) begin w = k; break; end
    end
    check(w >= 0, "TRACK (hold low) not reached");
    // past the detector's pull-in wait (PULL_IN_WAIT), so that the pattern is what it counts
    cycles(10 + PULL_IN_WAIT);
    check(lock === 1'b0, "lock with pfd_wide held high");
    // pattern, one value a cycle: 6 clean, wide, 6 clean, wide, then clean
    for (k = 0; k < 32; k++) pat[k] = 1'b0;
    pat[6] = 1'b1; pat[13] = 1'b1;
    early = 0; up_at = -1; k7 = 13 + 7;  // the 7th clean value after the last wide one is pat[20]
    for (k = 0; k < 32; k++) begin
      @(posedge ref_clk); #0.08 wide_ovr = pat[k];
      #0.4;
      // value k is sampled at the next edge: lock may rise no sooner than 1 edge after value k7
      if (lock === 1'b1 && up_at < 0) up_at = k;
    end
    check(up_at < 0 || up_at > k7, $sformatf("lock rose %0d cycles into the pattern, before 7 clean cycles in a row (the 7th is value %0d)", up_at, k7));
    check(up_at > 0 && up_at <= k7 + 6, $sformatf("no lock within 6 cycles of the 7th clean value (rose at %0d)", up_at));
    case_info = $sformatf(" (lock %0d cycles after the 7th clean value's edge", up_at - k7);
    // one wide cycle in lock: lock drops, lol set; seven clean: lock again, lol still set
    @(posedge ref_clk); #0.08 wide_ovr = 1'b1;
    @(posedge ref_clk); #0.08 wide_ovr = 1'b0;
    w = -1;
    for (k = 0; k < 6; k++) begin
      @(posedge ref_clk); #0.5;
      if (lock === 1'b0) begin w = k; break; end
    end
    check(w >= 0, "lock still high after a wide cycle");
    check(lol === 1'b1, "lol not set by a wide cycle in lock");
    wait_lock(20, w);
    check(w > 0, "no lock after 7 clean cycles following the wide one");
    check(lol === 1'b1, "lol not sticky");
    wide_ovr_en = 1'b0;
    case_info = {case_info, ")"};
    end_case();
  endtask

  // Loss of lock from a frequency jump of the oscillator (the whole table x FS) at N = 16, tt.
  // RESEARCH 0: the band still holds the target; relock by tracking alone (no search).
  // RESEARCH 1: the band no longer holds it; TRACK times out and a new search finds a band.
  task automatic case_lol(input string name, input real fs, input bit research);
    int w, k, saw_search, first_band;
    logic [7:0] d;
    begin_case(name);
    power_up(0, 1.0);
    wait_lock(LOCK_MAX, w);
    check(w > 0, "no lock at N = 16");
    cycles(100);
    first_band = band;
    check(lol === 1'b0, "lol set before the jump");
    mdl.set_fscale(fs);
    w = -1;
    for (k = 0; k < 100; k++) begin
      @(posedge ref_clk); #0.5;
      if (lock === 1'b0) begin w = k + 1; break; end
    end
    check(w > 0, $sformatf("lock still high 100 cycles after the oscillator jumped x %0.2f", fs));
    check(lol === 1'b1, "lol not set by the loss of lock");
    check(research || band_holds(band, 16 * FREF), "bench error: the jump leaves the band without the target");
    check(!research || !band_holds(band, 16 * FREF), "bench error: the jump leaves the target in the band");
    case_info = $sformatf(" (lock lost %0d cycles after the jump", w);
    saw_search = 0; w = -1;
    for (k = 0; k < TRACK_TIMEOUT + SEARCH_MAX + RELOCK_MAX; k++) begin
      @(posedge ref_clk); #0.5;
      if (st_searching === 1'b1) saw_search = 1;
      if (lock === 1'b1) begin w = k + 1; break; end
    end
    check(w > 0, "no relock after the jump");
    if (research) begin
      check(saw_search == 1, "no new search although the band cannot hold the target");
      check(w > TRACK_TIMEOUT, $sformatf("relock after %0d cycles, before TRACK's timeout", w));
    end else
      check(saw_search == 0, "a new search although tracking could relock");
    check(lol === 1'b1, "lol not sticky through the relock");
    case_info = {case_info, $sformatf(", relock after %0d, band %0d -> %0d", w, first_band, band)};
    if (w > 0) check_locked(16, 1'b1);
    // clear lol: a write of 0 to bit 1 leaves it, a write of 1 clears it
    reg_write(2'd3, 8'hFD);
    @(posedge ref_clk); #0.5;
    check(lol === 1'b1, "lol cleared by a STATUS write with bit 1 at 0");
    reg_write(2'd3, 8'h02);
    @(posedge ref_clk); #0.5;
    check(lol === 1'b0, "lol not cleared by writing 1 to STATUS bit 1");
    reg_read(2'd3, d);
    check(d[1] == 1'b0 && d[0] == 1'b1, $sformatf("STATUS reads 0x%02h after clearing lol in lock", d));
    check(lock === 1'b1, "lock lost by clearing lol");
    case_info = {case_info, ")"};
    end_case();
  endtask

  // Manual band: no search; the written code is the band in use and the loop locks on it; a new code
  // applies at once; a code that cannot hold the target does not lock and never starts a search.
  task automatic case_manual();
    int w, k, b1, b2, bad, searched;
    logic [7:0] d;
    begin_case("manual_band");
    power_up(0, 1.0);
    b1 = best_band(16 * FREF);
    check(b1 >= 0, "bench error: no band of the tt table holds 4 GHz");
    reg_write(2'd2, 8'(b1));
    reg_write(2'd0, 8'h05);           // enable, manual
    searched = 0; w = -1;
    for (k = 0; k < LOCK_MAX; k++) begin
      @(posedge ref_clk); #0.5;
      if (st_searching === 1'b1) searched++;
      if (lock === 1'b1) begin w = k + 1; break; end
    end
    check(searched == 0, "a search in manual");
    check(w > 0, $sformatf("no lock on manual band %0d", b1));
    check(band == b1, $sformatf("band %0d in use, %0d written", band, b1));
    reg_read(2'd2, d);
    check(d == 8'(b1), $sformatf("BAND reads 0x%02h, band in use %0d", d, b1));
    case_info = $sformatf(" (band %0d lock after %0d", b1, w);
    if (w > 0) check_locked(16);
    // another code that holds the target, applied at once
    b2 = band_holds(b1 + 1, 16 * FREF) ? b1 + 1 : b1 - 1;
    check(band_holds(b2, 16 * FREF), $sformatf("bench error: neighbour %0d does not hold 4 GHz", b2));
    reg_write(2'd2, 8'(b2));
    w = -1;
    for (k = 0; k < 3; k++) begin
      if (band == b2) begin w = k; break; end
      @(posedge ref_clk); #0.5;
    end
    check(w >= 0, $sformatf("band %0d not applied within 3 cycles of the write", b2));
    wait_lock(RELOCK_MAX, w);
    check(w > 0, $sformatf("no lock on manual band %0d", b2));
    case_info = {case_info, $sformatf("; band %0d lock after %0d", b2, w)};
    // a code far too slow: no lock, no search, the band kept, past TRACK's timeout
    reg_write(2'd2, 8'd0);
    searched = 0; bad = 0;
    for (k = 0; k < TRACK_TIMEOUT + 200; k++) begin
      @(posedge ref_clk); #0.5;
      if (st_searching === 1'b1) searched++;
      if (k > 4 && (band !== 4'd0 || lock !== 1'b0 || hold !== 1'b0)) bad++;
    end
    check(searched == 0, "a search in manual after TRACK's timeout");
    check(bad == 0, $sformatf("%0d cycles on manual band 0 with the band moved, lock high or hold high", bad));
    case_info = {case_info, ")"};
    end_case();
  endtask

  // Reset in the middle of the search: every output to its reset value at once (asynchronously),
  // then a cold start to lock. RATIO is written to 7 first: the reset brings it back to 8.
  task automatic case_reset_mid_search();
    int w, k;
    logic [7:0] d;
    begin_case("reset_mid_search");
    power_up(0, 1.0);
    reg_write(2'd1, 8'd7);
    wait_searching(CAL_MAX, w);
    check(w > 0, "no search");
    cycles(100);
    check(st_searching === 1'b1, "no longer searching 100 cycles into the search (bench timing)");
    @(posedge ref_clk); #1.7 rst_n = 1'b0;
    #0.3;
    check(en === 1'b0 && hold === 1'b1 && band === 4'd0 && m === 4'd8 && lock === 1'b0 && lol === 1'b0,
          $sformatf("0.3 ns after rst_n fell: en %b hold %b band %b m %b lock %b lol %b", en, hold, band, m, lock, lol));
    check(reg_rdata === 8'h00, $sformatf("STATUS reads %b in reset", reg_rdata));
    cycles(3);
    #1.3 rst_n = 1'b1;
    reg_read(2'd1, d);
    check(d == 8'h08, $sformatf("RATIO reads 0x%02h after reset", d));
    wait_lock(LOCK_MAX, w);
    check(w > 0, "no lock after the reset");
    case_info = $sformatf(" (lock after %0d cycles from the release", w);
    if (w > 0) check_locked(16);
    case_info = {case_info, ")"};
    end_case();
  endtask

  // Register write and read back, reset values, unused bits, enable off and on.
  task automatic case_registers();
    int w, k, e0;
    logic [7:0] d;
    begin_case("registers");
    power_up(0, 1.0);
    #0.5;
    reg_read(2'd0, d); check(d == 8'h01, $sformatf("CTRL reads 0x%02h at reset (0x01)", d));
    reg_read(2'd1, d); check(d == 8'h08, $sformatf("RATIO reads 0x%02h at reset (0x08)", d));
    reg_read(2'd2, d); check(d == 8'h00, $sformatf("BAND reads 0x%02h at reset (0x00)", d));
    reg_read(2'd3, d); check(d == 8'h00, $sformatf("STATUS reads 0x%02h at reset (0x00)", d));
    check(m == 4'd8, "m not 8 at reset");
    // enable 0: off, no oscillation
    reg_write(2'd0, 8'h00);
    reg_read(2'd0, d); check(d == 8'h00, $sformatf("CTRL reads 0x%02h after writing 0x00", d));
    cycles(2); #0.5;
    check(en === 1'b0 && hold === 1'b1 && lock === 1'b0, $sformatf("enable 0: en %b hold %b lock %b", en, hold, lock));
    e0 = mdl.fb_rises;
    cycles(50);
    check(mdl.fb_rises == e0, $sformatf("%0d divided clock edges with en low", mdl.fb_rises - e0));
    // RATIO: every valid value reads back and reaches m; upper bits read 0
    for (int v = 5; v <= 9; v++) begin
      reg_write(2'd1, 8'(v));
      reg_read(2'd1, d);
      check(d == 8'(v) && m == 4'(v), $sformatf("RATIO reads 0x%02h, m %0d after writing %0d", d, m, v));
    end
    reg_write(2'd1, 8'h35);
    reg_read(2'd1, d); check(d == 8'h09, $sformatf("RATIO reads 0x%02h after the refused 0x35", d));
    reg_read(2'd3, d); check(d == 8'h08, $sformatf("STATUS reads 0x%02h after a refused ratio (0x08)", d));
    reg_write(2'd3, 8'hFF);
    reg_read(2'd3, d); check(d == 8'h00, $sformatf("STATUS reads 0x%02h after writing 0xFF (0x00)", d));
    // BAND: the written code is not the band in use unless manual
    reg_write(2'd2, 8'hFA);
    reg_read(2'd2, d); check(d == 8'h00, $sformatf("BAND reads 0x%02h with manual 0 and the logic off", d));
    // manual with enable 0: CTRL reads the manual bit; restart reads 0
    reg_write(2'd0, 8'h06);
    reg_read(2'd0, d); check(d == 8'h04, $sformatf("CTRL reads 0x%02h after writing 0x06 (0x04)", d));
    check(en === 1'b0, "en high with enable 0");
    // enable with manual: the written code (low nibble) becomes the band in use, no search
    reg_write(2'd0, 8'h05);
    reg_read(2'd0, d); check(d == 8'h05, $sformatf("CTRL reads 0x%02h after writing 0x05", d));
    w = -1;
    for (k = 0; k < BIAS_WAIT + 20; k++) begin
      @(posedge ref_clk); #0.5;
      if (st_searching === 1'b1) check(0, "a search in manual");
      if (hold === 1'b0) begin w = k; break; end
    end
    check(w >= 0, "TRACK not reached in manual");
    reg_read(2'd2, d); check(d == 8'h0A, $sformatf("BAND reads 0x%02h in manual after writing 0xFA (0x0A)", d));
    check(band == 4'hA, $sformatf("band %0d in manual, 10 written", band));
    // back to search: manual 0, restart
    reg_write(2'd0, 8'h03);
    reg_read(2'd0, d); check(d == 8'h01, $sformatf("CTRL reads 0x%02h after writing 0x03 (restart reads 0)", d));
    wait_searching(8, w);
    check(w > 0, "no search after restart");
    wait_lock(RELOCK_MAX, w);
    check(w > 0, "no lock at N = 18 after restart");   // RATIO is 9
    reg_read(2'd3, d); check(d == 8'h01, $sformatf("STATUS reads 0x%02h in lock (0x01)", d));
    reg_read(2'd2, d); check(d == {4'd0, band}, $sformatf("BAND reads 0x%02h, band in use %0d", d, band));
    end_case();
  endtask

  // Enable off in lock and on again: en low at once, no oscillation, then bias, search and lock.
  task automatic case_enable_cycle();
    int w, e0;
    begin_case("enable_off_on");
    power_up(2, 1.0);
    wait_lock(LOCK_MAX, w);
    check(w > 0, "no first lock (ff_cold, N = 16)");
    reg_write(2'd0, 8'h00);
    cycles(2); #0.5;
    check(en === 1'b0 && hold === 1'b1 && lock === 1'b0, $sformatf("after enable 0: en %b hold %b lock %b", en, hold, lock));
    e0 = mdl.fb_rises;
    cycles(100);
    check(mdl.fb_rises == e0, $sformatf("%0d divided clock edges with en low", mdl.fb_rises - e0));
    check(lol === 1'b0, "lol set by turning the PLL off");
    reg_write(2'd0, 8'h01);
    wait_lock(LOCK_MAX, w);
    check(w > 0, "no lock after enable 1");
    case_info = $sformatf(" (lock %0d cycles after enable", w);
    if (w > 0) check_locked(16);
    case_info = {case_info, ")"};
    end_case();
  endtask

  // ---- The run ----
  // +case=NAME runs that case alone (while working on one); the bench's figures need all of them.
  string only;
  function automatic bit want(input string name);
    return only == "" || only == name;
  endfunction

  initial begin
    real t_start;
    if (!$value$plusargs("case=%s", only)) only = "";
    t_start = $realtime;
    #0.5 rst_n = 1'b0;
    #0.2;
    for (int c = 0; c < 3; c++) begin
      if (want($sformatf("cold_%s_n10", cname[c]))) case_cold(c, 10);
      if (want($sformatf("cold_%s_n14", cname[c]))) case_cold(c, 14);
      if (want($sformatf("cold_%s_n18", cname[c]))) case_cold(c, 18);
    end
    if (want("ratio_change_relock")) case_ratio_change();
    // too slow for N = 18 in every code; too fast for N = 10 in every code
    if (want("calfail_too_slow_n18")) case_calfail("calfail_too_slow_n18", 0.5, 18);
    if (want("calfail_too_fast_n10")) case_calfail("calfail_too_fast_n10", 2.0, 10);
    if (want("bad_ratio_refused")) case_bad_ratio();
    if (want("six_clean_then_wide")) case_six_then_wide();
    if (want("lol_jump_relock_by_tracking")) case_lol("lol_jump_relock_by_tracking", 1.03, 1'b0);
    if (want("lol_jump_relock_by_search")) case_lol("lol_jump_relock_by_search", 0.85, 1'b1);
    if (want("manual_band")) case_manual();
    if (want("reset_mid_search")) case_reset_mid_search();
    if (want("registers")) case_registers();
    if (want("enable_off_on")) case_enable_cycle();
    $display("simulated = %0.1f us", ($realtime - t_start) / 1000.0);
    $display("failed_cases = %0d", failed_cases);
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end
endmodule
