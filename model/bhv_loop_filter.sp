* bhv_loop_filter: the loop filter of the behavioural loop, the ports of the transistor loop_filter.
*
*   Z(s) = vin/i = [ (1 + s R1 C1)/(s C1) ] || [ 1/(s C2) ] || [ R3 + 1/(s C3) ],   vctrl = vin/(1 + s R3 C3)
*   R1 in series with C1, C2 in parallel, both to vdd; then R3 to vctrl with C3 from vctrl to vdd;
*   R4 from vctrl to vmid (the bleed: the DC path of the filter's nodes while the pump is idle).
*   hold high: vctrl and in are pulled to vmid through ron each, C1's node n1 through ron1 (behavioural
*   switches, (1 + tanh)/2 of hold).
*
* The capacitors return to vdd, so vctrl moves with vdd as the varactor's bias does. R and C are ideal
* and spread with the corner (rscale, cscale). Defaults: the transistor loop_filter's values
* (cells/loop_filter.sch, loop_filter.md): R1 5.1k, C1 79p, C2 0.8p, R3 1.0k, C3 0.2p, R4 100 MOhm,
* from the model's loop figures (model/small_signal.py) over the three corners' block runs at Icp about
* 50 uA, the oscillator's capacitance on vctrl beside C3 and the gates' lag in the gain (model).
* ron 500 Ohm stands for its 8-fin hold transmission gates (not measured); ron1 330 Ohm for n1's 24-fin gate
* (328 Ohm at tt: an operating point of the cell with hold high as the model bench's filter run makes it,
* transistors, a deck not kept; the model bench measures both at each corner as r_hold and r_hold_n1).
.subckt bhv_loop_filter in vctrl hold vmid vdd vss r1=5.1k c1=79p c2=0.8p r3=1.0k c3=0.2p r4=100meg
+ ron=500 ron1=330
R1 in n1 {r1*rscale}
C1 n1 vdd {c1*cscale}
C2 in vdd {c2*cscale}
R3 in vctrl {r3*rscale}
C3 vctrl vdd {c3*cscale}
R4 vctrl vmid {r4*rscale}
Bhold vctrl vmid I = (V(vctrl) - V(vmid)) / ron * 0.5*(1 + tanh((V(hold,vss) - V(vdd,vss)/2)/0.02))
Bholdin in vmid I = (V(in) - V(vmid)) / ron * 0.5*(1 + tanh((V(hold,vss) - V(vdd,vss)/2)/0.02))
Bholdn1 n1 vmid I = (V(n1) - V(vmid)) / ron1 * 0.5*(1 + tanh((V(hold,vss) - V(vdd,vss)/2)/0.02))
.ends bhv_loop_filter
