* bhv_divider: behavioural divide-by-N, N = 2M, the ports of the transistor divider (XSPICE logic).
*
*   div2:    q2 toggles on each clk rising edge (the TSPC divide-by-2)
*   counter: c counts down on each q2 rising edge; c <= 1 (tc) reloads M = 8 m3 + 4 m2 + 2 m1 + m0
*            c' = tc ? M : c - 1          (states M, M-1, ..., 1: M cycles of q2)
*   out:     tc registered on q2 (retimed): high for one q2 cycle in M, one rising edge each N clk
*
* Start: every flip-flop at 0 but c3 (c3_start = 1), so the counter starts at c = 8 with tc low: fb is low and its
* first rising edge comes after 8 q2 cycles (16 clk), as the transistor divider gives none in its first
* nanoseconds (its fb starts high and first rises near 7 ns in the loop bench's pre-run, tt). With
* all at 0 (c = 0, tc high) fb rose on the first q2 edge, before the loop bench's first reference
* edge: the PFD took that edge as a late reference and pumped down for a whole period
* (docs/failures/swap-divider-start.md).
* M is read from m3..m0 at half the supply; M = 5..9 as the transistor counter. The clock is read
* by adc_bridge (late by up to one time step: run with a max step of 0.8 ps; no unknown band). Every gate and bridge
* has its delay given (XSPICE defaults to 1 ns); tcq is the flip-flops' clock-to-output delay.
.subckt bhv_divider clk m0 m1 m2 m3 out vdd vss tcq=15p tg=1p tedge=20p c3_start=1
Ain [clk m0 m1 m2 m3] [dclk dm0 dm1 dm2 dm3] bhv_div_adc
.model bhv_div_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model bhv_div_ff d_dff(clk_delay={tcq} set_delay={tcq} reset_delay={tcq} rise_delay=1p
+ fall_delay=1p ic=0)
.model bhv_div_ff1 d_dff(clk_delay={tcq} set_delay={tcq} reset_delay={tcq} rise_delay=1p
+ fall_delay=1p ic={c3_start})
.model bhv_div_inv d_inverter(rise_delay={tg} fall_delay={tg})
.model bhv_div_and d_and(rise_delay={tg} fall_delay={tg})
.model bhv_div_or d_or(rise_delay={tg} fall_delay={tg})
.model bhv_div_nor d_nor(rise_delay={tg} fall_delay={tg})
.model bhv_div_xor d_xor(rise_delay={tg} fall_delay={tg})
.model bhv_div_xnor d_xnor(rise_delay={tg} fall_delay={tg})
* divide by 2
Adiv2 q2b dclk NULL NULL q2 q2b bhv_div_ff
* terminal count tc = (c <= 1) and its complement
Atc [c3 c2 c1] tc bhv_div_nor
Atcb [c3 c2 c1] tcb bhv_div_or
* d = c - 1
Ad0 c0 d0 bhv_div_inv
Ad1 [c1 c0] d1 bhv_div_xnor
Ab2 [c1 c0] b2 bhv_div_nor
Ad2 [c2 b2] d2 bhv_div_xor
Ab3 [c2 c1 c0] b3 bhv_div_nor
Ad3 [c3 b3] d3 bhv_div_xor
* c' = tc ? M : d
Al0 [tc dm0] l0 bhv_div_and
Ak0 [tcb d0] k0 bhv_div_and
An0 [l0 k0] n0 bhv_div_or
Al1 [tc dm1] l1 bhv_div_and
Ak1 [tcb d1] k1 bhv_div_and
An1 [l1 k1] n1 bhv_div_or
Al2 [tc dm2] l2 bhv_div_and
Ak2 [tcb d2] k2 bhv_div_and
An2 [l2 k2] n2 bhv_div_or
Al3 [tc dm3] l3 bhv_div_and
Ak3 [tcb d3] k3 bhv_div_and
An3 [l3 k3] n3 bhv_div_or
Ac0 n0 q2 NULL NULL c0 NULL bhv_div_ff
Ac1 n1 q2 NULL NULL c1 NULL bhv_div_ff
Ac2 n2 q2 NULL NULL c2 NULL bhv_div_ff
Ac3 n3 q2 NULL NULL c3 NULL bhv_div_ff1
* retimed output
Aq tc q2 NULL NULL qo NULL bhv_div_ff
Aout [qo] [out] bhv_div_dac
.model bhv_div_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={tedge} t_fall={tedge})
.ends bhv_divider
