* bhv_bias_cgm: behavioural bias, the ports of the transistor bias_cgm (constant-gm reference).
*
*   on   = (1 + tanh((en - vdd/2) / 0.02)) / 2
*   vbn  = vss + on * vbn_level                  (nmos_lvt l=40n gate: 10 uA per fin)
*   vbp  = vdd - on * vbp_level                  (pmos_lvt l=40n gate: 10 uA per fin)
*   vmid = vss + on * (vdd - vss - vmid_drop)    (loop filter preset, the middle of the control range)
*   vcm  = vdd - on * vcm_drop                   (the varactor's cm-biased slices' gate level)
*
* en low: vbn -> vss, vbp -> vdd, vmid -> vss, vcm -> vdd. No start-up delay. Ideal sources: the transistor
* bias's outputs are replica loops of low but finite impedance. The other behavioural blocks only
* test vbn against 0.1 V; the transistor blocks take their currents from vbn and vbp.
* Defaults: the transistor bias_cgm at tt (bias_cgm.md, its DC operating point alone and with pump
* and filter): vbn 0.447 V; vbp 0.176 V, that is vdd - 0.524 V; vmid 0.347 V, that is vdd - 0.353 V;
* vcm_drop 0.196 V, the transistor bias's vdd - vcm at tt (benches/unit/ring_tail.sp).
* (With en low the transistor bias ties vmid to vdd; this model takes it to vss.)
.subckt bhv_bias_cgm en vbn vbp vmid vcm vdd vss vbn_level=0.447 vbp_level=0.524 vmid_drop=0.353 vcm_drop=0.196
Bvbn vbn vss V = 0.5*(1 + tanh((V(en,vss) - V(vdd,vss)/2)/0.02)) * vbn_level
Bvbp vbp vss V = V(vdd,vss) - 0.5*(1 + tanh((V(en,vss) - V(vdd,vss)/2)/0.02)) * vbp_level
Bvmid vmid vss V = 0.5*(1 + tanh((V(en,vss) - V(vdd,vss)/2)/0.02)) * (V(vdd,vss) - vmid_drop)
Bvcm vcm vss V = V(vdd,vss) - 0.5*(1 + tanh((V(en,vss) - V(vdd,vss)/2)/0.02)) * vcm_drop
.ends bhv_bias_cgm
