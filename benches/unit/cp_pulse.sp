* charge_pump pulse bench: net charge per reference cycle for equal up and dn pulses
* up and dn: 40 ps pulses (10 ps edges) at 250 MHz, both at once (the PFD's reset pulse in lock),
* driven through 200 Ohm; upb and dnb are their complements. out sits on cload = 10 pF (ideal)
* starting at mid rail. Net charge per cycle = C * (change of v(out) over cycles 2..5) / 4; the
* equivalent static phase error = net charge / Icp, with Icp read from a
* second copy whose out is held at mid rail by a source with up held high.
* The same at out = 0.15 V (XP2, Icp from XI2) and out = vdd - 0.15 V (XP3, XI3), the ends of the control range.
* vbn, vbp from a bias_cgm at this corner. The run starts from the DC operating point, out held at its
* level by .ic (the pump's sink-matching loop is settled at t = 0; from zero node voltages it needs ~10 ns).
* cload: on 100 pF (up to 7e7a3d2) the net charge came in steps of 0.0125 fC a cycle (0.5 uV of out over
* four cycles, near the simulator's vntol of 1 uV: 0.25 ps at 50 uA); on 10 pF the same step is 0.00125 fC
* (0.025 ps). 0.4 fC a cycle moves out by 0.16 mV over the four cycles on 10 pF.
.include corner.spice
.include $ROOT/build/netlists/bias_cgm.spice
.include $ROOT/build/netlists/charge_pump.spice
.options method=trap reltol=1e-4
.param tp=4n tw=40p tr=10p cload=10p
Vdd vdd 0 {vdd}
XB vdd vbn vbp vmid vcm vdd 0 bias_cgm
Vup ups 0 pulse(0 {vdd} 2n {tr} {tr} {tw} {tp})
Vupb upbs 0 pulse({vdd} 0 2n {tr} {tr} {tw} {tp})
Vdn dns 0 pulse(0 {vdd} 2n {tr} {tr} {tw} {tp})
Vdnb dnbs 0 pulse({vdd} 0 2n {tr} {tr} {tw} {tp})
R1 ups up 200
R2 upbs upb 200
R3 dns dn 200
R4 dnbs dnb 200
XP up upb dn dnb vbn vbp out vdd 0 charge_pump
Cout out 0 {cload}
Vhi hi 0 {vdd}
Vlo lo 0 0
XI hi lo lo hi vbn vbp oi vdd 0 charge_pump
Vi oi 0 {vdd/2}
XP2 up upb dn dnb vbn vbp out2 vdd 0 charge_pump
Cout2 out2 0 {cload}
XI2 hi lo lo hi vbn vbp oi2 vdd 0 charge_pump
Vi2 oi2 0 0.15
XP3 up upb dn dnb vbn vbp out3 vdd 0 charge_pump
Cout3 out3 0 {cload}
XI3 hi lo lo hi vbn vbp oi3 vdd 0 charge_pump
Vi3 oi3 0 {vdd-0.15}
.ic v(out)={vdd/2} v(out2)=0.15 v(out3)={vdd-0.15}
.tran 1p 22n 0 1p
.control
run
let cl = @cout[capacitance]
meas tran v1 avg v(out) from=5.5n to=5.9n
meas tran v5 avg v(out) from=21.5n to=21.9n
meas tran icp find i(vi) at=21n
let q = cl*(v5 - v1)/4
let qfc = q*1e15
let icpu = icp*1e6
let spe = q/icp*1e12
echo "icp_mid_ua = $&icpu"
echo "net_charge_per_cycle_fc = $&qfc"
echo "static_phase_error_ps = $&spe"
meas tran v1b avg v(out2) from=5.5n to=5.9n
meas tran v5b avg v(out2) from=21.5n to=21.9n
meas tran icp2 find i(vi2) at=21n
meas tran v1c avg v(out3) from=5.5n to=5.9n
meas tran v5c avg v(out3) from=21.5n to=21.9n
meas tran icp3 find i(vi3) at=21n
let q2 = cl*(v5b - v1b)/4
let q3 = cl*(v5c - v1c)/4
let icpu2 = icp2*1e6
let icpu3 = icp3*1e6
let spe2 = q2/icp2*1e12
let spe3 = q3/icp3*1e12
let q2fc = q2*1e15
let q3fc = q3*1e15
echo "icp_015_ua = $&icpu2"
echo "net_charge_per_cycle_015_fc = $&q2fc"
echo "static_phase_error_015_ps = $&spe2"
echo "icp_vddm015_ua = $&icpu3"
echo "net_charge_per_cycle_vddm015_fc = $&q3fc"
echo "static_phase_error_vddm015_ps = $&spe3"
.endc
.end
