* bhv_charge_pump: behavioural current-steering pump, the ports of the transistor charge_pump.
*
*   i(out) = on * [ icp (1 + mis/2) s(up - upb) h(vdd - out) - icp (1 - mis/2) s(dn - dnb) h(out - vss) ] - ileak
*   s(v) = (1 + tanh(v / vsteer)) / 2            steering by the complementary pair
*   h(v) = tanh(v / vhr)                          headroom: the current fades within about vhr of a rail
*   on   = (1 + tanh((vbn - vss - vbn_on) / 0.02)) / 2      bias present
*
* icp: the pump current, 52.5 uA: the transistor charge_pump at tt, mid rail (its DC bench,
* benches/unit/cp_dc.sp, charge_pump.md), about the value the loop filter was designed for. mis: up/down mismatch as a share of icp (current up minus current down);
* ileak: a steady leakage out of the filter node.
* vhr = 40 mV keeps the current within 0.2 % of icp over the control range 0.15 V .. vdd - 0.15 V.
* vbp is not used (its pump half is modelled by the same icp).
.subckt bhv_charge_pump up upb dn dnb vbn vbp out vdd vss icp=52.5u mis=0 ileak=0 vsteer=0.03
+ vhr=0.04 vbn_on=0.1
Bup vdd out I = 0.5*(1 + tanh((V(vbn,vss) - vbn_on)/0.02)) * icp*(1 + mis/2)
+ * 0.5*(1 + tanh((V(up) - V(upb))/vsteer)) * tanh(V(vdd,out)/vhr)
Bdn out vss I = 0.5*(1 + tanh((V(vbn,vss) - vbn_on)/0.02)) * icp*(1 - mis/2)
+ * 0.5*(1 + tanh((V(dn) - V(dnb))/vsteer)) * tanh(V(out,vss)/vhr)
Ileak out vss {ileak}
.ends bhv_charge_pump
