# div2_tspc: TSPC divide-by-2

Ports: `clk q qb vdd vss`. q and qb toggle on each rising edge of clk; qb = not q (one inverter later).

## Topology
A nine-transistor true single-phase clock flip-flop (positive edge) with its inverted output s3 fed
back to its input:
- stage 1 (open while clk is low): a = not s3 (p 2 + p 2 fins in series, n 1 fin);
- stage 2 (precharged while clk is low, evaluates while it is high): b = not a (p 2, n 2 + n 2);
- stage 3 (evaluates while clk is high): s3 = not b (p 2, n 2 + n 2).
- q = not s3 (n 3, p 4 fins: drives the counter's clock input, about 1 fF with wire);
  qb = not q (2/2 fins, lightly loaded).

## Sizes and the figures they set
- Two fins on the clocked and stacked devices: at tt it still divides at 12 GHz (the limit is
  8 GHz), 12 GHz at ss_hot (limit about 6) and ff_cold (limit 9): a margin kept for extracted wiring.
- The feedback node s3 drives only stage 1 and the q inverter, so its load stays small.
- clk input load: the gates of four devices (8 fins), about 0.5 fF.
- Dynamic nodes: at 1.8 GHz the longest hold is about 280 ps; the divider still divides at
  1.8 GHz at ss_hot (125 C, the most leakage).

## Simulated (benches/unit/div2.sp; schematic, cwire on every local net)
Clock: 0-to-vdd pulses with 15 ps edges through 300 ohm; q loaded by 1.5 fF, qb by 0.5 fF.
Divide ratio 2.000 at 1.8, 4, 6, 8, 9, 10 and 12 GHz at tt, ss_hot and ff_cold. q's duty cycle:
51 % (1.8 GHz) to 55 % (10 GHz) at tt, up to 59 % at 12 GHz ss_hot. Supply current at 8 GHz:
16 uA (tt). qb lags q's edge by 6.8 ps (tt), 10.6 (ss_hot), 4.4 (ff_cold).

At the ring's top frequency: the vco bench gives 8.507 GHz in band 15 at ff_cold, the highest of any
corner, 6.720 GHz at tt and 5.602 GHz at ss_hot (band_high, the `.ci/run` of commit 96bf676,
transistors); the ring before the present tail stack reached 9.309 GHz at ff_cold (CI run of commit
2211996), and the bench's fring_top = 9.3 GHz case was set for it, above today's top. At
ff_cold (`make unit DECK=benches/unit/div2.sp CORNER=ff_cold`, tree of commit b555894 with that
case added, 2026-12-19; transistors) it divides by 2.000 at 9.3 GHz, and again at 9, 10 and 12 GHz
(2.000 at every clock of the list); at 9.3 GHz q's duty cycle is 53.1 %, qb lags q by 4.4 ps and
the supply current is 18.5 uA (19.9 uA at 10 GHz, 23.9 uA at 12 GHz). This bench's 9.3 GHz case was
not run at tt or ss_hot, where the ring tops at 6.720 and 5.602 GHz (96bf676's run); the whole divider
(benches/unit/divider.sp) divides correctly at 9.3 and 10 GHz at all three corners
(spice/divider.spice gives the run).
Not simulated: mismatch, doubled wire loads, supply ripple.
The DC operating point with clk held high does not converge (floating dynamic nodes); see
docs/failures/divider-op.md. A deck that starts with clk high sets a start state by .ic.
