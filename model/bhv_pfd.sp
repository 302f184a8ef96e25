* bhv_pfd: behavioural tri-state phase-frequency detector, the ports of the transistor pfd (XSPICE logic).
*
*   ref rising -> up = 1;  fb rising -> dn = 1;  up & dn -> both cleared after trst + 1 ps + tcq
*   (a reset pulse of about trst + 1 ps + tcq = 41 ps in lock: no dead zone)
*   clr high -> both held clear (rst = up & dn | clr, the 1 ps the OR's), as the transistor pfd's clr
*   wide: set while up or dn has been high longer than twide (150 ps, the lock window),
*         cleared by the next ref rising edge (a D flip-flop clocked by ref with D = 0)
*   upb, dnb: complements, same delay.
*
* Inputs are read at half the supply (adc_bridge, which is late by up to one time step: run with a
* max step of 0.8 ps; no unknown band between in_low and in_high). Every gate and bridge has its delay given (XSPICE defaults to 1 ns). Outputs are
* driven from vss to vdd with edges of tedge. Thresholds and levels use the corner's .param vdd.
.subckt bhv_pfd ref fb clr up upb dn dnb wide vdd vss trst=30p tcq=10p twide=150p tedge=10p
Ain [ref fb clr] [dref dfb dclr] bhv_pfd_adc
.model bhv_pfd_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
Aone one bhv_pfd_one
.model bhv_pfd_one d_pullup(load=0)
Azero zero bhv_pfd_zero
.model bhv_pfd_zero d_pulldown(load=0)
* the two flip-flops: D = 1, clocked by ref and fb, cleared by rst
Aup one dref NULL rst qup qupb bhv_pfd_ff
Adn one dfb NULL rst qdn qdnb bhv_pfd_ff
.model bhv_pfd_ff d_dff(clk_delay={tcq} set_delay={tcq} reset_delay={tcq} rise_delay=1p
+ fall_delay=1p ic=0)
* reset: AND of both, delayed by trst, or clr
Arst [qup qdn] rsta bhv_pfd_and_rst
Arclr [rsta dclr] rst bhv_pfd_or
.model bhv_pfd_and_rst d_and(rise_delay={trst} fall_delay=1e-12)
* wide: up or dn still high twide after it rose
Adlu qup qupd bhv_pfd_dly
Adld qdn qdnd bhv_pfd_dly
.model bhv_pfd_dly d_buffer(rise_delay={twide} fall_delay={twide})
Alu [qup qupd] lup bhv_pfd_and
Ald [qdn qdnd] ldn bhv_pfd_and
.model bhv_pfd_and d_and(rise_delay=1e-12 fall_delay=1e-12)
Along [lup ldn] long bhv_pfd_or
.model bhv_pfd_or d_or(rise_delay=1e-12 fall_delay=1e-12)
Awide zero dref long NULL qwide NULL bhv_pfd_ff
Aout [qup qupb qdn qdnb qwide] [up upb dn dnb wide] bhv_pfd_dac
.model bhv_pfd_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={tedge} t_fall={tedge})
.ends bhv_pfd
