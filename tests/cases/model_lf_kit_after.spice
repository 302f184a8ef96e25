* Test case (typed for the tests): model_lf_good.spice's loop_filter, followed by a kit cell as the
* sign-off's netlist appends kit cells after the project's (its capacitors written as plain values); the
* filter's values must be read from the filter's own body alone: at rscale 1.15, cscale 0.85 they are
* model_lf_good's.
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
.subckt PM_KITCELL%A vss 22 10
c1 22 vss 0.00931856f
r1 10 22 12.5
.ends PM_KITCELL%A
.subckt KITCELL VSS VDD A Y
c2 A VSS 0.1f
.ends KITCELL
