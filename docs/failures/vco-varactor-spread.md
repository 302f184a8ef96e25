# Band overlap lost at ss_hot: the varactor's gate capacitance spreads with process

Seen: with 100 fins a side of nmos_slvt l=60n in each varactor, the adjacent-band overlap (stand-in
bias) was 34 to 46 % at tt but negative at ss_hot (a gap of up to 15 % of the band's range between codes
7 and 8), and 67 to 74 % at ff_cold.

Cause: the varactor's capacitance step is the transistor's gate capacitance, which the kit's corners
move much more than the ±15 % of the ideal capacitors: for 10 fins, 1.10 fF at SS/125 C, 1.43 fF at TT,
1.96 fF at FF/−40 C (inverted, small signal), while the bank's units scale with cscale (+15 % at
ss_hot). At ss_hot the varactor's range fell to about 0.9 of a bank step.

Fix: 160 fins a side (1.6 times), with the ring's fixed capacitance cut from 25.8 to 24 fF to keep the
top band. Overlap, stand-in bias: 28.5 % least at ss_hot (the MSB step, codes 7 to 8), 58 % at tt, 81 %
at ff_cold. The cost is gain: kvco is 1.6 times larger in every band, and at ff_cold the top band's
kvco is 9 GHz/V.
