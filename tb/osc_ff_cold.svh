// Oscillator table of corner ff_cold for the logic's bench: GENERATED, do not edit by hand.
// Generator: scripts/gen_osc_tables.tcl --corner ff_cold --csv <the run's vco_bands.csv>
// Source: the oscillator bench's vco_bands.csv (transistors, schematic with wire loads) of the run
//   `signoff sim signoff/avrin.toml vco --corner ff_cold`
//   on the tree of commit b555894, started 2026-12-19 12:28 UTC.
// Rows used: those at the nominal vdd 0.7350 V (3 control points in band 0);
// the bench's vdd -1 % and +1 % rows are left out. The model interpolates linearly in vctrl.
task osc_table_ff_cold;
  begin
    osc_vdd = 0.7350;
    osc_np[0] = 3;
    osc_v[0] = 0.1500; osc_f[0] = 2.094020e+09;
    osc_v[1] = 0.3675; osc_f[1] = 2.374650e+09;
    osc_v[2] = 0.5850; osc_f[2] = 2.554600e+09;
    osc_np[1] = 3;
    osc_v[512] = 0.1500; osc_f[512] = 2.185190e+09;
    osc_v[513] = 0.3675; osc_f[513] = 2.491470e+09;
    osc_v[514] = 0.5850; osc_f[514] = 2.685730e+09;
    osc_np[2] = 3;
    osc_v[1024] = 0.1500; osc_f[1024] = 2.285720e+09;
    osc_v[1025] = 0.3675; osc_f[1025] = 2.623970e+09;
    osc_v[1026] = 0.5850; osc_f[1026] = 2.838890e+09;
    osc_np[3] = 3;
    osc_v[1536] = 0.1500; osc_f[1536] = 2.393760e+09;
    osc_v[1537] = 0.3675; osc_f[1537] = 2.763740e+09;
    osc_v[1538] = 0.5850; osc_f[1538] = 3.006950e+09;
    osc_np[4] = 3;
    osc_v[2048] = 0.1500; osc_f[2048] = 2.518330e+09;
    osc_v[2049] = 0.3675; osc_f[2049] = 2.931980e+09;
    osc_v[2050] = 0.5850; osc_f[2050] = 3.203660e+09;
    osc_np[5] = 3;
    osc_v[2560] = 0.1500; osc_f[2560] = 2.644010e+09;
    osc_v[2561] = 0.3675; osc_f[2561] = 3.103500e+09;
    osc_v[2562] = 0.5850; osc_f[2562] = 3.413260e+09;
    osc_np[6] = 3;
    osc_v[3072] = 0.1500; osc_f[3072] = 2.794150e+09;
    osc_v[3073] = 0.3675; osc_f[3073] = 3.308730e+09;
    osc_v[3074] = 0.5850; osc_f[3074] = 3.657120e+09;
    osc_np[7] = 3;
    osc_v[3584] = 0.1500; osc_f[3584] = 2.947410e+09;
    osc_v[3585] = 0.3675; osc_f[3585] = 3.528640e+09;
    osc_v[3586] = 0.5850; osc_f[3586] = 3.925330e+09;
    osc_np[8] = 3;
    osc_v[4096] = 0.1500; osc_f[4096] = 3.139400e+09;
    osc_v[4097] = 0.3675; osc_f[4097] = 3.805460e+09;
    osc_v[4098] = 0.5850; osc_f[4098] = 4.269610e+09;
    osc_np[9] = 3;
    osc_v[4608] = 0.1500; osc_f[4608] = 3.336450e+09;
    osc_v[4609] = 0.3675; osc_f[4609] = 4.087300e+09;
    osc_v[4610] = 0.5850; osc_f[4610] = 4.637950e+09;
    osc_np[10] = 3;
    osc_v[5120] = 0.1500; osc_f[5120] = 3.569190e+09;
    osc_v[5121] = 0.3675; osc_f[5121] = 4.436260e+09;
    osc_v[5122] = 0.5850; osc_f[5122] = 5.087580e+09;
    osc_np[11] = 3;
    osc_v[5632] = 0.1500; osc_f[5632] = 3.814410e+09;
    osc_v[5633] = 0.3675; osc_f[5633] = 4.827970e+09;
    osc_v[5634] = 0.5850; osc_f[5634] = 5.604020e+09;
    osc_np[12] = 3;
    osc_v[6144] = 0.1500; osc_f[6144] = 4.123470e+09;
    osc_v[6145] = 0.3675; osc_f[6145] = 5.318540e+09;
    osc_v[6146] = 0.5850; osc_f[6146] = 6.273690e+09;
    osc_np[13] = 3;
    osc_v[6656] = 0.1500; osc_f[6656] = 4.451920e+09;
    osc_v[6657] = 0.3675; osc_f[6657] = 5.875110e+09;
    osc_v[6658] = 0.5850; osc_f[6658] = 7.052720e+09;
    osc_np[14] = 3;
    osc_v[7168] = 0.1500; osc_f[7168] = 4.854930e+09;
    osc_v[7169] = 0.3675; osc_f[7169] = 6.566480e+09;
    osc_v[7170] = 0.5850; osc_f[7170] = 8.060630e+09;
    osc_np[15] = 3;
    osc_v[7680] = 0.1500; osc_f[7680] = 5.313530e+09;
    osc_v[7681] = 0.3675; osc_f[7681] = 7.386830e+09;
    osc_v[7682] = 0.5850; osc_f[7682] = 9.308720e+09;
  end
endtask
