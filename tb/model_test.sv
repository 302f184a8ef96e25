`timescale 1ns/1fs
// model_test: short tests of the loop model (tb/loop_model.sv) on known answers, run by
// tb/run_logic.tcl before the logic's bench; a model that fails them cannot judge the logic.
//   1. oscillator and divider: with hold high (vctrl at vmid, 0.35 V at tt) the divided
//      clock's rising edges over 2000 ns are f / 2M x 2000 ns within one edge, for two bands and
//      ratios, and each half period is M oscillator cycles (catches a factor of 2 in N or f);
//   2. filter: a test current of 2 uA into node in for 100 ns, pump off: vctrl and v_in against an
//      explicit Euler integration of the same network written here from cells/loop_filter.sch (2 ps
//      steps), within 1 % of their move; 4 us later every node at vmid + Q / (C1 + C2 + C3) within
//      1 % (charge; catches a sign or a factor in G, C or the modes);
//   3. PFD, pump off, fb slower and then faster than ref (the phase drifting by about 7 ps a cycle
//      over the whole period either way): each pulse pair starts at the right edges (up at ref's,
//      dn at fb's), the shorter lasts T_RST, and wide as sampled at each ref rising edge is 1 exactly
//      when a pulse outlasted T_WIDE and was not cleared first (cells/pfd.md's behaviour).
// Prints `model_test_failures = N` and `model_test_checks = N`.
module model_test;
  logic       ref_clk = 1'b0;
  logic       en = 1'b0, hold = 1'b1;
  logic [3:0] band = 4'd11, m = 4'd8;
  wire        fb, wide;
  bit         ref_on = 1'b0;

  // The PFD's times, from cells/pfd.md (tt): the reset pulse 44 ps, the lock window 150 ps, wide's
  // clear 60 to 100 ps after ref's rising edge (80 ps here, as in the model).
  localparam real T_RST  = 0.044;
  localparam real T_WIDE = 0.150;
  localparam real T_CLR  = 0.080;

  loop_model mdl (.ref_clk(ref_clk), .en(en), .hold(hold), .band(band), .m(m), .fb_clk(fb), .pfd_wide(wide));
  always #2.0 if (ref_on) ref_clk = ~ref_clk; else ref_clk = 1'b0;

  int fails = 0, checks = 0;
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin fails++; $display("  FAIL model_test: %s (t = %0.3f ns)", what, $realtime); end
  endtask

  // ---- 1. oscillator and divider ----
  int  n_fb = 0;
  real t_fb_rise = 0.0, t_fb_fall = 0.0, hi_ns = 0.0;
  always @(posedge fb) begin n_fb++; t_fb_rise = $realtime; end
  always @(negedge fb) begin t_fb_fall = $realtime; hi_ns = t_fb_fall - t_fb_rise; end

  task automatic osc_case(input int b, input int mm);
    real f, expect_n, hi_expect;
    int n0;
    band = 4'(b); m = 4'(mm);
    #200;
    // the tt table at vmid = vdd - 0.35 V, interpolated here on its own (not by the model's lookup)
    check(mdl.vctrl_now() > 0.3499 && mdl.vctrl_now() < 0.3501, $sformatf("vctrl %0.4f V with hold high, not vmid", mdl.vctrl_now()));
    f = -1.0;
    for (int i = 0; i + 1 < mdl.osc_np[b]; i++) begin
      real va, vb;
      va = mdl.osc_v[b * mdl.OSC_MAXP + i]; vb = mdl.osc_v[b * mdl.OSC_MAXP + i + 1];
      if (va <= 0.35 && 0.35 <= vb)
        f = mdl.osc_f[b * mdl.OSC_MAXP + i] + (mdl.osc_f[b * mdl.OSC_MAXP + i + 1] - mdl.osc_f[b * mdl.OSC_MAXP + i]) * (0.35 - va) / (vb - va);
    end
    check(f > 0.0, $sformatf("band %0d: the tt table does not span 0.35 V", b));
    n0 = n_fb;
    #2000;
    expect_n = f / (2.0 * mm) * 2000e-9;
    check((n_fb - n0) >= expect_n - 1.0 && (n_fb - n0) <= expect_n + 1.0,
          $sformatf("band %0d M %0d: %0d divided edges in 2000 ns, %0.2f expected", b, mm, n_fb - n0, expect_n));
    hi_expect = mm / f * 1e9;
    check(hi_ns > hi_expect - 0.001 && hi_ns < hi_expect + 0.001,
          $sformatf("band %0d M %0d: fb high %0.4f ns, %0.4f expected", b, mm, hi_ns, hi_expect));
  endtask

  // ---- 3. PFD records ----
  real t_ref_r [0:1];        // the last two ref rising edges
  real t_fbr = -1.0;         // last fb rising edge
  real t_fbr0 = -1.0;        // the one before (an fb edge inside the reset pulse is ignored)
  real up_r = -1.0, dn_r = -1.0;
  real p_start = -1.0, p_end = -1.0;     // the last pulse pair: first edge, reset
  real q_start = -1.0, q_end = -1.0;     // the one before
  bit  pfd_on = 1'b0;
  bit  skip_pair = 1'b0;     // the first pair of a run began before ref started
  int  n_pulses = 0, n_wide = 0;
  always @(posedge mdl.up) up_r = $realtime;
  always @(posedge mdl.dn) dn_r = $realtime;
  always @(posedge fb) begin t_fbr0 = t_fbr; t_fbr = $realtime; end
  // at the reset (both fall together): the pulses' edges and widths
  always @(negedge mdl.both) if (pfd_on) begin
    real wu, wd, wmin;
    wu = $realtime - up_r; wd = $realtime - dn_r;
    wmin = (wu < wd) ? wu : wd;
    check(wmin > T_RST - 1e-6 && wmin < T_RST + 1e-6, $sformatf("the shorter pulse lasts %0.4f ns, not the reset's %0.3f", wmin, T_RST));
    if (!skip_pair) begin
      check(up_r == t_ref_r[1], "up did not rise at ref's rising edge");
      check(dn_r == t_fbr || (dn_r == t_fbr0 && t_fbr > up_r), "dn did not rise at fb's rising edge");
    end
    skip_pair = 1'b0;
    q_start = p_start; q_end = p_end;
    p_start = (up_r < dn_r) ? up_r : dn_r;
    p_end = $realtime;
    n_pulses++;
  end
  // wide as the logic samples it, at each ref rising edge: expected 1 when a pulse that started
  // since the previous edge's clear (or was still on at it) outlasted T_WIDE before this edge
  function automatic bit expect_wide(input real e_prev, input real e_now);
    real ts, te;
    bit r;
    r = 1'b0;
    for (int k = 0; k < 3; k++) begin
      if (k == 0) begin ts = p_start; te = p_end; end
      else if (k == 1) begin ts = q_start; te = q_end; end
      else begin   // a pulse on before this edge and still on (the PFD may have raised up at this edge already)
        ts = -1.0;
        // (its rise after the last reset: a rise at this very edge may not be recorded yet)
        if (mdl.up === 1'b1 && up_r < e_now && up_r > p_end) ts = up_r;
        if (mdl.dn === 1'b1 && dn_r < e_now && dn_r > p_end && (ts < 0.0 || dn_r < ts)) ts = dn_r;
        te = 1e30;
      end
      if (ts >= 0.0 && te - ts > T_WIDE) begin
        real tset;
        tset = ts + T_WIDE;
        if (tset > e_prev && tset <= e_now && (tset > e_prev + T_CLR || te > e_prev + T_CLR)) r = 1'b1;
      end
    end
    return r;
  endfunction
  // the ambiguous ones: a pulse's width or set time within 2 ps of a threshold
  function automatic bit ambiguous(input real e_prev, input real e_now);
    real ts, te;
    bit r;
    r = 1'b0;
    for (int k = 0; k < 2; k++) begin
      ts = (k == 0) ? p_start : q_start; te = (k == 0) ? p_end : q_end;
      if (ts >= 0.0) begin
        if (te - ts > T_WIDE - 0.002 && te - ts < T_WIDE + 0.002) r = 1'b1;
        if (ts + T_WIDE > e_prev + T_CLR - 0.002 && ts + T_WIDE < e_prev + T_CLR + 0.002) r = 1'b1;
        if (ts + T_WIDE > e_now - 0.002 && ts + T_WIDE < e_now + 0.002) r = 1'b1;
      end
    end
    return r;
  endfunction
  always @(posedge ref_clk) begin
    bit seen, want;
    seen = (wide === 1'b1);
    if (pfd_on && t_ref_r[1] > 0.0 && !ambiguous(t_ref_r[1], $realtime)) begin
      want = expect_wide(t_ref_r[1], $realtime);
      check(seen == want, $sformatf("wide sampled %b at a ref edge, %b expected (last pulse pair %0.3f .. %0.3f ns)", seen, want, p_start, p_end));
      if (want) n_wide++;
    end
    t_ref_r[0] = t_ref_r[1]; t_ref_r[1] = $realtime;
  end

  initial begin
    real q, ctot, v0, vx [0:2], g1, g3, g4, dv, vin_m, vct_m, vf, drift;
    int n0;
    t_ref_r[0] = -1.0; t_ref_r[1] = -1.0;
    #1;
    mdl.load_corner(0);
    en = 1'b1;
    #3000;   // hold presets the filter: (R1 + the switch) C1 about 0.4 us, 8 of them to 0.1 mV
    // 1.
    osc_case(11, 8);
    osc_case(3, 5);
    osc_case(14, 9);
    // 2. filter: pump off, hold low, 2 uA for 100 ns
    band = 4'd11; m = 4'd8;
    mdl.set_test(0.0, 0.0);
    hold = 1'b0;
    #10;
    v0 = mdl.vctrl_now();
    check(v0 > 0.3499 && v0 < 0.3501, $sformatf("vctrl %0.4f V at the start of the filter test", v0));
    mdl.set_test(0.0, 2e-6);
    // explicit Euler, 2 ps steps, of C dx/dt = -G x + u (x: in, n1, vctrl; cells/loop_filter.sch)
    vx[0] = v0; vx[1] = v0; vx[2] = v0;
    g1 = 1.0 / mdl.R1; g3 = 1.0 / mdl.R3; g4 = 1.0 / mdl.R4;
    for (int k = 0; k < 50000; k++) begin
      real i0, i1, i2;
      i0 = 2e-6 - g1 * (vx[0] - vx[1]) - g3 * (vx[0] - vx[2]);
      i1 = g1 * (vx[0] - vx[1]);
      i2 = g3 * (vx[0] - vx[2]) - g4 * (vx[2] - v0);
      vx[0] = vx[0] + 2e-12 * i0 / mdl.C2;
      vx[1] = vx[1] + 2e-12 * i1 / mdl.C1;
      vx[2] = vx[2] + 2e-12 * i2 / mdl.C3;
    end
    #100;
    vin_m = mdl.vin_now(); vct_m = mdl.vctrl_now();
    check((vct_m - v0) > 0.99 * (vx[2] - v0) && (vct_m - v0) < 1.01 * (vx[2] - v0),
          $sformatf("vctrl moved %0.4f mV in 100 ns at 2 uA, Euler %0.4f mV", (vct_m - v0) * 1e3, (vx[2] - v0) * 1e3));
    check((vin_m - v0) > 0.99 * (vx[0] - v0) && (vin_m - v0) < 1.01 * (vx[0] - v0),
          $sformatf("v_in moved %0.4f mV in 100 ns at 2 uA, Euler %0.4f mV", (vin_m - v0) * 1e3, (vx[0] - v0) * 1e3));
    mdl.set_test(0.0, 0.0);
    #4000;
    q = 2e-6 * 100e-9;
    ctot = mdl.C1 + mdl.C2 + mdl.C3;
    dv = mdl.vctrl_now() - v0;
    check(dv > 0.99 * q / ctot && dv < 1.01 * q / ctot,
          $sformatf("vctrl %0.4f mV above its start 4 us after 200 fC, %0.4f mV = Q / Ctot expected", dv * 1e3, q / ctot * 1e3));
    // 3. PFD, pump off: fb slower than ref, then faster (fscale sets fb's period to 4 ns +- 7 ps)
    vf = mdl.table_f(11, mdl.vctrl_now()) / mdl.fscale;
    for (int dir = 0; dir < 2; dir++) begin
      drift = (dir == 0) ? 0.007 : -0.007;
      mdl.set_fscale(16.0 / ((4.0 + drift) * 1e-9) / vf);
      n0 = n_pulses;
      ref_on = 1'b1; pfd_on = 1'b1; skip_pair = 1'b1;
      #(4.0 * 600);   // 600 cycles: the phase sweeps the whole 4 ns period
      pfd_on = 1'b0; ref_on = 1'b0;
      #10;
      check(n_pulses - n0 > 500, $sformatf("only %0d PFD pulse pairs in 600 reference cycles", n_pulses - n0));
    end
    check(n_wide > 20, $sformatf("only %0d wide cycles expected in the PFD test (bench timing)", n_wide));
    $display("model_test_failures = %0d", fails);
    $display("model_test_checks = %0d", checks);
    $finish;
  end
endmodule
