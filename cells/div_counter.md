# div_counter: divide by M = 5..9, retimed, self-starting

Ports: `clk m0 m1 m2 m3 out vdd vss`. M = m3..m0 in binary (static CMOS levels).
out is high for one clk period out of every M (duty cycle 1/M), its rising edge one flip-flop
after a clk rising edge.

## Topology (one schematic, flip-flops drawn inside it)
- Clock buffer: ckb = not clk (3/4 fins), ck = not ckb (3/4): they drive 20 pass-gate pairs.
- Four static master-slave flip-flops (transmission gates, positive edge) hold the state c3..c0.
- The state counts down: next = c - 1, except in state 1, where next = M. From state 0 it wraps
  to 15 and counts down, so every one of the 16 states reaches the cycle M, M-1, ..., 1: it starts
  by itself from any power-up state with no reset.
- Terminal state t = !c3 !c2 !c1 c0 (two NOR2, a NAND2, an inverter). Borrows b1 = NOR2(c1,c0),
  b2 = NOR3(c2,c1,c0). The decremented bits come out inverted from pass-gate XOR muxes
  (x1b = c0 ? c1b : c1, x2b = b1 ? c2 : c2b, x3b = b2 ? c3 : c3b; x0b = c0), and an inverting
  clocked-inverter mux per bit gives di = t ? mi : (c-1)i from mib and xib (static, restoring).
- A fifth flip-flop retimes t: r = t one clock later (high in state M); out = r through an
  inverter (2/3 fins). Its edge carries one flip-flop's delay after clk only.

## Sizes and the figures they set
- Minimum (1 fin) flip-flop devices, 2 fins on Q/QB drivers, 2 fins in stacks: the longest path
  (clk-to-Q, NOR3, inverter, pass gate, mux, set-up) fits 3.5 GHz at every corner (limit 2.5 GHz
  at tt, 3 GHz ff_cold, 2.3 GHz ss_hot).
- Static flip-flops: no lower frequency limit, no leakage-held state at 125 C.
- clk load: one inverter (3/4 fins), about 0.4 fF.

## Simulated (benches/unit/div_counter.sp; schematic, cwire on every local net)
Clock: 0-to-vdd pulses with 20 ps edges through 500 ohm; 1 fF on out.
- Ratio = M exactly for M = 5, 6, 7, 8, 9 at 2.5 GHz and 3.5 GHz at tt, ss_hot and ff_cold; out
  high for one clock period (401 ps at 2.5 GHz).
- At the ring's top frequency: the vco bench gives 9.309 GHz in band 15 at ff_cold (band_high, CI
  run of commit 2211996), the highest of any corner, so the counter's clock (the div2_tspc's q)
  reaches 4.65 GHz there, above the 3.5 GHz of the sizes above. The bench now also clocks it at
  fring_top / 2 = 4.65 GHz and fring_margin / 2 = 5 GHz. At ff_cold (`make unit
  DECK=benches/unit/div_counter.sp CORNER=ff_cold`, tree of commit b555894 with those cases added,
  2026-12-19; transistors) the ratio is M to six digits for every M = 5..9 at 4.65 and at 5 GHz,
  out high for one clock period (215.7 ps at 4.65 GHz, 200.6 ps at 5 GHz), and again at 2.5 and
  3.5 GHz. This bench was not run at 4.65 GHz at tt or ss_hot (the ring tops there at 7.29 and
  5.83 GHz, the counter at 3.65 and 2.92 GHz); there benches/unit/divider.sp, the whole divider
  behind an out_buffer, divides by 2M at every M = 5..9 with 9.3 and 10 GHz in (the counter at 4.65
  and 5 GHz), at all three corners (spice/divider.spice gives the run). In the same run's start-up part the six cases whose operating point converges divided by
  M again, and the three known cases failed at the operating point again (below).
- Start-up: states set by .ic (13, 2, 6 for M = 5; 0, 15, 11 for M = 8; 14, 7, 10 for M = 9):
  every case divides by M from its first output edge, at tt and ss_hot; at ff_cold the same for
  the six cases whose operating point converged (see docs/failures/divider-op.md).
Not simulated: mismatch, doubled wire loads.
