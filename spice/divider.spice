* divider: the feedback divider, N = 2*M with M = m3..m0 (binary, 5 to 9), so N = 10 to 18.
* Topology: clk (CMOS, from an out_buffer) -> div2_tspc (divide by 2; its q clocks the counter)
*           -> div_counter (divide by M, output retimed by a flip-flop on its own clock q2)
*           -> out (the divided clock, 250 MHz at lock, one high pulse of one q2 period each cycle).
* The counter's output edge carries the jitter of q2's edge only (one flip-flop after q2); q2
* itself is one TSPC stage after clk. qb of the div2_tspc stage is unused here (it carries only its wire).
* Each net between the instances carries one {cwire} to vss; nets inside the leaves carry their own.
* Speed: the ring reaches 8.507 GHz in band 15 at ff_cold, 6.720 GHz at tt, 5.602 GHz at ss_hot (band_high,
* the vco bench in the .ci/run of commit 96bf676, transistors; 9.309 GHz at ff_cold on the ring before,
* the CI run of commit 2211996), and the band search runs the divider in every band.
* benches/unit/divider.sp (out_buffer then this divider; transistors; tree of commit b555894 with the
* cases added, 2026-12-19) at ff_cold, ss_hot and tt: ratio 2M to six digits for every M = 5..9 at
* 9.3 GHz and at 10 GHz in, as at 2.5 to 5.5 GHz; the divider's supply current at 9.3 GHz 51 to 54 uA
* (ff_cold), 46 to 49 (ss_hot), 47 to 50 (tt). The leaves' own benches at ff_cold: div2_tspc divides
* by 2 up to 12 GHz, div_counter by M at 4.65 and 5 GHz.
.subckt divider clk m0 m1 m2 m3 out vdd vss
X1 clk q2 q2b vdd vss div2_tspc
X2 q2 m0 m1 m2 m3 out vdd vss div_counter
C1 q2 vss {cwire}
C2 q2b vss {cwire}
.ends divider
