* divider: the feedback divider, N = 2*M with M = m3..m0 (binary, 5 to 9), so N = 10 to 18.
* Topology: clk (CMOS, from an out_buffer) -> div2_tspc (divide by 2; its q clocks the counter)
*           -> div_counter (divide by M, output retimed by a flip-flop on its own clock q2)
*           -> out (the divided clock, 250 MHz at lock, one high pulse of one q2 period each cycle).
* The counter's output edge carries the jitter of q2's edge only (one flip-flop after q2); q2
* itself is one TSPC stage after clk. qb of the div2_tspc stage is unused here (it carries only its wire).
* Each net between the instances carries one {cwire} to vss; nets inside the leaves carry their own.
.subckt divider clk m0 m1 m2 m3 out vdd vss
X1 clk q2 q2b vdd vss div2_tspc
X2 q2 m0 m1 m2 m3 out vdd vss div_counter
C1 q2 vss {cwire}
C2 q2b vss {cwire}
.ends divider
