// The fast behavioural loop's oscillator and reference (continuous time only: OpenVAF's cross, timer,
// transition, idtmod and absdelay compile but give wrong results in ngspice).
//
// bhv_osc_core: the oscillator and divider as one block that gives the DIVIDED clock directly.
//   f      = V(fsel, vss) * 1e9 Hz      the ring's frequency at this vctrl and band, from the measured curve
//                                       (a B-source outside selects the band's pwl() of osc_curves.csv)
//   on     = (1 + tanh((V(en) - vdd/2) / 0.02)) / 2          the bias (and the ring) on
//   M      = 8 m3 + 4 m2 + 2 m1 + m0 (each bit 1 above vdd/2), N = 2 M
//   dphi/dt = on f / N                  phi: the divided clock's phase in cycles, unwrapped, phi0 at time 0
//   p      = phi - on f t_div / N       the divider's delay t_div as a phase lag (f moves little in t_div)
//   fb     = vdd (1 + tanh(sharp sin(2 pi p))) / 2            rising through vdd/2 where p is whole
//   I(vctrl -> vdd) = 1e-15 * d V(qsel, vss)/dt       the varactors' charge on vctrl: qsel (fC) is the
//                                       band's measured cvar_f (the incremental capacitance, as the ramp
//                                       measured it) integrated over vctrl from vmid, a B-source pwl()
//                                       outside; as a charge it needs no derivative unknown (C(v) dv/dt as
//                                       a product made one, which trap could not hold at ff_cold)
// Integrating f / N directly keeps the phase continuous when N changes (as a counter does), and keeps the
// unwrapped phase 16 times smaller than the ring's. The phase integrator is linear in phi; it holds
// picoseconds over the run with the loop's tolerances (tests/test_bhv_loop.tcl runs the check).
// Time step: the XSPICE bridges read fb one time step late at most, so the step is bounded near each
// rising and falling edge of fb: at most half the time left to the next edge, and at least dt_edge.
//
// bhv_clk_core: the reference, an ideal clock of frequency fref rising through vdd/2 at t0 + k / fref,
// low (0) before t0 - 1 / (4 fref), with the same shape and the same time-step bound near its edges.
`include "disciplines.vams"
`include "constants.vams"

module bhv_osc_core(vctrl, fsel, qsel, m0, m1, m2, m3, en, fb, vdd, vss);
  inout vctrl, fsel, qsel, m0, m1, m2, m3, en, fb, vdd, vss;
  electrical vctrl, fsel, qsel, m0, m1, m2, m3, en, fb, vdd, vss;
  electrical phi;

  parameter real t_div = 60e-12;     // divider delay (s), from the parameter folder
  parameter real phi0 = 0.0;         // the divided phase at time 0 (cycles)
  parameter real sharp = 50.0;       // fb's edge: about 20 ps from 10 to 90 % at 250 MHz
  parameter real dt_edge = 0.25e-12; // least time-step bound near an edge (s)

  real vth, on, f, rate, p, fr, tnext, mval, nval, run;

  analog begin
    vth = V(vdd, vss) / 2;
    mval = 0;
    if (V(m0, vss) > vth) mval = mval + 1;
    if (V(m1, vss) > vth) mval = mval + 2;
    if (V(m2, vss) > vth) mval = mval + 4;
    if (V(m3, vss) > vth) mval = mval + 8;
    if (mval < 1) mval = 1;          // no ratio driven yet (the logic's outputs before its reset)
    nval = 2 * mval;
    on = 0.5 * (1 + tanh((V(en, vss) - vth) / 0.02));
    f = V(fsel, vss) * 1e9 * on;
    rate = f / nval;
    // phase integrator, scaled by 1e-9 so that its node current is of order 1; held at phi0 at the
    // operating point (an integrator has no DC solution)
    run = ($abstime > 0) ? 1.0 : 0.0;
    I(phi) <+ -1e-9 * ddt(V(phi));
    I(phi) <+ 1e-9 * rate * run;
    I(phi) <+ (1 - run) * (V(phi) - phi0);
    p = V(phi) - rate * t_div;
    V(fb, vss) <+ V(vdd, vss) * 0.5 * (1 + tanh(sharp * sin(`M_TWO_PI * p)));
    // varactor charge on vctrl
    I(vctrl, vdd) <+ 1e-15 * ddt(V(qsel, vss));
    // time step near fb's edges (rising at whole p, falling at half)
    if (rate > 1e3) begin
      fr = p - floor(p);
      if (fr < 0.5) tnext = (0.5 - fr) / rate;
      else tnext = (1.0 - fr) / rate;
      $bound_step(max(dt_edge, 0.5 * tnext));
    end
  end
endmodule

module bhv_clk_core(out, vdd, vss);
  inout out, vdd, vss;
  electrical out, vdd, vss;

  parameter real fref = 250e6;       // frequency (Hz)
  parameter real t0 = 1e-9;          // first rising edge through vdd/2 (s)
  parameter real sharp = 50.0;       // edge shape, as fb's
  parameter real dt_edge = 0.25e-12; // least time-step bound near an edge (s)

  real p, fr, tnext;

  analog begin
    p = fref * ($abstime - t0);
    if (p < -0.25) V(out, vss) <+ 0;
    else V(out, vss) <+ V(vdd, vss) * 0.5 * (1 + tanh(sharp * sin(`M_TWO_PI * p)));
    fr = p - floor(p);
    if (fr < 0.5) tnext = (0.5 - fr) / fref;
    else tnext = (1.0 - fr) / fref;
    $bound_step(max(dt_edge, 0.5 * tnext));
  end
endmodule
