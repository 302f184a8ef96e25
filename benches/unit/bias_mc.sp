* bias_cgm mismatch check: the spread of the mirrored unit currents under seeded threshold errors
* One copy of bias_cgm (en high) with the gate loads of benches/unit/bias.sp's X5 (200 fins on vbn, 40 on
* vbp) and two unit devices that read what the cell's users get: an nmos_lvt l=40n nfin=1 on vbn with its
* drain at 0.18 V (the ring tails' drain) and a pmos_lvt l=40n nfin=1 on vbp at vdd - 0.25 V.
* Mismatch: every transistor unit of the cell (268, the whole list below) gets its own delvtrand
* (the BSIM-CMG instance parameter, V) from a Gaussian of sigma 15 mV (the specification's figure per
* unit, whatever its size), drawn by ngspice's sgauss after `setseed 1`: a fixed seed, so a run always
* draws the same 30 samples in the same order. Each sample is one DC operating point. An instance named
* here that the cell no longer has makes alter fail (an error: the run fails); an instance the cell gains
* must be added to the list. The gate loads and the unit devices get no error (they stand for the users).
* Prints: the nominal unit currents and vmid, then the samples' mean and sigma of each unit current (% of
* nominal) and of vmid (mV), their worst samples, and the count. 30 samples give sigma within about
* +-13 % (1 sigma) of its true value.
* The cell draws each matched array as one instance of multiplicity m = n, so the units (N1_1 .. N1_64,
* ...) exist only in the unit form of its netlist, which benches/lib/mismatch.tcl writes: run this deck
* with `tclsh benches/unit/unit_form.tcl benches/unit/bias_mc.sp CORNER` (the writer's units at nil
* offsets, then these alters). Under `make unit` (the m-form) the first alter of a unit fails the run.
.include corner.spice
.include $ROOT/build/netlists/bias_cgm.spice
.options reltol=1e-6
* A start for each operating point: the core's three nodes near where the cell sits at every corner (na
* and nb about 0.29 V, pb 0.30 to 0.39 V). Without it ngspice's start from zero failed (gmin and source
* stepping, "trouble with node x5.na") at 1 to 2 of the 30 samples at tt or ff_cold on the cell of
* commit cb525b7 and on this one; the samples that converged without it give the same figures with it
* (ss_hot to every digit printed). The start-up circuit is what takes the real cell out of its zero state.
.nodeset v(x5.na)=0.29 v(x5.nb)=0.29 v(x5.pb)=0.35
V5 vdd5 0 {vdd}
X5 vdd5 vbn5 vbp5 vmid5 vcm5 vdd5 0 bias_cgm
NL9 ld vbn5 0 0 nmos_lvt l=40n nfin=200
NL10 lp vbp5 sp sp pmos_lvt l=40n nfin=40
Vld ld 0 0.18
Vlp lp 0 {vdd-0.25}
Vs sp 0 {vdd}
Vn dn 0 0.18
NU1 dn vbn5 0 0 nmos_lvt l=40n nfin=1
Vp dp 0 {vdd-0.25}
NU2 dp vbp5 sp sp pmos_lvt l=40n nfin=1
.control
op
let tv = -i(vn)*1e6
set in0 = "$&tv"
let tv = i(vp)*1e6
set ip0 = "$&tv"
let tv = v(vmid5)
set vm0 = "$&tv"
echo "nominal_in_unit_ua = $in0"
echo "nominal_ip_unit_ua = $ip0"
echo "nominal_vmid_v = $vm0"
set acc_n = 0
set sq_n = 0
set acc_p = 0
set sq_p = 0
set acc_m = 0
set sq_m = 0
set worst_n = 0
set worst_p = 0
set worst_m = 0
setseed 1
repeat 30
let g = 0.015*sgauss(0)
alter @n.x5.n25[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n26[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n27[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n28[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n29[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n30[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n32_1[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n32_2[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n32_3[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n32_4[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n13[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n14[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n15[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n16[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n17[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n18[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n31[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n34[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n20[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n21[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n22[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n23[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n24[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n35[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n36[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n37[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n38[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n39[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n40[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n41[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n42[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n43[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n44_1[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n44_2[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n44_3[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n44_4[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n44_5[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n44_6[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n44_7[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n44_8[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n45[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_1[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_2[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_3[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_4[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_5[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_6[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_7[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_8[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_9[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_10[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_11[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_12[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_13[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_14[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_15[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_16[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_17[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_18[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_19[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_20[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_21[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_22[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_23[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_24[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_25[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_26[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_27[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_28[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_29[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_30[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_31[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_32[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_33[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_34[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_35[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_36[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_37[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_38[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_39[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_40[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_41[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_42[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_43[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_44[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_45[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_46[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_47[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_48[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_49[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_50[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_51[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_52[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_53[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_54[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_55[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_56[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_57[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_58[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_59[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_60[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_61[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_62[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_63[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n1_64[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_1[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_2[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_3[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_4[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_5[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_6[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_7[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_8[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_9[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_10[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_11[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_12[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_13[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_14[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_15[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_16[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_17[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_18[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_19[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_20[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_21[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_22[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_23[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_24[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_25[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_26[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_27[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_28[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_29[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_30[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_31[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_32[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_33[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_34[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_35[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_36[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_37[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_38[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_39[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_40[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_41[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_42[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_43[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_44[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_45[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_46[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_47[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_48[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_49[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_50[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_51[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_52[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_53[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_54[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_55[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_56[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_57[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_58[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_59[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_60[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_61[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_62[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_63[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n2_64[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n3_1[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n3_2[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n3_3[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n3_4[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n3_5[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n3_6[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n3_7[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n3_8[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n3_9[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n3_10[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n3_11[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n3_12[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n3_13[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n3_14[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n3_15[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n3_16[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n3_17[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n3_18[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n3_19[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n3_20[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n3_21[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n3_22[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n3_23[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n3_24[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n3_25[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n3_26[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n3_27[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n3_28[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n3_29[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n3_30[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n3_31[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n3_32[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n4_1[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n4_2[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n4_3[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n4_4[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n4_5[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n4_6[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n4_7[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n4_8[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n4_9[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n4_10[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n4_11[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n4_12[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n4_13[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n4_14[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n4_15[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n4_16[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n4_17[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n4_18[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n4_19[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n4_20[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n4_21[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n4_22[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n4_23[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n4_24[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n4_25[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n4_26[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n4_27[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n4_28[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n4_29[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n4_30[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n4_31[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n4_32[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n5_1[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n5_2[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n5_3[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n5_4[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n6_1[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n6_2[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n6_3[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n6_4[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n6_5[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n33_1[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n33_2[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n33_3[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n33_4[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n33_5[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n33_6[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n33_7[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n33_8[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n33_9[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n33_10[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n33_11[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n33_12[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n11_1[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n11_2[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n11_3[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n11_4[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n11_5[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n11_6[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n12_1[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n12_2[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n12_3[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n12_4[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n12_5[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n12_6[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n12_7[delvtrand] = $&g
let g = 0.015*sgauss(0)
alter @n.x5.n12_8[delvtrand] = $&g
op
let rn = (-i(vn)*1e6/$in0 - 1)*100
let rp = (i(vp)*1e6/$ip0 - 1)*100
let rm = (v(vmid5) - $vm0)*1000
let tv = $acc_n + rn
set acc_n = "$&tv"
let tv = $sq_n + rn*rn
set sq_n = "$&tv"
let tv = $acc_p + rp
set acc_p = "$&tv"
let tv = $sq_p + rp*rp
set sq_p = "$&tv"
let tv = $acc_m + rm
set acc_m = "$&tv"
let tv = $sq_m + rm*rm
set sq_m = "$&tv"
let tv = abs(rn)
if tv > $worst_n
set worst_n = "$&tv"
end
let tv = abs(rp)
if tv > $worst_p
set worst_p = "$&tv"
end
let tv = abs(rm)
if tv > $worst_m
set worst_m = "$&tv"
end
end
let n = 30
let mn = $acc_n/n
let dn = sqrt(($sq_n - n*mn*mn)/(n - 1))
let mp = $acc_p/n
let dp = sqrt(($sq_p - n*mp*mp)/(n - 1))
let mm = $acc_m/n
let dm = sqrt(($sq_m - n*mm*mm)/(n - 1))
echo "samples = 30"
echo "in_unit_mean_pct = $&mn"
echo "in_unit_sigma_pct = $&dn"
echo "in_unit_worst_pct = $worst_n"
echo "ip_unit_mean_pct = $&mp"
echo "ip_unit_sigma_pct = $&dp"
echo "ip_unit_worst_pct = $worst_p"
echo "vmid_mean_mv = $&mm"
echo "vmid_sigma_mv = $&dm"
echo "vmid_worst_mv = $worst_m"
.endc
.end
