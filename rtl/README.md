# avrin_ctrl: Avrin's logic

Synthesisable SystemVerilog, clocked from the 250 MHz reference (4 ns a cycle), one module a file,
`timescale 1ns/1ps` in each. The numbers of its rules are in [avrin_params.svh](avrin_params.svh)
(included inside each module that uses them); this note says what they are for. Every figure below
says which run gave it.

| file | module | what it is |
|---|---|---|
| avrin_ctrl.sv | avrin_ctrl (top) | the sequencer; instantiates the rest |
| avrin_reset_sync.sv | avrin_reset_sync | two-flop reset synchroniser (one on ref_clk, one on fb_clk) |
| avrin_gray_counter.sv | avrin_gray_counter | 8-bit Gray counter of fb_clk's rising edges (the fb_clk domain) |
| avrin_gray_sync.sv | avrin_gray_sync | two flops a bit into ref_clk, then Gray to binary |
| avrin_band_search.sv | avrin_band_search | the band register and the band search |
| avrin_lock_detect.sv | avrin_lock_detect | pfd_wide's two flops, the run of clean cycles |
| avrin_regs.sv | avrin_regs | CTRL, RATIO, BAND, STATUS |
| avrin_params.svh | - | the rules' numbers, one `localparam int` each |

Ports (the ports of the logic in the blocks' list): inputs ref_clk, rst_n, fb_clk, pfd_wide, reg_wr,
reg_addr[1:0], reg_wdata[7:0]; outputs en, hold, band[3:0], m[3:0], lock, lol, reg_rdata[7:0].
en, hold, lock and band are flops (no decoding glitch reaches the bias, the filter's switch, the
PFD's clear or the cap bank); lol and m are register bits; reg_rdata is the combinational read.

Compile: `iverilog -g2012 -I rtl ... rtl/*.sv` (Icarus needs the include folder);
`yosys -p "read_slang rtl/*.sv; synth -top avrin_ctrl"` (slang finds the include beside the file).

## Reset

rst_n asserts asynchronously and releases synchronously: every flop of the ref_clk domain is reset
by the output of a two-flop synchroniser on ref_clk, and the fb_clk domain (the Gray counter) by its
own on fb_clk. While rst_n is low and from the first ref_clk edge after it: en 0, hold 1, band 0,
m 8, lock 0, lol 0, reg_rdata a mux of reset registers. The sequencer leaves OFF on the third
reference edge after rst_n rises (two for the synchroniser, one for OFF): en rose 11 ns after rst_n
in the runs below. The fb_clk side leaves reset after two fb_clk edges, once the ring runs; the search
uses only differences of the count, so those edges cost nothing.

In simulation an asynchronous reset needs a falling edge of rst_n: a bench must start rst_n at 1 (or
x) and then drive 0; a rst_n that is 0 from time zero resets the ref_clk side at its first clock edge
but leaves the fb_clk side unknown until then (its clock stands still while en is low). The d_cosim
wrapper makes that edge for ngspice (model/avrin_ctrl_cosim.sv; docs/failures/logic-reset-edge.md).

## Sequencer

| state | en | hold | lock | leaves |
|---|---|---|---|---|
| OFF | 0 | 1 | 0 | to BIAS once CTRL.enable is 1 (its reset value) |
| BIAS | 1 | 1 | 0 | after BIAS_WAIT cycles: to SEARCH, or with CTRL.manual to TRACK on BAND's code |
| SEARCH | 1 | 1 | 0 | STATUS.searching; the band moves over the codes; to TRACK on the chosen code, or to CALFAIL |
| TRACK | 1 | 0 | 0 | to LOCKED after LOCK_CLEAN clean cycles in a row; after TRACK_TIMEOUT cycles without lock to SEARCH (with manual: TRACK again on the same code, its wait and the lock detector started again) |
| LOCKED | 1 | 0 | 1 | a wide cycle: lock 0, STATUS.lol set (sticky), to TRACK |
| CALFAIL | 1 | 1 | 0 | STATUS.cal_failed; stays until a retune or enable 0 |

CTRL.enable 0 sends every state to OFF at once. A retune (a valid RATIO write, even of the same
value; CTRL.restart; a CTRL write that changes manual; a BAND write while manual is 1) takes effect
the cycle after the write, from SEARCH, TRACK, LOCKED or CALFAIL: SEARCH from its start, or with
manual TRACK on BAND's code. In BIAS a retune changes nothing (BIAS ends in a search, or in TRACK on
the manual code written by then); in OFF there is nothing to retune (enable 1 starts with BIAS).
hold drives the PFD's clear as well as the filter's switch, so the PFD is clear in every state but
TRACK and LOCKED.

## Band search

The rule is the one written in avrin_params.svh; its numbers are read from there (SEARCH_WINDOW,
SEARCH_SETTLE, BAND_REACH_DOWN_PCT, BAND_REACH_UP_PCT, BAND_DOWN_PCT, BAND_UP_PCT), not copied here.
In words: with hold high (vctrl at vmid), count the divided clock's rising edges over SEARCH_WINDOW
reference cycles; a code is slow when its count C is below SEARCH_WINDOW (W). A successive
approximation over the four bits, most significant first (trial = kept code | bit, kept when slow),
gives k_s, the highest slow code. The candidates are k_hi = k_s + 1 (fast at vmid) and k_lo = k_s
(slow). The choice is the candidate with the larger margin left to its end of the control range: the
reach from vmid that the rule assumes (BAND_REACH_DOWN_PCT below, BAND_REACH_UP_PCT above, % of the
target) less the candidate's error, each count taken at the middle of its step (C stands for a true
W f / (N x 250 MHz) between C and C + 1): with e_hi = C_hi - W and e_lo = W - C_lo, k_hi is chosen iff
(e_lo - e_hi - 1) x 100 >= (BAND_REACH_UP_PCT - BAND_REACH_DOWN_PCT) x W. At the present numbers that
is e_lo - e_hi >= 4. Where every code is slow only k_lo = 15 exists, where code 0 is already fast only
k_hi = 0. The choice holds the target iff (C_hi - W) x 100 < BAND_DOWN_PCT x W (k_hi) or
(W - C_lo) x 100 < BAND_UP_PCT x W (k_lo); otherwise the search ends in CALFAIL (hold high, lock low,
the band left on the candidate). The reach numbers and the acceptance numbers are apart on purpose:
the reach is that of the corner where the margins are least (ss_hot), where the choice matters; the
acceptance only ever decides a code alone at an end of the bank (code 0 fast at N = 10 on a fast die,
code 15 slow at N = 18 on a die slower than ss_hot), where the reach of that die's band is the one
that counts (below, "Margins").

How the logic does it without measuring a code twice: it keeps two counts, that of the last kept
trial and that of the last refused trial. At the end the last kept trial is k_s itself, and the last
refused trial is k_s + 1 (the last refusal is at k_s's lowest zero bit, with every bit below it
kept). So the four SAR windows already hold C_lo and C_hi, except where every trial was refused
(k_s would be 0, never tried): then code 0 is measured in a fifth window; slow, it is k_lo with
k_hi = 1 (the last refusal); fast, it is k_hi = 0 alone. Where every trial was kept, k_lo = 15
alone. At most five windows. The comparisons with 100 are made as whole counts:
e x 100 < P x W is, for whole e >= 0, e < ceil(P x W / 100).

Each window: the band moves (on a reference edge), then SEARCH_SETTLE + CNT_SYNC_LAT cycles pass,
the synchronised count is sampled, SEARCH_WINDOW cycles later it is sampled again; C is the
difference mod 256. The synchronised count lags the fb clock by CNT_SYNC_LAT = 2 cycles (two
flops), so the counted window starts SEARCH_SETTLE cycles after the band moved and is exactly
SEARCH_WINDOW reference cycles long. A window and its wait take SEARCH_SETTLE + CNT_SYNC_LAT +
SEARCH_WINDOW cycles (74 at the present numbers, 296 ns); from the search's start to TRACK takes four
of them and 2 cycles (298 cycles, 1.192 us; measured: 789.0 to 1981.0 ns in both runs below), five
where code 0 is measured (372 cycles, 1.488 us).

Resolution. One count is 1/W of the target (1/64 = 1.6 % at W = 64). The edges of fb_clk in a window
of W reference periods number floor or ceil of W f / (N x 250 MHz), by the phase of the edges, and a
sample taken while a fb edge races the reference edge reads the count before or after it (the Gray
code): so C is within one count of the true ratio. Against the bands' overlap (band_overlap's pairs
at ss_hot 36 to 62 % of a band's range, 18 % for the pair 0/1, which no ratio uses; the runs below), a
count resolves a band's position finer than the bands overlap. The limiting figure is the reach of the
control range from vmid, which differs by corner (avrin_params.svh: 5.0 to 5.8 % below and 8.9 to
10.7 % above at ss_hot, twice that at ff_cold): the choice takes the least reach, ss_hot's.

## Margins

Every candidate at every corner and ratio, and each rule's pick: the counts are the loop fixture's held
runs at the bias's vmid as the loop bench counts them (floor(W f / (N x 250 MHz))), the margins the
candidate's held ends (f at 0.15 V and at vdd - 0.15 V) against the target, below / above, % of the
target; from `signoff sim signoff/avrin.toml vco --corner C` on commit 00db2ad (2026-12-22 17:27 UTC,
transistors; its vco_search_held.csv and vco_bands.csv, the candidates and picks calculated from them
with each rule). A pick's figure is its least margin.

| corner | N | k_lo (C) below / above | k_hi (C) below / above | before: e_hi x 9 <= e_lo x 8 | reach 8 / 9 | nearest | **reach 6 / 10** | reach 5 / 11 |
|---|---|---|---|---|---|---|---|---|
| tt | 10 | 3 (60) 13.3 / 6.1 | 4 (64) 8.2 / 12.6 | 4: 8.2 | 4: 8.2 | 4: 8.2 | **4: 8.2** | 3: 6.1 |
| tt | 12 | 6 (60) 14.3 / 5.7 | 7 (64) 9.0 / 12.5 | 7: 9.0 | 7: 9.0 | 7: 9.0 | **7: 9.0** | 6: 5.7 |
| tt | 14 | 9 (63) 10.3 / 11.4 | 10 (68) 3.4 / 20.3 | 9: 10.3 | 9: 10.3 | 9: 10.3 | **9: 10.3** | 9: 10.3 |
| tt | 16 | 10 (59) 15.4 / 5.3 | 11 (64) 8.9 / 13.9 | 11: 8.9 | 11: 8.9 | 11: 8.9 | **11: 8.9** | 11: 8.9 |
| tt | 18 | 12 (62) 11.5 / 10.9 | 13 (68) 3.6 / 21.3 | 12: 10.9 | 12: 10.9 | 12: 10.9 | **12: 10.9** | 12: 10.9 |
| ss_hot | 10 | 7 (62) 7.1 / 7.2 | 8 (67) -0.3 / 15.8 | 7: 7.1 | 7: 7.1 | 7: 7.1 | **7: 7.1** | 7: 7.1 |
| ss_hot | 12 | 9 (60) 10.4 / 3.7 | 10 (65) 3.1 / 12.3 | 10: 3.1 | 10: 3.1 | 10: 3.1 | **9: 3.7** | 9: 3.7 |
| ss_hot | 14 | 11 (60) 10.1 / 4.5 | 12 (66) 1.4 / 14.8 | 12: 1.4 | 12: 1.4 | 12: 1.4 | **11: 4.5** | 11: 4.5 |
| ss_hot | 16 | 12 (58) 13.7 / 0.5 | 13 (64) 5.5 / 10.3 | 13: 5.5 | 13: 5.5 | 13: 5.5 | **13: 5.5** | 13: 5.5 |
| ss_hot | 18 | 14 (63) 7.0 / 8.9 | 15 (70) -3.2 / 21.3 | 14: 7.0 | 14: 7.0 | 14: 7.0 | **14: 7.0** | 14: 7.0 |
| ff_cold | 10 | - | 0 (65) 9.6 / 16.8 | 0: 9.6 | 0: 9.6 | 0: 9.6 | **0: 9.6** | 0: 9.6 |
| ff_cold | 12 | 2 (63) 13.3 / 14.0 | 3 (66) 9.1 / 19.9 | 2: 13.3 | 2: 13.3 | 2: 13.3 | **2: 13.3** | 2: 13.3 |
| ff_cold | 14 | 4 (60) 17.7 / 8.8 | 5 (64) 13.3 / 14.9 | 5: 13.3 | 5: 13.3 | 5: 13.3 | **5: 13.3** | 4: 8.8 |
| ff_cold | 16 | 7 (62) 15.1 / 13.4 | 8 (67) 8.9 / 21.7 | 7: 13.4 | 7: 13.4 | 7: 13.4 | **7: 13.4** | 7: 13.4 |
| ff_cold | 18 | 8 (60) 19.0 / 8.2 | 9 (64) 13.8 / 15.6 | 9: 13.8 | 9: 13.8 | 9: 13.8 | **9: 13.8** | 8: 8.2 |
| least | | | | 1.4 (ss_hot 14) | 1.4 | 1.4 | **3.7 (ss_hot 12)** | 3.7 |

The rules, all with k_hi iff (e_lo - e_hi - 1) x 100 >= (UP - DOWN) x W but the first: before, the
weighted shares of BAND_DOWN_PCT and BAND_UP_PCT (8 and 9); the margins left with a reach of 8 below and
9 above (e_lo - e_hi >= 2); nearest, equal reach (e_lo - e_hi >= 1); reach 6 below and 10 above, the one
taken (e_lo - e_hi >= 4); reach 5 below and 11 above (e_lo - e_hi >= 5). Reach 6 / 10 keeps every choice
of before but ss_hot's N = 12 and 14, and the loop bench's N = 16 at every corner; reach 5 / 11 gives
away 2 to 5 % at tt and ff_cold for nothing at ss_hot. With the count's one count of phase the logic may
choose otherwise where e_lo - e_hi is 4 or 3: at tt N = 10 (band 3, 6.1 %) and N = 12 (band 6, 5.7 %),
and at ff_cold N = 14 (band 4, 8.8 %): the logic's bench (its loop model holding vctrl at vdd - 0.35 V,
not the bias's vmid) locked tt N = 10 in band 3 and ff_cold N = 14 in band 4. ss_hot's choices at N = 12
and 14 hold for any of the four combinations of the two counts' phases. The model bench's cold starts
at ff_cold (`signoff sim signoff/avrin.toml model --corner ff_cold` on commit 00db2ad, the behavioural
loop on the model's curves of that run's block runs with this logic in d_cosim) locked N = 10 in band 0
(3.319 us, the row's worst; 3.599 us in the .ci/run of d4e15a0), N = 12 in band 1 (3.255 us; band 2,
2.791 us before), N = 14 in band 4 (3.259 us; band 5, 2.859 before), N = 16 in band 7 (3.035 us) and
N = 18 in band 9 (2.699 us): at N = 12 and 14 its counts read e_lo - e_hi = 3, one count of phase
from the held runs' 4. Band 1 holds 3.0 GHz there 8.4 % below its top (17.3 % above its bottom), band
4 3.5 GHz 8.8 % below its top.

The least margin is 3.7 % (ss_hot, N = 12, band 9 at 0.432 V, 3.7 % below its top; N = 14, band 11 at
0.419 V, 4.5 %); everywhere else at least 5.5 %. Its cause is the bands' plan at ss_hot, not the rule:
3.0 and 3.5 GHz lie near the middle of the overlap of bands 9 and 10 and of 11 and 12, which is 6.8 and
5.8 % of the target wide (the bands' ranges 14 to 15 % of f times their shared 48 and 40 %), so that
no band keeps more than half of it plus the target's offset from the middle. 5 % at every ratio there
would need a wider reach (range) or more overlap at those pairs: a change of the varactor or the bank's
steps, not of the logic.

Band 0 at ff_cold, N = 10 (code 0 alone): 65 of 64 at vmid (2.5730 GHz in the held run; the rule
accepts 69, 5 counts fast: four counts to spare, three where the logic counts one more); band 0 holds
2.5 GHz 9.6 % above its low end (band_low 2.2592 GHz, 9.6 % below the 2.5 GHz limit) and 16.8 % below
its top, at 0.3345 V. Before band 0's own capacitors (cells/cap_bank.md): 69 of 64, 5.1 % (band_low
2.3724 GHz, the .ci/run of d4e15a0), at 0.2447 V.

The loop bench's own search (benches/lib/fixture.tcl) counts floor(W f / (N x 250 MHz)); the logic's
count is that or one more, by the edges' phase.

The search's settle wait: SEARCH_SETTLE = 8 cycles (32 ns) after a band change before the window.
hold keeps vctrl at vmid through the change; a bank bit's switch nodes settle in about 1.5 ns
(cells/cap_bank.md, calculated, not simulated), and the oscillator bench starts counting 0.5 ns and
one cycle after the ring starts (benches/vco.tcl: its period settles within one cycle, tt, band 0).

## Crossing

fb_clk is asynchronous to ref_clk during the search. The only signals that cross from the fb_clk
domain are the eight Gray flops of avrin_gray_counter: one bit changes on each fb_clk edge, each bit
passes two flops on ref_clk (avrin_gray_sync; the first may go metastable and has a reference cycle,
4 ns, to resolve), and the sample is the count before or after the racing edge. The count over a
window is the difference of the converted samples mod 256: fb_clk reaches about 0.93 GHz in the top
band at ff_cold (9.3 GHz / 10; band_high 9.309 GHz, CI run of commit 2211996), so 64 reference cycles
hold at most about 238 counts, below 256. The fb_clk side (an 8-bit increment and its Gray code) is
timed at that period, about 1.07 ns. For the layout: the two clocks are asynchronous, and the Gray
bus from the counter's flops to the first synchroniser flops needs a datapath delay (and so a skew
between its bits) below one fb_clk period, so that a sample never sees two bits of different counts.
pfd_wide is an asynchronous analog input (not a crossing of the logic's own): two flops on ref_clk.
rst_n has its own synchroniser in each domain. Nothing else crosses.

## Lock detector

pfd_wide is sampled at ref_clk's rising edge. The PFD sets `wide` once up or dn has lasted longer
than the lock window (about 150 ps) and clears it with a pulse 60 to 100 ps after the next reference
rising edge (cells/pfd.md), so a flop on that rising edge sees the whole past cycle's flag, a dn pulse
that began before the edge (fb leading) included; the falling edge would miss a flag that the edge's
clear removed. The flag passes two flops before use (WIDE_SYNC_LAT = 2). A cycle is clean when its
sampled flag is 0; lock after LOCK_CLEAN = 7 clean cycles in a row, a wide one restarting the count.
On entering TRACK on a new band the first WIDE_SYNC_LAT + PULL_IN_WAIT samples (the two taken while
hold still held the PFD clear, then 64 cycles of the loop's pull-in from vmid) are not counted, so
LOCKED comes 73 cycles (292 ns) after hold falls at the earliest. Without the pull-in wait the
logic's bench saw a false lock at ss_hot (the phase error sweeping through the window for seven
cycles while the frequency was still being pulled in), then a loss of lock
(docs/failures/logic-false-lock.md). (Before the pull-in wait: an Icarus run with pfd_wide low
throughout, outside the project, gave TRACK at 1986 ns and LOCKED at 2022 ns; in the runs below
pfd_wide was held high to 2.4 us and lock came at 2433.0 ns.) In LOCKED a wide sample drops lock 2 cycles after the edge that saw it (the two
flops) and sets lol; TRACK then needs 7 clean cycles again (runs below: a wide cycle at the edge of
2805 ns, lock 0 and lol 1 at 2813 ns, lock again at 2841 ns).

## Registers

reg_wr is sampled on ref_clk's rising edge; reg_rdata is the combinational read of reg_addr; unused
bits read 0. A write in the first two reference edges after rst_n rises is lost: the reset
synchroniser holds the registers in reset that long (the logic's bench writes from the third edge on).

| addr | name | bits | reset | meaning |
|---|---|---|---|---|
| 0 | CTRL | [0] enable, [1] restart, [2] manual | 1, 0, 0 | enable 0: OFF. restart: write 1 to search again (reads 0). manual 1: the band is BAND's written code, no search (bias, then track) |
| 1 | RATIO | [3:0] M | 8 (N = 16) | m = M. A write of any byte outside 5..9 is refused: M keeps its value and STATUS.bad_ratio is set. A valid write (even of the same value) retunes |
| 2 | BAND | [3:0] | 0 | write: the manual code; read: the band in use (the band output). A write while manual is 1 applies it at once and re-enters TRACK |
| 3 | STATUS | [0] lock, [1] lol, [2] cal_failed, [3] bad_ratio, [4] searching | 0 | lol and bad_ratio are sticky; a write clears them where the written bit is 1; a set in the same cycle wins. lock, cal_failed, searching read the present state |

## Counts and the analog times they cover

Each count is a `localparam int` of avrin_params.svh, with its reason beside it there.

| count | cycles | time | what it covers, and where the time comes from |
|---|---|---|---|
| BIAS_WAIT | 256 | 1.024 us | from en rising to the search: the longest part is the loop filter's preset from vdd (en low holds vmid at vdd): with hold's switch on C1's node and vmid's sink at 122 uA, vctrl is within 1 mV of its settled level 520 / 710 / 386 ns after en at tt / ss_hot / ff_cold and C1's node 548 / 753 / 402 ns (benches/unit/filter_preset.sp on the cells of commit 2c67a29, transistors); 1 mV is about 1/20 of a search count; the wait leaves 271 ns (26 %) after C1's 1 mV at ss_hot, the slowest. vbn is within 2 mV 143 to 236 ns after en; the kicked ring's first divided edge comes 0.45 ns after its start (benches/vco.tcl). Before the switch on C1's node (R1 C1 = 403 ns) vctrl took 1.7 to 3.4 us and the search counted on a falling vctrl; the cold start at this wait (model; signoff sim model at ss_hot on 542d013, at ff_cold on 621b47f) is 3.543 / 3.591 us at ss_hot / ff_cold against 4 (3.459 / 3.579 before; tt not rerun), and a longer wait would add to it one for one |
| SEARCH_WINDOW | 64 | 256 ns | the counted window; one count 1.6 % of the target (set with the rule) |
| SEARCH_SETTLE | 8 | 32 ns | band change to window: the cap bank's switch nodes (about 1.5 ns, cells/cap_bank.md, calculated) and the divider's next edge (one divided cycle, 4 ns) |
| CNT_SYNC_LAT | 2 | 8 ns | the count's two synchronising flops: added to SEARCH_SETTLE so the window starts SEARCH_SETTLE after the band moved |
| LOCK_CLEAN | 7 | 28 ns | clean cycles in a row for lock |
| WIDE_SYNC_LAT | 2 | 8 ns | pfd_wide's two flops: samples skipped on entering TRACK |
| PULL_IN_WAIT | 64 | 256 ns | after hold falls on a new band, before the lock detector counts: the loop's pull-in from vmid (the loop model locked 16 to 40 cycles after hold fell where the 7-cycle count had declared a false lock; docs/failures/logic-false-lock.md); not on a relock by tracking |
| TRACK_TIMEOUT | 512 | 2.048 us | TRACK without lock before a new search: the transistor loop settles a 300 ps step from its preset in 44 to 88 ns (README's results, CI run of commit 2211996); the loop's slow real pole is near 216 ns (docs/failures/loop-preset.md); the loop design settles a 300 ps step to 10 ps in 352 ns at tt (model, cells/loop_filter.md). 2.048 us is 9.5 slow-pole time constants, room for the pull-in from a band's error of up to BAND_DOWN_PCT; that pull-in is not measured here (the model bench's cold start) |

The logic's part of a cold start, from rst_n's release to hold falling: 11 ns + 1.024 us + 1.192 us =
2.23 us (2.52 us where code 0 is measured); lock follows at least 292 ns later (the pull-in wait
and seven clean cycles). The cold-start limit (4 us) is judged on the model bench's behavioural loop with this logic in d_cosim
(benches/model.tcl); the logic's bench's own cold starts are in tb/README.md.

## What was run

All on this machine, on the tree of commit 9731605 (rtl/, tb/reset_test.sv, model/avrin_ctrl_cosim.sv,
benches/unit/cosim_ctrl.sp), 2026-12-19.

- `iverilog -g2012 -I rtl` on rtl/*.sv: no warning. `verilator --lint-only -Wall -Wno-UNUSEDPARAM`:
  no warning (the parameters unused are the ones of avrin_params.svh a module includes but does not use).
- `yosys -p "read_slang rtl/*.sv; synth -top avrin_ctrl; stat"` (Yosys 0.69, generic cells, before
  any mapping to the kit): 757 cells, 133 of them flip-flops, no warning of slang. The kit's flow
  maps and routes it (flow/).
- Reset test (tb/reset_test.sv, Icarus 13): `iverilog -g2012 -I rtl -o reset_test.vvp
  tb/reset_test.sv rtl/*.sv && vvp -n reset_test.vvp`: every state reached (off, bias, search, track,
  locked, calfail) and a reset asserted in each, and one at power-up: reset_unknowns = 0,
  reset_samples = 2800 (7 resets x 20 instants x 20 output bits), 0.1 s. The test was also run once
  on broken copies of rtl/ (outside the project, not kept): with lol's reset value taken out it gave
  reset_unknowns = 182, with hold's taken out 6; with the lock detector never declaring lock the
  locked state was not reached, the test printed reset_test_error and no figures, and vvp exited 1.
- d_cosim (ngspice 45, Icarus 13 through ivlng): `make unit DECK=benches/unit/cosim_ctrl.sp` (8 s)
  and the same stimulus on avrin_ctrl in Icarus alone (a bench outside the project, not kept). Every
  move came on the same reference edge in both; ngspice's times are 16 ps later (the bridges' 1 ps
  and the dac_bridge's 20 ps edge measured at mid rail):

  | event | Icarus (ns) | ngspice (ns) |
  |---|---|---|
  | en rises | 21.010 | 21.026 |
  | search starts, band 0 -> 8 | 789.010 | 789.026 |
  | band 8 -> 4 (count 72, fast) | 1085.010 | 1085.026 |
  | band 4 -> 6 (count 62, slow) | 1381.010 | 1381.026 |
  | band 6 -> 5 (count 67, fast) | 1677.010 | 1677.026 |
  | hold falls, band 5 (count 65, fast: k_hi) | 1981.010 | 1981.026 |
  | lock | 2433.010 | 2433.026 |
  | lol set, lock 0 | 2813.010 | 2813.026 |
  | lock again | 2841.010 | 2841.026 |

  (The counts are Icarus's; ngspice's band sequence 8, 4, 6, 5 and final 5 are its band_w1..4 and
  band_end.) hold is 0 in ngspice's operating point (d_cosim's outputs are not driven before the
  transient) and high 12 ps into it.

After the lock detector's pull-in wait was added (tree of commit 345dc92): `make unit
DECK=benches/unit/cosim_ctrl.sp` again gave the ngspice times of the table above (its pfd_wide is
held high until 2.4 us, after the wait has ended); the reset test gave reset_unknowns = 0 (through
tb/run_logic.tcl); Yosys: 751 generic cells.

After the choice by the margins left (BAND_REACH_DOWN_PCT, BAND_REACH_UP_PCT; tree of commit 0ed1705
and its tables, 2026-12-22): `iverilog -g2012 -I rtl` and `verilator --lint-only -Wall
-Wno-UNUSEDPARAM` on rtl/*.sv: no warning; Yosys: 753 generic cells; the choice's signed comparison
against (e_lo - e_hi - 1) x 100 >= (BAND_REACH_UP_PCT - BAND_REACH_DOWN_PCT) x W in integers over every
e_hi, e_lo of 0 to 255 (65536 pairs; a scratch Icarus bench with the same declarations, at 6 / 10 and at
10 / 3 for a negative right side, not kept): no difference; `signoff sim signoff/avrin.toml logic`:
failures 0, cases 20, reset_unknowns 0; `signoff sim signoff/avrin.toml flow`: setup slack 0.4565 /
0.7275 ns and hold slack 0.0527 / 0.0208 ns slow / fast, 0 violations (0.4553 / 0.7268 and 0.0513 /
0.0191 in the .ci/run of d4e15a0); `signoff sim signoff/avrin.toml model --corner ff_cold` on commit
00db2ad: cold_start 3.319 us (the cold starts above), bandwidth_least 4.5307 MHz and bandwidth_most
8.0919 MHz (the least at N = 10 in band 1, the most at N = 10 in band 0), jitter_peaking 1.0113 dB,
supply_ripple_jitter 0.2499 ps, 863 CPU-s (3.599 us, 4.5805, 8.0981 MHz, 1.0034 dB, 0.221 ps and
721 CPU-s in the .ci/run of d4e15a0).

Not run here: the self-checking bench around the loop model (tb/, its own runner: tb/README.md); the layout (flow/); a
reset with fb_clk running at its fastest; gate-level simulation.
