# Supply pushing missed at ss_hot: the tail's cascode runs out of headroom (open)

Seen: benches/vco.tcl at ss_hot (SS, 0.665 V, 125 C, R and C x1.15) gave a supply pushing of 0.27 %/%
(band 0) to 0.46 %/% (band 15), above the specification's 0.25 %/%; at tt the worst band gave 0.10 %/%.
With the stand-in bias (benches/unit/vco_band.sp at ss_hot) the ring alone gave 0.15 to 0.28 %/%, so
about half comes from the ring and half from the bias's own supply sensitivity.

Cause: headroom at ss_hot. The outputs sit at vdd − I·R/2 = 0.47 V, the pair's source t at 0.216 V
(balanced operating point, stand-in bias), and the cascode's gate is vbn (0.47 V), which puts the
tail's drain m at 0.169 V: the cascode has 47 mV across it and is in triode. m then follows t (0.45
of t's move) and the ring's current rises 0.78 % for 1 % of vdd (tt: 0.26 %/%, ff_cold: 0.04 %/%).
A wider pair (120 fins: t 0.256 V) or a longer cascode (l=40n) cut that only to 0.53 %/%.

Fix: not done. The ways open: less drop on the loads for the same swing (a pair that switches more
fully, so that I·R/2 falls from 0.19 V toward 0.14 V), or a cascode gate below vbn made in the stage
(a replica branch), so that the tail and the cascode each get about 0.12 V at ss_hot; and a bias whose
current follows vdd less at ss_hot (bias_cgm).
