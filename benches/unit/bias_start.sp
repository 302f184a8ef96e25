* bias_cgm unit bench: vbn at the port after en rises, with the real devices that use it
* Two copies of bias_cgm on steady supplies, each with the users it has in the PLL (on a supply of their
* own): the four ring_stage tails and cascodes of spice/vco.spice and the two out_buffers' tails (inputs
* held 0.2 V apart at the ring's common mode, so that each tail conducts as in the ring), the charge
* pump's three vbn and two vbp gates (switches off, out held at vdd - 0.35 V),
* vmid into an ideal 62 pF to vdd (the loop filter's C1):
*   XA: en high throughout: its DC operating point gives the final values, and it stays there;
*   XB: en high at the operating point too, falling at 50 ns (the off state: vbn, vbp clamped, the
*       filter's bypass closed, its timer reset), rising again at 400 ns through 1 kOhm with a 20 ps
*       edge, as the logic drives it. The start from en is read from 400 ns.
* The logic waits 768 ns after en rises before it counts the oscillator: vbn must be within 2 mV of its
* final value by 600 ns after en rises.
* Both copies are on at the operating point: with one of them off, its users' inner nodes (the tails'
* drains with vbn at 0) are held by leakage alone and ngspice's operating point failed (tt), and an
* rshunt of 1e9 that made it converge drew 0.45 nA from vbn, a 0.2 to 0.7 mV offset through a first
* cut of the filter's resistor, 500 kOhm, that is not in the circuit (about 0.02 mV through 50 kOhm).
* Figures (times from en's rise, except where said):
*   final_vbn_v, final_vbp_v, final_vmid_v   XA's operating point
*   t_vbn_off_ns     after en falls (50 ns): XB's vbn below 10 mV; vbn_off_mv, XB's vbn just before
*                    en rises again (400 ns)
*   t_vbn_2mv_ns     after en rises: the last time XB's vbn is 2 mV from XA's
*   vbn_err_600_mv   |vbn(XB) - vbn(XA)| 600 ns after en rises; vbn_err_768_mv at 768 ns, when the
*                    logic starts to count; vbn_err_max_late_mv the largest from 600 to 1000 ns
*   t_bypass_off_ns  the filter's start-up bypass opens (sn falls through vdd/2)
*   t_vbp_2mv_ns     the last time XB's vbp is 2 mV from XA's
.include corner.spice
.include $ROOT/build/netlists/bias_cgm.spice
.include $ROOT/build/netlists/ring_stage.spice
.include $ROOT/build/netlists/out_buffer.spice
.include $ROOT/build/netlists/charge_pump.spice
.options method=trap reltol=1e-4

.subckt users vbn vbp vmid vdd vddb
* the blocks that use bias_cgm's outputs in the PLL (vdd: their own supply; vddb: the bias's)
vcp cp 0 {vdd-0.1}
vcn cn 0 {vdd-0.3}
XS1 cp cn r1p r1n vbn vdd 0 ring_stage
XS2 cp cn r2p r2n vbn vdd 0 ring_stage
XS3 cp cn r3p r3n vbn vdd 0 ring_stage
XS4 cp cn r4p r4n vbn vdd 0 ring_stage
xb1 cp cn o1 vbn vdd 0 out_buffer
xb2 cp cn o2 vbn vdd 0 out_buffer
xcp 0 vdd 0 vdd vbn vbp icp vdd 0 charge_pump
vo icp 0 {vdd-0.35}
cmid vmid vddb {62p*cscale}
cw1 vbn 0 {cwire}
cw2 vbp 0 {cwire}
cw3 vmid 0 {cwire}
.ends

VA vdda 0 {vdd}
VAu vddau 0 {vdd}
XA vdda vbna vbpa vmida vcma vdda 0 bias_cgm
XUA vbna vbpa vmida vddau vdda users
VB vddb 0 {vdd}
VBu vddbu 0 {vdd}
Ven enbs 0 pwl(0 {vdd} 50n {vdd} 50.02n 0 400n 0 400.02n {vdd})
Ren enbs enb {1k*rscale}
Cwen enb 0 {cwire}
XB enb vbnb vbpb vmidb vcmb vddb 0 bias_cgm
XUB vbnb vbpb vmidb vddbu vddb users

.tran 20p 1400n 0 50p
.control
op
echo "final_vbn_v = $&v(vbna)"
echo "final_vbp_v = $&v(vbpa)"
echo "final_vmid_v = $&v(vmida)"
run
let e = abs(v(vbnb) - v(vbna))
let ep = abs(v(vbpb) - v(vbpa))
meas tran t4 when v(vbnb)=0.01 fall=1 from=50n
meas tran voff find v(vbnb) at=399n
meas tran t1 when e=0.002 cross=last from=400n
meas tran e600 find e at=1000n
meas tran e768 find e at=1168n
meas tran emax max e from=1000n to=1400n
meas tran t2 when v(xb.sn)=0.5*v(vddb) fall=1 from=400n
meas tran t3 when ep=0.002 cross=last from=400n
let t4n = (t4 - 50e-9)*1e9
let voffm = voff*1e3
let t1n = (t1 - 400e-9)*1e9
let t2n = (t2 - 400e-9)*1e9
let t3n = (t3 - 400e-9)*1e9
let e600m = e600*1e3
let e768m = e768*1e3
let emaxm = emax*1e3
echo "t_vbn_off_ns = $&t4n"
echo "vbn_off_mv = $&voffm"
echo "t_vbn_2mv_ns = $&t1n"
echo "vbn_err_600_mv = $&e600m"
echo "vbn_err_768_mv = $&e768m"
echo "vbn_err_max_late_mv = $&emaxm"
echo "t_bypass_off_ns = $&t2n"
echo "t_vbp_2mv_ns = $&t3n"
wrdata bias_start v(vbnb) v(xb.vc) v(vbna) v(xb.tm) v(xb.sn) v(vbpb) v(vmidb) v(enb)
.endc
.end
