# The model's PFD fit at ss_hot, N = 12: one cycle above the kink

**Seen.** `make ratios` on 4a2a107 (transistors): the loop bench at ss_hot, N = 12 (band 9, lock at
0.432 V) locked and gave its figures, but the model beside it did not run: "pfd_balance: 1 cycles with
up the longer pulse and 5 with dn; 2 of each at least", and the bench exited 1.

**Cause.** The model's PFD deck (job_pfd_loop in benches/lib/model_blocks.tcl) places six cycles with
the reference -8, -4, -2, +2, +4 and +8 ps ahead of the divided edge, about e = 0. The fit needs two
cycles either side of the kink, where the two pulses rise together, at the mean of d_up - d_dn. At
ss_hot the reference path to up is 3.7 ps slower than the divided path to dn (63.7 against 60.0 ps in
that run), so the kink lay at +3.7 ps and the +4 ps cycle (e = +3.53 ps) fell below it: one cycle
above. At ss_hot N = 14 in the same sweep the kink was +3.3 ps and the +4 ps cycle (e = +3.54 ps) just
above it; the sign-off's N = 16 at ss_hot had passed the same way. The offsets had no room at ss_hot.

**Fix.** Where a side holds fewer than two cycles, the deck is run once more with every offset shifted
by the kink the first run found (pfd_offsets_about; the second run is m_pfdl_about, with a note line),
so that the cycles lie about the kink; where the first run serves, it is the only one and nothing
changes. Tests: pfd_sides and pfd_offsets_about in tests/test_model_blocks.tcl, with the cycles of that
run typed in.
