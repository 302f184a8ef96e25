* bhv_loop_filter: the loop filter of the behavioural loop, the ports of the transistor loop_filter.
*
*   Z(s) = vin/i = [ (1 + s R1 C1)/(s C1) ] || [ 1/(s C2) ] || [ R3 + 1/(s C3) ],   vctrl = vin/(1 + s R3 C3)
*   R1 in series with C1, C2 in parallel, both to vdd; then R3 to vctrl with C3 from vctrl to vdd.
*   hold high: vctrl is pulled to vmid through ron (a behavioural switch, (1 + tanh)/2 of hold).
*
* The capacitors return to vdd, so vctrl moves with vdd as the varactor's bias does. R and C are ideal
* and spread with the corner (rscale, cscale). Defaults: the values that the loop design
* (model/loop_design.py) proposes for icp = 70 uA, kvco = 3 GHz/V, N = 16: 8.1 MHz, 0.75 dB, 70 deg.
.subckt bhv_loop_filter in vctrl hold vmid vdd vss r1=2.8k c1=90p c2=1.8p r3=3.3k c3=0.3p ron=500
R1 in n1 {r1*rscale}
C1 n1 vdd {c1*cscale}
C2 in vdd {c2*cscale}
R3 in vctrl {r3*rscale}
C3 vctrl vdd {c3*cscale}
Bhold vctrl vmid I = (V(vctrl) - V(vmid)) / ron * 0.5*(1 + tanh((V(hold,vss) - V(vdd,vss)/2)/0.02))
.ends bhv_loop_filter
