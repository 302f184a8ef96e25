* bias_cgm unit bench: operating point, mirrored unit currents, supply current, off state, start-up
* Three copies of bias_cgm, each on its own supply so that its own current can be read:
*   X1: vdd ramps 0 -> vdd in 200 ns with en tied to vdd (start-up from a cold supply)
*   X2: vdd steady, en rises at 100 ns through a 1 kOhm source with a 20 ps edge (start-up from enable)
*   X3: vdd steady, en low (the off state)
* Each copy's vbn and vbp load the gates of the blocks that use them (a tail of 200 fins on vbn,
* 40 fins on vbp), and its vmid loads an ideal 62 pF (the loop filter) through nothing: the preset's
* settling is measured on X2 from vmid's start. Unit devices (nfin=1, l=40n) on X1's vbn and vbp
* read the mirrored unit current at a drain of 0.15 V and 0.35 V from the rail.
* First a DC operating point (.op, the solver's own start, as the loop and oscillator benches use it) of
* two more copies on a steady supply with en high: X5 alone with gate loads, X6 with a charge pump (both
* switches off) and a loop filter (hold low) on its vbn, vbp and vmid, as in the PLL. Its op_* figures
* are printed; X1..X4 at that point are at zero supply or off. Then the transient from zero (uic).
.include corner.spice
.include $ROOT/build/netlists/bias_cgm.spice
.include $ROOT/build/netlists/charge_pump.spice
.include $ROOT/build/netlists/loop_filter.spice
.options method=trap reltol=1e-4

* X1: supply ramp
V1 vdd1 0 pwl(0 0 200n {vdd})
X1 vdd1 vbn1 vbp1 vmid1 vcm1 vdd1 0 bias_cgm
* X2: enable rises at 100 ns
V2 vdd2 0 {vdd}
Ven en2s 0 pwl(0 0 100n 0 100.02n {vdd})
Ren en2s en2 1k
X2 en2 vbn2 vbp2 vmid2 vcm2 vdd2 0 bias_cgm
Cmid2 vmid2 vdd2 62p
* X3: off
V3 vdd3 0 {vdd}
X3 0 vbn3 vbp3 vmid3 vcm3 vdd3 0 bias_cgm

* X4: like X1 but its supply 1 % higher, for the supply sensitivity of the unit currents and vmid
V4 vdd4 0 pwl(0 0 200n {1.01*vdd})
X4 vdd4 vbn4 vbp4 vmid4 vcm4 vdd4 0 bias_cgm
NL7 ld vbn4 0 0 nmos_lvt l=40n nfin=200
Vs4 sp4 0 {1.01*vdd}
NL8 lp4 vbp4 sp4 sp4 pmos_lvt l=40n nfin=40
Vlp4 lp4 0 {1.01*vdd-0.35}
Vn25b dn25b 0 0.25
NU6 dn25b vbn4 0 0 nmos_lvt l=40n nfin=1
Vp25b dp25b 0 {1.01*vdd-0.25}
NU7 dp25b vbp4 sp4 sp4 pmos_lvt l=40n nfin=1

* X5, X6: steady supply, en high, for the operating point
V5 vdd5 0 {vdd}
X5 vdd5 vbn5 vbp5 vmid5 vcm5 vdd5 0 bias_cgm
NL9 ld vbn5 0 0 nmos_lvt l=40n nfin=200
NL10 lp vbp5 sp sp pmos_lvt l=40n nfin=40
V6 vdd6 0 {vdd}
X6 vdd6 vbn6 vbp6 vmid6 vcm6 vdd6 0 bias_cgm
XCP6 0 vdd6 0 vdd6 vbn6 vbp6 icp6 vdd6 0 charge_pump
XLF6 icp6 vctrl6 0 vmid6 vdd6 0 loop_filter
NL11 ld vbn6 0 0 nmos_lvt l=40n nfin=200
Cw61 vbn6 0 {cwire}
Cw62 vbp6 0 {cwire}
Cw63 vmid6 0 {cwire}
Cw64 icp6 0 {cwire}
Cw65 vctrl6 0 {cwire}

* gate loads (their drains sit on separate sources, so the bias's supply current is its own)
Vld ld 0 0.35
Vlp lp 0 {vdd-0.35}
Vs sp 0 {vdd}
NL1 ld vbn1 0 0 nmos_lvt l=40n nfin=200
NL2 ld vbn2 0 0 nmos_lvt l=40n nfin=200
NL3 ld vbn3 0 0 nmos_lvt l=40n nfin=200
NL4 lp vbp1 sp sp pmos_lvt l=40n nfin=40
NL5 lp vbp2 sp sp pmos_lvt l=40n nfin=40
NL6 lp vbp3 sp sp pmos_lvt l=40n nfin=40
* unit devices on X1, drains at 0.15, 0.25 and 0.35 V from their rail
Vn15 dn15 0 0.15
Vn35 dn35 0 0.35
NU1 dn15 vbn1 0 0 nmos_lvt l=40n nfin=1
NU2 dn35 vbn1 0 0 nmos_lvt l=40n nfin=1
Vn25 dn25 0 0.25
NU8 dn25 vbn1 0 0 nmos_lvt l=40n nfin=1
Vp25 dp25 0 {vdd-0.25}
NU9 dp25 vbp1 sp sp pmos_lvt l=40n nfin=1
Vp15 dp15 0 {vdd-0.15}
Vp35 dp35 0 {vdd-0.35}
NU3 dp15 vbp1 sp sp pmos_lvt l=40n nfin=1
NU4 dp35 vbp1 sp sp pmos_lvt l=40n nfin=1
* unit devices on X3 (off): their current must be leakage only
Vn3 dn3 0 0.35
NU5 dn3 vbn3 0 0 nmos_lvt l=40n nfin=1

* The saturation margin printed for each analog device of X1 is |vds| - vdssat (V) at the end of the run.
* The transient starts from zero node voltages (uic): X1's supply is at 0 V then.
.tran 20p 1500n 0 50p uic
.control
op
let op_i5 = -i(v5)*1e6
echo "op_vbn_v = $&v(vbn5)"
echo "op_vbp_v = $&v(vbp5)"
echo "op_vmid_v = $&v(vmid5)"
echo "op_ibias_ua = $&op_i5"
echo "op_loaded_vbn_v = $&v(vbn6)"
echo "op_loaded_vbp_v = $&v(vbp6)"
echo "op_loaded_vmid_v = $&v(vmid6)"
echo "op_loaded_vctrl_v = $&v(vctrl6)"
run
meas tran vbn find v(vbn1) at=1400n
meas tran vbp find v(vbp1) at=1400n
meas tran vmid find v(vmid1) at=1400n
let vmid_below_vdd = v(vdd1)[length(v(vdd1))-1] - vmid
meas tran in_unit_015_ua find i(vn15) at=1400n
meas tran in_unit_035_ua find i(vn35) at=1400n
meas tran in_unit_025_ua find i(vn25) at=1400n
meas tran ip_unit_025_ua find i(vp25) at=1400n
meas tran in4 find i(vn25b) at=1400n
meas tran ip4 find i(vp25b) at=1400n
meas tran vmid4 find v(vmid4) at=1400n
meas tran ip_unit_015_ua find i(vp15) at=1400n
meas tran ip_unit_035_ua find i(vp35) at=1400n
meas tran ibias_ua find i(v1) at=1400n
meas tran ibias_off_na find i(v3) at=1400n
meas tran vbn_off find v(vbn3) at=1400n
meas tran vbp_off find v(vbp3) at=1400n
meas tran in_unit_off_na find i(vn3) at=1400n
meas tran vbn_en find v(vbn2) at=1400n
meas tran vbp_en find v(vbp2) at=1400n
meas tran vmid_en find v(vmid2) at=1400n
let lvl1 = 0.98*vbn
let lvl3 = vmid_en + 0.01
meas tran t_vbn_ramp when v(vbn1)=lvl1 cross=1
meas tran t_vbn_en when v(vbn2)=lvl1 cross=1
* vbp may approach its final value from either side: the time of the last crossing of a 5 mV error
let vbp_err = abs(v(vbp2) - vbp_en)
meas tran t_vbp_en when vbp_err=0.005 cross=last
meas tran t_vmid_en when v(vmid2)=lvl3 fall=1
let out_in015 = -in_unit_015_ua*1e6
let out_in035 = -in_unit_035_ua*1e6
let out_in025 = -in_unit_025_ua*1e6
let out_ip025 = ip_unit_025_ua*1e6
let psn = (in4/in_unit_025_ua - 1)*100
let psp = (ip4/ip_unit_025_ua - 1)*100
let psm = (vmid4 - vmid)/(0.01*v(vdd1)[length(v(vdd1))-1])
let out_ip015 = ip_unit_015_ua*1e6
let out_ip035 = ip_unit_035_ua*1e6
let out_ib = -ibias_ua*1e6
let out_iboff = -ibias_off_na*1e9
let out_inoff = -in_unit_off_na*1e9
let out_vbpoff = v(vdd3)[length(v(vdd3))-1] - vbp_off
let t1 = (t_vbn_ramp - 190e-9)*1e9
let t2 = (t_vbn_en - 100e-9)*1e9
let t4 = (t_vbp_en - 100e-9)*1e9
let t3 = (t_vmid_en - 100e-9)*1e9
echo "vbn_v = $&vbn"
echo "vbp_v = $&vbp"
echo "vmid_v = $&vmid"
echo "vdd_minus_vmid_v = $&vmid_below_vdd"
echo "in_unit_d015_ua = $&out_in015"
echo "in_unit_d035_ua = $&out_in035"
echo "in_unit_d025_ua = $&out_in025"
echo "ip_unit_d025_ua = $&out_ip025"
echo "in_unit_supply_pct_per_pct = $&psn"
echo "ip_unit_supply_pct_per_pct = $&psp"
echo "vmid_per_vdd = $&psm"
echo "ip_unit_d015_ua = $&out_ip015"
echo "ip_unit_d035_ua = $&out_ip035"
echo "ibias_ua = $&out_ib"
echo "ibias_off_na = $&out_iboff"
echo "in_unit_off_na = $&out_inoff"
echo "vbn_off_v = $&vbn_off"
echo "vdd_minus_vbp_off_v = $&out_vbpoff"
echo "vbn_en_v = $&vbn_en"
echo "vmid_en_v = $&vmid_en"
echo "start_ramp_ns = $&t1"
echo "start_en_ns = $&t2"
echo "vmid_settle_en_ns = $&t3"
echo "vbp_settle_en_ns = $&t4"
let last = length(time) - 1
let sat_n1 = abs(v(x1.na)[last]-0) - @n.x1.n1[vdssat]
echo "sat_margin_n1_v = $&sat_n1"
let sat_n2 = abs(v(x1.nb)[last]-v(x1.rs)[last]) - @n.x1.n2[vdssat]
echo "sat_margin_n2_v = $&sat_n2"
let sat_n3 = abs(v(x1.na)[last]-v(vdd1)[last]) - @n.x1.n3[vdssat]
echo "sat_margin_n3_v = $&sat_n3"
let sat_n4 = abs(v(x1.nb)[last]-v(vdd1)[last]) - @n.x1.n4[vdssat]
echo "sat_margin_n4_v = $&sat_n4"
let sat_n25 = abs(v(x1.tl)[last]-v(vdd1)[last]) - @n.x1.n25[vdssat]
echo "sat_margin_n25_v = $&sat_n25"
let sat_n26 = abs(v(x1.da)[last]-v(x1.tl)[last]) - @n.x1.n26[vdssat]
echo "sat_margin_n26_v = $&sat_n26"
let sat_n27 = abs(v(x1.pb)[last]-v(x1.tl)[last]) - @n.x1.n27[vdssat]
echo "sat_margin_n27_v = $&sat_n27"
let sat_n28 = abs(v(x1.da)[last]-v(x1.sl)[last]) - @n.x1.n28[vdssat]
echo "sat_margin_n28_v = $&sat_n28"
let sat_n29 = abs(v(x1.pb)[last]-v(x1.sl)[last]) - @n.x1.n29[vdssat]
echo "sat_margin_n29_v = $&sat_n29"
let sat_n5 = abs(v(x1.y)[last]-v(vdd1)[last]) - @n.x1.n5[vdssat]
echo "sat_margin_n5_v = $&sat_n5"
let sat_n6 = abs(v(x1.y)[last]-0) - @n.x1.n6[vdssat]
echo "sat_margin_n6_v = $&sat_n6"
let sat_n32 = abs(0-v(x1.vc)[last]) - @n.x1.n32[vdssat]
echo "sat_margin_n32_v = $&sat_n32"
let sat_n33 = abs(v(x1.vc)[last]-v(vdd1)[last]) - @n.x1.n33[vdssat]
echo "sat_margin_n33_v = $&sat_n33"
let sat_n11 = abs(v(vmid1)[last]-v(vdd1)[last]) - @n.x1.n11[vdssat]
echo "sat_margin_n11_v = $&sat_n11"
let sat_n12 = abs(v(vmid1)[last]-0) - @n.x1.n12[vdssat]
echo "sat_margin_n12_v = $&sat_n12"
let sat_n20 = abs(v(x1.sm)[last]-v(vdd1)[last]) - @n.x1.n20[vdssat]
echo "sat_margin_n20_v = $&sat_n20"
let sat_n21 = abs(v(x1.st)[last]-v(x1.sm)[last]) - @n.x1.n21[vdssat]
echo "sat_margin_n21_v = $&sat_n21"
let sat_n22 = abs(v(x1.st)[last]-0) - @n.x1.n22[vdssat]
echo "sat_margin_n22_v = $&sat_n22"
let sat_n24 = abs(v(x1.pb)[last]-v(x1.na)[last]) - @n.x1.n24[vdssat]
echo "sat_margin_n24_v = $&sat_n24"
wrdata bias_tran v(vdd1) v(vbn1) v(vbp1) v(vmid1) v(en2) v(vbn2) v(vbp2) v(vmid2)
.endc
.end
