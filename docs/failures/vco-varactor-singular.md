# Singular matrix at the varactor's internal nodes in the operating point

Seen: decks holding the vco printed "Warning: singular matrix: check node n.xvco.xv3.n1#di" (or #t)
during the operating point, in most bands and control voltages at tt; the op then recovered by gmin
stepping, but the benches' ngspice runner rejects any singular matrix, and in larger decks (with the
divider) the op failed outright. The varactor alone, on an ideal vctrl and a resistor-fed gate, had
no such warning.

Cause: the varactor's drain and source were one node (vctrl), so the device's internal drain and source
nodes (#di, #si) and its thermal node (#t) sat with no voltage across the channel; during the first
Newton steps from a poor start the rows of those internal nodes had no conductance left but gmin.
Other transistors have distinct drain and source nets and did not show it.

Fix: drain and source of each varactor device reach vctrl through straps of their own, R1..R4 =
10 Ω (·rscale). A strap on the source alone (drain on vctrl) cleared tt and ss_hot but not ff_cold
(−40 C, where the leakages that might hold the node are smallest): there the singular matrix came
back at the drain's #di until the drain had its strap too. With both, the operating point had no
singular matrix in the decks tried (bands 0 and 15, both control ends, tt; band 0 at ff_cold, with
100 MOhm to 10 GOhm of rshunt). The straps are 5 Ω in series with the varactor's channel, 0.2 % of its
reactance at 6 GHz (Q above 200).
