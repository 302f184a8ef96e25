* Test case: model_lf_good.spice with a second capacitor from in to vdd; it must fail.
.subckt other a b
R1 a b {1k*rscale}
.ends other
.subckt loop_filter in vctrl hold vmid vdd vss
*.PININFO in:I vctrl:O hold:I vmid:I vdd:B vss:B
CW1 n1 vss {cwire} m=1
Cx vdd vctrl {0.2p*cscale} m=1
Ra vctrl in {4.8k*rscale} m=1
Cz in vdd {1.2p*cscale} m=1
Czz vdd in {0.1p*cscale} m=1
N3 vctrl hold vmid vss nmos_lvt l=20n nfin=8
Rq in n1 {4.0k*rscale} m=1
Cy vdd n1 {62p*cscale} m=1
CW2 holdb vss {cwire} m=1
Rb vctrl vmid {100meg*rscale} m=1
.ends loop_filter
