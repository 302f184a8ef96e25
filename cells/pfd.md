# pfd: tri-state phase-frequency detector with a lock-window flag

Ports: `ref fb clr up upb dn dnb wide vdd vss`. up rises on ref's rising edge, dn on fb's; both clear
together after a reset delay. upb, dnb are their complements with matched delay. clr high holds both
flip-flops clear (up and dn low); the pll drives it from hold, so that the loop starts from a clear PFD
when hold falls at the end of the band search.

## Topology
- Two static resettable flip-flops (D = 1), one per input, each two complex gates:
  x = !(rst | clk & xn) arms the flip-flop while its clock is low and is cleared by rst;
  y = !(x & (clk | q)) sets q = not y at the clock's rising edge, holds it, clears it when x falls.
  Static (no dynamic node): it holds for the 4 ns reference period at 125 C.
- Reset: rst = qu & qd | clr: rstn = NAND2(qu, qd), then rst = NAND2(rstn, clrb) with clrb = !clr.
  The loop delay (NAND, NAND, x gate, y gate, inverter) sets the lock pulses: 44.8 ps at tt (44.1 with
  the plain inverter that the second NAND replaced), 61 ps ss_hot, 33 ps ff_cold (full swing at every
  corner; ss_hot and ff_cold are the inverter's figures, not rerun with clr).
- Clear (clr): while rst is high, x = 0 in both flip-flops, so y = 1 and q = 0 whatever ref and fb do.
  Released while a clock is low, its flip-flop arms at once and the next rising edge sets it; released
  while a clock is high, x stays low (clk & xn) until that clock falls: the release makes no false
  edge. The sizes keep the lock pulses' path as it was:
  - N38 (pmos, 2 fins, gate rstn) pulls rst up on the pulses' edge, as the inverter's pmos did.
  - N37 (nmos, 2 fins, gate rstn), as the inverter's nmos: rstn's load, so the first NAND's fall, is
    unchanged.
  - N121 (pmos, 1 fin, gate clrb), parallel to N38: holds rst high under clr, a static job; one fin is
    the least drain load it adds to rst, which the pulses' edge charges (the 0.7 ps it costs at tt).
  - N120 (nmos, 4 fins, gate clrb), in series below N37 at vss: static in use (clrb high), so its size
    costs no speed anywhere; twice N37's fins keep the stack's pull-down at 2/3 of the inverter's, so
    the release (rst falling after both q fall, off the pulses' path) is about 1.5 times slower.
  - N122/N123 (1 fin each), clrb = !clr: clr moves once, at hold's fall, so the inverter's speed does
    not matter; the least fins load the pll's hold net least.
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
250 MHz, inputs through 500 ohm with 20 ps edges, 2 fF on each of up/upb/dn/dnb, 1 fF on wide; clr
through 1 kOhm, falling at 0.5 ns (before the first edge) in the sweep.
- Clear, at tt (`make unit DECK=benches/unit/pfd.sp CORNER=tt`, the schematic with clr): with clr held
  high through two edges of each input (fb 300 ps late), up and dn stay below 4e-6 of vdd. Released at
  2 ns (ref and fb both high) and at 3.1 ns (ref low, fb high): up and dn stay below 7e-6 of vdd until
  the next edges (no false edge), and then give 345.9 / 44.9 ps, the sweep's pulses at that offset.
- Against the same bench on the schematic before clr (inverter in the reset, tt): lock pulses 44.8
  against 44.1 ps (+0.7 ps, N121's drain on rst); up - dn widths within 0.05 ps of the old at every
  offset; skews within 0.01 ps; the wide figures equal.
- No dead zone: up - dn width follows the offset within 1 ps at 0, +-10, +-100, +-200, +-300 ps
  (tt, ss_hot, ff_cold).
- Skews up/upb and dn/dnb: 0.6 to 1.4 ps (tt), up to 2.5 ps (ss_hot), under 0.8 ps (ff_cold).
- wide: set by a 145 ps pulse at tt (not by 44 ps lock pulses); set by 133 ps at ff_cold; at ss_hot
  (run with 0.6 fF delay stages, not yet rerun with 0.75 fF) set by 263 ps, not by 162 ps. The
  threshold is "about 150 ps" at tt only: it spreads 100 to 230 ps over corners.
- With fb leading by 100 ps (dn 143 ps at tt), wide rises 95 ps after the ref edge, inside the clear
  pulse, and is cleared again: a short glitch after the edge, low at the edge.
Not simulated: ss_hot with the final delay line, ss_hot and ff_cold with clr, mismatch, doubled wire
loads, supply ripple.
