* vco: Avrin's oscillator, a four-stage differential ring with fixed resistor loads, a constant tail
* current, a 4-bit switched capacitor bank and a MOS varactor on every stage's outputs.
* Hand-written level above the leaf cells ring_stage, cap_bank and varactor (cells/*.sch).
*
* Topology: ring_stage is non-inverting (outp follows inp), so the ring closes through one crossed
* pair of wires: stage 1 takes (outn, outp) as (inp, inn). Four stages of 45 degrees each plus that
* crossing give the 180 degrees a ring needs, with the loop gain above one at the four-stage frequency.
*   outp,outn -x-> S1 -> r1p,r1n -> S2 -> r2p,r2n -> S3 -> r3p,r3n -> S4 -> outp,outn
* Every stage output carries one cap_bank (the band, b3..b0, b3 = MSB, frequency rising with the code,
* and varactor slices switched with its bits) and one varactor (the fixed slices; vctrl, frequency rising
* with vctrl), so the four delays are equal and the ring stays symmetric; outp/outn, the fourth stage's
* outputs, also feed the out_buffers above this level. Both take vctrl: the bank's slices tune only while
* their bit's capacitor is on, so the tuning capacitance follows the band's (cells/cap_bank.md).
* Bias: every tail (8 units of 14 fins of nmos_lvt l=40n, 112 fins) mirrors vbn (bias_cgm's replica N6,
* 5 units of 1 fin fed about 18 uA): about 520 uA a stage at tt, 4.7 uA a fin at the tail's 0.15 V of
* drain, half the density of the first cut's 56 fins, for more room under the pair's source, so that the
* ring's current follows vdd less; at ss_hot the tail and its cascode still do not fit there (0.200 V
* against the 0.323 V of their vdssat: cells/ring_stage.md, operating points, has the runs).
* Outputs: CML, common mode vdd - 0.20 V, swing about 0.28 V peak to peak a side at tt with bias_cgm
* (vdd - 0.18 V and 0.26 V with the stand-in bias of benches/unit/vco_band.sp; cells/ring_stage.md).
* The varactor slices' gates are coupled to the outputs and biased from vdd or from vcm (bias_cgm's
* replica of the outputs' common mode, vdd - I R/2, from a cascoded replica tail on vbn), their source and
* drain on vctrl: with vctrl held to vdd by the loop filter their bias does not move with vdd, which keeps
* the supply pushing low (cells/varactor.md). vcm is a port: its wire load is at the level above.
* Wire load: one {cwire} on each of the six ring nets local to this level (r1p .. r3n); outp and outn are
* this level's ports and carry theirs at the level above (pll, or the oscillator bench).
.subckt vco vctrl b0 b1 b2 b3 vbn vcm outp outn vdd vss
* the ring (stage 1 crossed: the odd inversion)
XS1 outn outp r1p r1n vbn vdd vss ring_stage
XS2 r1p r1n r2p r2n vbn vdd vss ring_stage
XS3 r2p r2n r3p r3n vbn vdd vss ring_stage
XS4 r3p r3n outp outn vbn vdd vss ring_stage
* band: one capacitor bank, with its switched varactor slices, on each stage's outputs
XB1 r1p r1n b0 b1 b2 b3 vctrl vdd vss cap_bank
XB2 r2p r2n b0 b1 b2 b3 vctrl vdd vss cap_bank
XB3 r3p r3n b0 b1 b2 b3 vctrl vdd vss cap_bank
XB4 outp outn b0 b1 b2 b3 vctrl vdd vss cap_bank
* fine tuning: the fixed varactor slices on each stage's outputs
XV1 r1p r1n vctrl vcm vdd vss varactor
XV2 r2p r2n vctrl vcm vdd vss varactor
XV3 r3p r3n vctrl vcm vdd vss varactor
XV4 outp outn vctrl vcm vdd vss varactor
* wire load of the ring's local nets
CW1 r1p vss {cwire}
CW2 r1n vss {cwire}
CW3 r2p vss {cwire}
CW4 r2n vss {cwire}
CW5 r3p vss {cwire}
CW6 r3n vss {cwire}
.ends vco
