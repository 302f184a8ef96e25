* bhv_charge_pump: behavioural current-steering pump, the ports of the transistor charge_pump.
*
*   i(out) = on * [ ip s(up - upb) h(vdd - out) - in s(dn - dnb) h(out - vss) ] - ileak
*   ip     = icp (1 + mis/2) mref / M,   in = icp (1 - mis/2) mref / M
*   M      = m0 + 2 m1 + 4 m2 + 8 m3, each bit b(V(mk)) = (1 + tanh((V(mk) - V(vdd)/2) / 0.02)) / 2,
*            held at 1 or more (the divider's ratio M = N/2 = 5..9; the pump's current is icp at M = mref)
*   s(v)   = (1 + tanh(v / vsteer)) / 2            steering by the complementary pair
*   h(v)   = tanh(v / vhr)                          headroom: the current fades within about vhr of a rail
*   on     = (1 + tanh((vbn - vss - vbn_on) / 0.02)) / 2      bias present
*
* icp: the pump current at M = mref = 8, 100 uA: the transistor charge_pump at tt, M = 8, out 0.36 to
* 0.40 V, where the loop locks (benches/unit/cp_dc.sp at tt, charge_pump.md: 100.9 uA at 0.36 V,
* 99.9 uA at 0.40 V, 101.2 uA at mid rail). The law mref / M is the transistor pump's by
* construction (its mirror's diode is 4 M fins, switched by the ratio pins); the transistor pump
* keeps Icp x M within 1 % of its M = 8 value over M = 5..9 at tt, ss_hot and ff_cold (the same bench).
* mis: up/down mismatch as a share of the current (current up minus current down);
* ileak: a steady leakage out of the filter node.
* vhr = 40 mV keeps the current within 0.2 % of its value over the control range 0.15 V .. vdd - 0.15 V.
* vbp is not used (its pump half is modelled by the same current).
.subckt bhv_charge_pump up upb dn dnb vbn vbp out m0 m1 m2 m3 vdd vss icp=100u mref=8 mis=0 ileak=0
+ vsteer=0.03 vhr=0.04 vbn_on=0.1
Bup vdd out I = 0.5*(1 + tanh((V(vbn,vss) - vbn_on)/0.02)) * icp*(1 + mis/2)
+ * mref / max(1, 0.5*(1 + tanh((V(m0,vss) - V(vdd,vss)/2)/0.02)) + (1 + tanh((V(m1,vss) - V(vdd,vss)/2)/0.02))
+   + 2*(1 + tanh((V(m2,vss) - V(vdd,vss)/2)/0.02)) + 4*(1 + tanh((V(m3,vss) - V(vdd,vss)/2)/0.02)))
+ * 0.5*(1 + tanh((V(up) - V(upb))/vsteer)) * tanh(V(vdd,out)/vhr)
Bdn out vss I = 0.5*(1 + tanh((V(vbn,vss) - vbn_on)/0.02)) * icp*(1 - mis/2)
+ * mref / max(1, 0.5*(1 + tanh((V(m0,vss) - V(vdd,vss)/2)/0.02)) + (1 + tanh((V(m1,vss) - V(vdd,vss)/2)/0.02))
+   + 2*(1 + tanh((V(m2,vss) - V(vdd,vss)/2)/0.02)) + 4*(1 + tanh((V(m3,vss) - V(vdd,vss)/2)/0.02)))
+ * 0.5*(1 + tanh((V(dn) - V(dnb))/vsteer)) * tanh(V(out,vss)/vhr)
Ileak out vss {ileak}
.ends bhv_charge_pump
