# Supply pushing of the ring set by its tail's channel-length modulation

Seen: with a tail of nmos_lvt l=40n alone under the pair (no cascode), the supply pushing of the ring
(vco with a stand-in bias: a diode nmos_lvt l=40n fed an ideal 40 µA) was 0.24 %/% in band 15 at tt
(mid control, vdd ±1 %, vctrl held to vdd), 0.17 %/% in band 0: at the limit of 0.25 %/%, far from the
aim of 0.1. The same ring with an ideal current source in place of the tail had no measurable pushing.

Cause: the pair's common source t follows the input common mode, which is vdd − I·R/2 and so follows
vdd one for one; t is the tail's drain. At 0.24 V of drain the l=40n tail's current rose 0.7 % for
10 mV (DIBL and channel-length modulation of a short device): the ring's current rose 0.47 % for 1 %
of vdd. The frequency rose 0.28 % for 1 % of current (larger swing, and the outputs' common mode falling
against vctrl moved the varactor), and the rest came from the same source.

Fix: a cascode N3 (nmos_slvt l=20n, 160 fins) with its gate on vbn between the pair and the tail. Its
low Vgs at 3 µA a fin leaves the tail about 0.17 V of drain and holds that node still; the pair moved
to nmos_slvt (60 fins) to give the cascode its headroom (t from 0.22 to 0.28 V). Pushing with the
stand-in bias: 0.03 %/% in bands 0 and 15 (tt); with bias_cgm in benches/vco.tcl 0.10 %/% worst
(band 15, tt), the rest from the bias's own supply sensitivity. A longer tail (l=80n) or two l=40n in
series gained only a factor of 1.5 and would no longer match vbn's l=40n reference.
