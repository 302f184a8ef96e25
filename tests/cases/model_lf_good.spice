* Test case (typed for the tests): a loop_filter subcircuit as the sign-off's netlist gives it, its
* elements renamed and reordered; at rscale 1.15, cscale 0.85 its values are R1 4600, C1 52.7p, C2 1.02p,
* R3 5520, C3 170f, R4 115meg.
.subckt other a b
R1 a b {1k*rscale}
.ends other
.subckt loop_filter in vctrl hold vmid vdd vss
*.PININFO in:I vctrl:O hold:I vmid:I vdd:B vss:B
CW1 n1 vss {cwire} m=1
Cx vdd vctrl {0.2p*cscale} m=1
Ra vctrl in {4.8k*rscale} m=1
Cz in vdd {1.2p*cscale} m=1
N3 vctrl hold vmid vss nmos_lvt l=20n nfin=8
Rq in n1 {4.0k*rscale} m=1
Cy vdd n1 {62p*cscale} m=1
CW2 holdb vss {cwire} m=1
Rb vctrl vmid {100meg*rscale} m=1
.ends loop_filter
