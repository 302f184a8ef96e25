// Oscillator table of corner ff_cold for the logic's bench: GENERATED, do not edit by hand.
// Generator: scripts/gen_osc_tables.tcl --corner ff_cold --csv <the run's vco_bands.csv>
// Source: the oscillator bench's vco_bands.csv (transistors, schematic with wire loads) of the run
//   `signoff sim signoff/avrin.toml vco --corner ff_cold (a clean clone, run folder build/v_vco_ff)`
//   on the tree of commit 1797781, started 2026-12-20 22:37.
// Rows used: those at the nominal vdd 0.7350 V (3 control points in band 0);
// the bench's vdd -1 % and +1 % rows are left out. The model interpolates linearly in vctrl.
task osc_table_ff_cold;
  begin
    osc_vdd = 0.7350;
    osc_np[0] = 3;
    osc_v[0] = 0.1500; osc_f[0] = 2.336704e+09;
    osc_v[1] = 0.3675; osc_f[1] = 2.657575e+09;
    osc_v[2] = 0.5850; osc_f[2] = 3.060316e+09;
    osc_np[1] = 3;
    osc_v[512] = 0.1500; osc_f[512] = 2.439946e+09;
    osc_v[513] = 0.3675; osc_f[513] = 2.780343e+09;
    osc_v[514] = 0.5850; osc_f[514] = 3.206642e+09;
    osc_np[2] = 3;
    osc_v[1024] = 0.1500; osc_f[1024] = 2.558624e+09;
    osc_v[1025] = 0.3675; osc_f[1025] = 2.920925e+09;
    osc_v[1026] = 0.5850; osc_f[1026] = 3.372321e+09;
    osc_np[3] = 3;
    osc_v[1536] = 0.1500; osc_f[1536] = 2.681204e+09;
    osc_v[1537] = 0.3675; osc_f[1537] = 3.067026e+09;
    osc_v[1538] = 0.5850; osc_f[1538] = 3.546559e+09;
    osc_np[4] = 3;
    osc_v[2048] = 0.1500; osc_f[2048] = 2.831973e+09;
    osc_v[2049] = 0.3675; osc_f[2049] = 3.245139e+09;
    osc_v[2050] = 0.5850; osc_f[2050] = 3.754454e+09;
    osc_np[5] = 3;
    osc_v[2560] = 0.1500; osc_f[2560] = 2.980712e+09;
    osc_v[2561] = 0.3675; osc_f[2561] = 3.422749e+09;
    osc_v[2562] = 0.5850; osc_f[2562] = 3.966179e+09;
    osc_np[6] = 3;
    osc_v[3072] = 0.1500; osc_f[3072] = 3.154315e+09;
    osc_v[3073] = 0.3675; osc_f[3073] = 3.629400e+09;
    osc_v[3074] = 0.5850; osc_f[3074] = 4.210121e+09;
    osc_np[7] = 3;
    osc_v[3584] = 0.1500; osc_f[3584] = 3.336166e+09;
    osc_v[3585] = 0.3675; osc_f[3585] = 3.847480e+09;
    osc_v[3586] = 0.5850; osc_f[3586] = 4.470794e+09;
    osc_np[8] = 3;
    osc_v[4096] = 0.1500; osc_f[4096] = 3.577681e+09;
    osc_v[4097] = 0.3675; osc_f[4097] = 4.133040e+09;
    osc_v[4098] = 0.5850; osc_f[4098] = 4.800680e+09;
    osc_np[9] = 3;
    osc_v[4608] = 0.1500; osc_f[4608] = 3.807649e+09;
    osc_v[4609] = 0.3675; osc_f[4609] = 4.409672e+09;
    osc_v[4610] = 0.5850; osc_f[4610] = 5.131468e+09;
    osc_np[10] = 3;
    osc_v[5120] = 0.1500; osc_f[5120] = 4.081821e+09;
    osc_v[5121] = 0.3675; osc_f[5121] = 4.738840e+09;
    osc_v[5122] = 0.5850; osc_f[5122] = 5.521031e+09;
    osc_np[11] = 3;
    osc_v[5632] = 0.1500; osc_f[5632] = 4.375131e+09;
    osc_v[5633] = 0.3675; osc_f[5633] = 5.094061e+09;
    osc_v[5634] = 0.5850; osc_f[5634] = 5.946756e+09;
    osc_np[12] = 3;
    osc_v[6144] = 0.1500; osc_f[6144] = 4.751930e+09;
    osc_v[6145] = 0.3675; osc_f[6145] = 5.547014e+09;
    osc_v[6146] = 0.5850; osc_f[6146] = 6.478304e+09;
    osc_np[13] = 3;
    osc_v[6656] = 0.1500; osc_f[6656] = 5.139374e+09;
    osc_v[6657] = 0.3675; osc_f[6657] = 6.019593e+09;
    osc_v[6658] = 0.5850; osc_f[6658] = 7.045238e+09;
    osc_np[14] = 3;
    osc_v[7168] = 0.1500; osc_f[7168] = 5.614561e+09;
    osc_v[7169] = 0.3675; osc_f[7169] = 6.598608e+09;
    osc_v[7170] = 0.5850; osc_f[7170] = 7.732998e+09;
    osc_np[15] = 3;
    osc_v[7680] = 0.1500; osc_f[7680] = 6.138602e+09;
    osc_v[7681] = 0.3675; osc_f[7681] = 7.243316e+09;
    osc_v[7682] = 0.5850; osc_f[7682] = 8.506924e+09;
  end
endtask
