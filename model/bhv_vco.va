// bhv_vco_core: the oscillator of the behavioural loop, a phase integrator (continuous time only).
//
//   band   = 8 b3 + 4 b2 + 2 b1 + b0          each bit is 1 when above half the supply
//   x      = V(vctrl) - (V(vdd) - vmid_drop)  control voltage from the middle of its range, referenced
//                                             to vdd as the loop filter's capacitors and the oscillator
//                                             bench's control source hold it (at vdd = 0.7 V, x = vctrl - 0.35 V)
//   xs     = xlim (tanh((x - xc) / xlim) - tanh(-xc / xlim))      the varactor's tanh curve, centred at
//                                             x = xc, shifted so that xs = 0 at x = 0
//   on     = (1 + tanh((V(vbn,vss) - vbn_on) / vbn_w)) / 2      tail bias present
//   f      = (f0[band] + kvco[band] xs) (1 + kpush (V(vdd,vss)/vdd_nom - 1)) on
//   dphi/dt = f                               phi in cycles, 0 at time 0
//   outp, outn = V(vdd) - vcm_drop +- on (vswing/2) tanh(sharp sin(2 pi (phi + phi0))) / tanh(sharp)
//
// f0[B] is the frequency at x = 0; kvco[B] the gain at x = xc, the steepest point; the gain at x is
// kvco[B] / cosh^2((x - xc) / xlim). The defaults are fitted to the transistor vco at tt (benches/vco.tcl,
// oscillator bench; see bhv_vco.sp for the table and where each number comes from).
// No events: OpenVAF compiles cross, timer, transition, idtmod and absdelay but they are wrong in
// ngspice, so phi is an unwrapped voltage (2000 cycles after 500 ns, still exact in double precision).
`include "disciplines.vams"
`include "constants.vams"

module bhv_vco_core(vctrl, b0, b1, b2, b3, vbn, outp, outn, vdd, vss);
  inout vctrl, b0, b1, b2, b3, vbn, outp, outn, vdd, vss;
  electrical vctrl, b0, b1, b2, b3, vbn, outp, outn, vdd, vss;
  electrical phi;

  parameter real f0_0  = 1.8296e+09;  parameter real kv_0  = 8.1070e+08;
  parameter real f0_1  = 1.9224e+09;  parameter real kv_1  = 8.9470e+08;
  parameter real f0_2  = 2.0268e+09;  parameter real kv_2  = 9.9480e+08;
  parameter real f0_3  = 2.1394e+09;  parameter real kv_3  = 1.1020e+09;
  parameter real f0_4  = 2.2749e+09;  parameter real kv_4  = 1.2378e+09;
  parameter real f0_5  = 2.4378e+09;  parameter real kv_5  = 1.4220e+09;
  parameter real f0_6  = 2.6124e+09;  parameter real kv_6  = 1.6336e+09;
  parameter real f0_7  = 2.7995e+09;  parameter real kv_7  = 1.8767e+09;
  parameter real f0_8  = 3.0000e+09;  parameter real kv_8  = 2.1559e+09;
  parameter real f0_9  = 3.2634e+09;  parameter real kv_9  = 2.5142e+09;
  parameter real f0_10 = 3.5500e+09;  parameter real kv_10 = 2.9320e+09;
  parameter real f0_11 = 3.9000e+09;  parameter real kv_11 = 3.4531e+09;
  parameter real f0_12 = 4.3600e+09;  parameter real kv_12 = 4.3491e+09;
  parameter real f0_13 = 4.9236e+09;  parameter real kv_13 = 5.5332e+09;
  parameter real f0_14 = 5.5600e+09;  parameter real kv_14 = 7.0396e+09;
  parameter real f0_15 = 6.2787e+09;  parameter real kv_15 = 8.9560e+09;
  parameter real vmid_drop = 0.35;   // middle of the control range below vdd (V)
  parameter real xlim = 0.15;        // width of the tuning curve's tanh (V)
  parameter real xc = -0.072;        // centre of the tuning curve's tanh, from the middle (V)
  parameter real kpush = 0.045;      // supply pushing, (df/f)/(dV/V)
  parameter real vdd_nom = 0.7;      // supply at which f0 and kvco hold (V)
  parameter real vbn_on = 0.1;       // tail bias at which the ring is half on (V)
  parameter real vbn_w = 0.02;       // width of that turn-on (V)
  parameter real vcm_drop = 0.18;    // output common mode below vdd (V), the ring's (ring_stage.md)
  parameter real vswing = 0.266;     // swing per side, peak to peak (V), the ring's at tt (ring_stage.md)
  parameter real sharp = 2.0;        // squareness of the output wave
  parameter real phi0 = 0.0;         // starting phase (cycles)

  real x, xs, on, f, f0b, kvb, run, vth;
  integer band;

  analog begin
    vth = V(vdd, vss) / 2;
    band = 0;
    if (V(b0, vss) > vth) band = band + 1;
    if (V(b1, vss) > vth) band = band + 2;
    if (V(b2, vss) > vth) band = band + 4;
    if (V(b3, vss) > vth) band = band + 8;
    case (band)
      0: begin f0b = f0_0; kvb = kv_0; end
      1: begin f0b = f0_1; kvb = kv_1; end
      2: begin f0b = f0_2; kvb = kv_2; end
      3: begin f0b = f0_3; kvb = kv_3; end
      4: begin f0b = f0_4; kvb = kv_4; end
      5: begin f0b = f0_5; kvb = kv_5; end
      6: begin f0b = f0_6; kvb = kv_6; end
      7: begin f0b = f0_7; kvb = kv_7; end
      8: begin f0b = f0_8; kvb = kv_8; end
      9: begin f0b = f0_9; kvb = kv_9; end
      10: begin f0b = f0_10; kvb = kv_10; end
      11: begin f0b = f0_11; kvb = kv_11; end
      12: begin f0b = f0_12; kvb = kv_12; end
      13: begin f0b = f0_13; kvb = kv_13; end
      14: begin f0b = f0_14; kvb = kv_14; end
      default: begin f0b = f0_15; kvb = kv_15; end
    endcase
    x = V(vctrl) - (V(vdd) - vmid_drop);
    xs = xlim * (tanh((x - xc) / xlim) - tanh(-xc / xlim));
    on = 0.5 * (1 + tanh((V(vbn, vss) - vbn_on) / vbn_w));
    f = (f0b + kvb * xs) * (1 + kpush * (V(vdd, vss) / vdd_nom - 1)) * on;
    // phase integrator, scaled by 1e-9 so that its node current is of order 1; at time 0 (the
    // operating point) phi is held at 0 instead, since an integrator has no DC solution
    run = ($abstime > 0) ? 1.0 : 0.0;
    I(phi) <+ -1e-9 * ddt(V(phi));
    I(phi) <+ 1e-9 * f * run;
    I(phi) <+ (1 - run) * V(phi);
    V(outp, vss) <+ V(vdd, vss) - vcm_drop
                    + on * (vswing / 2) * tanh(sharp * sin(`M_TWO_PI * (V(phi) + phi0))) / tanh(sharp);
    V(outn, vss) <+ V(vdd, vss) - vcm_drop
                    - on * (vswing / 2) * tanh(sharp * sin(`M_TWO_PI * (V(phi) + phi0))) / tanh(sharp);
  end
endmodule
