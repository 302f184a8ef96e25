* Test case (typed for the tests): slow_bias_good.spice with a second resistor on vcm.
.subckt other a b
R1 a vbn {1k*rscale}
.ends other
.subckt bias_cgm en vbn vbp vmid vcm vdd vss
*.PININFO en:I vbn:O vbp:O vmid:O vcm:O vdd:B vss:B
CW1 vbn vss {cwire} m=1
Cb vbn vss {10p*cscale} m=1
RB pb vbp {1k*rscale} m=1
Cq vdd vcm {10p*cscale} m=1
Ra vc vbn {50k*rscale} m=1
N6 vc vc vss vss nmos_lvt l=40n nfin=1
Rz vdd vcm {5.19k*rscale} m=1
Ry vcm vss {1meg*rscale} m=1
CW2 vcm vss {cwire} m=1
.ends bias_cgm
