// Oscillator table of corner ss_hot for the logic's bench: GENERATED, do not edit by hand.
// Generator: scripts/gen_osc_tables.tcl --corner ss_hot --csv <the run's vco_bands.csv>
// Source: the oscillator bench's vco_bands.csv (transistors, schematic with wire loads) of the run
//   `signoff sim signoff/avrin.toml vco --corner ss_hot (run folder build/signoff/avrin.sim.vco/spec/vco/ss_hot of a clone of commit 00db2ad)`
//   on the tree of commit 00db2ad, started 2026-12-22 17:27 UTC.
// Rows used: those at the nominal vdd 0.6650 V (3 control points in band 0);
// the bench's vdd -1 % and +1 % rows are left out. The model interpolates linearly in vctrl.
task osc_table_ss_hot;
  begin
    osc_vdd = 0.6650;
    osc_np[0] = 3;
    osc_v[0] = 0.1500; osc_f[0] = 1.488338e+09;
    osc_v[1] = 0.3325; osc_f[1] = 1.576200e+09;
    osc_v[2] = 0.5150; osc_f[2] = 1.682858e+09;
    osc_np[1] = 3;
    osc_v[512] = 0.1500; osc_f[512] = 1.647430e+09;
    osc_v[513] = 0.3325; osc_f[513] = 1.751169e+09;
    osc_v[514] = 0.5150; osc_f[514] = 1.877569e+09;
    osc_np[2] = 3;
    osc_v[1024] = 0.1500; osc_f[1024] = 1.735072e+09;
    osc_v[1025] = 0.3325; osc_f[1025] = 1.845934e+09;
    osc_v[1026] = 0.5150; osc_f[1026] = 1.981120e+09;
    osc_np[3] = 3;
    osc_v[1536] = 0.1500; osc_f[1536] = 1.826745e+09;
    osc_v[1537] = 0.3325; osc_f[1537] = 1.945412e+09;
    osc_v[1538] = 0.5150; osc_f[1538] = 2.090524e+09;
    osc_np[4] = 3;
    osc_v[2048] = 0.1500; osc_f[2048] = 1.938703e+09;
    osc_v[2049] = 0.3325; osc_f[2049] = 2.065909e+09;
    osc_v[2050] = 0.5150; osc_f[2050] = 2.221441e+09;
    osc_np[5] = 3;
    osc_v[2560] = 0.1500; osc_f[2560] = 2.051335e+09;
    osc_v[2561] = 0.3325; osc_f[2561] = 2.188092e+09;
    osc_v[2562] = 0.5150; osc_f[2562] = 2.355858e+09;
    osc_np[6] = 3;
    osc_v[3072] = 0.1500; osc_f[3072] = 2.183091e+09;
    osc_v[3073] = 0.3325; osc_f[3073] = 2.330534e+09;
    osc_v[3074] = 0.5150; osc_f[3074] = 2.511760e+09;
    osc_np[7] = 3;
    osc_v[3584] = 0.1500; osc_f[3584] = 2.323310e+09;
    osc_v[3585] = 0.3325; osc_f[3585] = 2.482864e+09;
    osc_v[3586] = 0.5150; osc_f[3586] = 2.679737e+09;
    osc_np[8] = 3;
    osc_v[4096] = 0.1500; osc_f[4096] = 2.508216e+09;
    osc_v[4097] = 0.3325; osc_f[4097] = 2.681009e+09;
    osc_v[4098] = 0.5150; osc_f[4098] = 2.894011e+09;
    osc_np[9] = 3;
    osc_v[4608] = 0.1500; osc_f[4608] = 2.689444e+09;
    osc_v[4609] = 0.3325; osc_f[4609] = 2.877873e+09;
    osc_v[4610] = 0.5150; osc_f[4610] = 3.111303e+09;
    osc_np[10] = 3;
    osc_v[5120] = 0.1500; osc_f[5120] = 2.907125e+09;
    osc_v[5121] = 0.3325; osc_f[5121] = 3.113429e+09;
    osc_v[5122] = 0.5150; osc_f[5122] = 3.369952e+09;
    osc_np[11] = 3;
    osc_v[5632] = 0.1500; osc_f[5632] = 3.144971e+09;
    osc_v[5633] = 0.3325; osc_f[5633] = 3.372263e+09;
    osc_v[5634] = 0.5150; osc_f[5634] = 3.656426e+09;
    osc_np[12] = 3;
    osc_v[6144] = 0.1500; osc_f[6144] = 3.452535e+09;
    osc_v[6145] = 0.3325; osc_f[6145] = 3.704094e+09;
    osc_v[6146] = 0.5150; osc_f[6146] = 4.019369e+09;
    osc_np[13] = 3;
    osc_v[6656] = 0.1500; osc_f[6656] = 3.778658e+09;
    osc_v[6657] = 0.3325; osc_f[6657] = 4.059703e+09;
    osc_v[6658] = 0.5150; osc_f[6658] = 4.413806e+09;
    osc_np[14] = 3;
    osc_v[7168] = 0.1500; osc_f[7168] = 4.184592e+09;
    osc_v[7169] = 0.3325; osc_f[7169] = 4.500402e+09;
    osc_v[7170] = 0.5150; osc_f[7170] = 4.899800e+09;
    osc_np[15] = 3;
    osc_v[7680] = 0.1500; osc_f[7680] = 4.644176e+09;
    osc_v[7681] = 0.3325; osc_f[7681] = 5.001856e+09;
    osc_v[7682] = 0.5150; osc_f[7682] = 5.456312e+09;
  end
endtask
