# pfd: tri-state phase-frequency detector with a lock-window flag

Ports: `ref fb up upb dn dnb wide vdd vss`. up rises on ref's rising edge, dn on fb's; both clear
together after a reset delay. upb, dnb are their complements with matched delay.

## Topology
- Two static resettable flip-flops (D = 1), one per input, each two complex gates:
  x = !(rst | clk & xn) arms the flip-flop while its clock is low and is cleared by rst;
  y = !(x & (clk | q)) sets q = not y at the clock's rising edge, holds it, clears it when x falls.
  Static (no dynamic node): it holds for the 4 ns reference period at 125 C.
- Reset: rst = qu & qd (NAND2 + inverter). The loop delay (NAND, inverter, x gate, y gate, inverter)
  sets the lock pulses: 44 ps at tt, 61 ps ss_hot, 33 ps ff_cold (full swing at every corner).
- Outputs: up = qu through two inverters (2/2, 3/3 fins); upb = not qu through an always-on
  pass gate (1/1 fin) and one inverter (3/3): matched within 1 to 2.5 ps. Same for dn/dnb.
- wide: orv = NAND(yu, yd) (= up or dn); a delay line of six inverters with 0.75 fF each;
  s = orv & delayed orv is high only when a pulse outlasts the line. s sets a latch
  wb = !(s | w & cln), set dominant; cln is a clear pulse (about 45 ps at tt) made from ref
  delayed by four 1 fF-loaded inverters, ANDed with its inverse three inverters later, so it comes
  about 60 to 100 ps after each ref rising edge. So: wide rises once up or dn has been high for
  about the line's delay, and is cleared just after the next ref rising edge (a logic sampling on
  that edge still sees it high); if the long pulse is still high then, set wins and wide stays high.
- fb carries a dummy inverter to match ref's load from the clear chain.

## Simulated (benches/unit/pfd.sp; schematic, cwire on every local net)
250 MHz, inputs through 500 ohm with 20 ps edges, 2 fF on each of up/upb/dn/dnb, 1 fF on wide.
- No dead zone: up - dn width follows the offset within 1 ps at 0, +-10, +-100, +-200, +-300 ps
  (tt, ss_hot, ff_cold).
- Skews up/upb and dn/dnb: 0.6 to 1.4 ps (tt), up to 2.5 ps (ss_hot), under 0.8 ps (ff_cold).
- wide: set by a 145 ps pulse at tt (not by 44 ps lock pulses); set by 133 ps at ff_cold; at ss_hot
  (run with 0.6 fF delay stages, not yet rerun with 0.75 fF) set by 263 ps, not by 162 ps. The
  threshold is "about 150 ps" at tt only: it spreads 100 to 230 ps over corners.
- With fb leading by 100 ps (dn 143 ps at tt), wide rises 95 ps after the ref edge, inside the clear
  pulse, and is cleared again: a short glitch after the edge, low at the edge.
Not simulated: ss_hot with the final delay line, mismatch, doubled wire loads, supply ripple.
