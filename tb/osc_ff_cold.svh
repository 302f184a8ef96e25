// Oscillator table of corner ff_cold for the logic's bench: GENERATED, do not edit by hand.
// Generator: scripts/gen_osc_tables.tcl --corner ff_cold --csv <the run's vco_bands.csv>
// Source: the oscillator bench's vco_bands.csv (transistors, schematic with wire loads) of the run
//   `signoff sim signoff/avrin.toml vco --corner ff_cold (run folder build/signoff/avrin.sim.vco/spec/vco/ff_cold of a clone of commit 00db2ad)`
//   on the tree of commit 00db2ad, started 2026-12-22 17:27 UTC.
// Rows used: those at the nominal vdd 0.7350 V (3 control points in band 0);
// the bench's vdd -1 % and +1 % rows are left out. The model interpolates linearly in vctrl.
task osc_table_ff_cold;
  begin
    osc_vdd = 0.7350;
    osc_np[0] = 3;
    osc_v[0] = 0.1500; osc_f[0] = 2.259178e+09;
    osc_v[1] = 0.3675; osc_f[1] = 2.549220e+09;
    osc_v[2] = 0.5850; osc_f[2] = 2.921217e+09;
    osc_np[1] = 3;
    osc_v[512] = 0.1500; osc_f[512] = 2.479929e+09;
    osc_v[513] = 0.3675; osc_f[513] = 2.817961e+09;
    osc_v[514] = 0.5850; osc_f[514] = 3.253102e+09;
    osc_np[2] = 3;
    osc_v[1024] = 0.1500; osc_f[1024] = 2.601305e+09;
    osc_v[1025] = 0.3675; osc_f[1025] = 2.960689e+09;
    osc_v[1026] = 0.5850; osc_f[1026] = 3.421132e+09;
    osc_np[3] = 3;
    osc_v[1536] = 0.1500; osc_f[1536] = 2.726670e+09;
    osc_v[1537] = 0.3675; osc_f[1537] = 3.108958e+09;
    osc_v[1538] = 0.5850; osc_f[1538] = 3.597689e+09;
    osc_np[4] = 3;
    osc_v[2048] = 0.1500; osc_f[2048] = 2.880911e+09;
    osc_v[2049] = 0.3675; osc_f[2049] = 3.289859e+09;
    osc_v[2050] = 0.5850; osc_f[2050] = 3.808432e+09;
    osc_np[5] = 3;
    osc_v[2560] = 0.1500; osc_f[2560] = 3.033044e+09;
    osc_v[2561] = 0.3675; osc_f[2561] = 3.470063e+09;
    osc_v[2562] = 0.5850; osc_f[2562] = 4.023145e+09;
    osc_np[6] = 3;
    osc_v[3072] = 0.1500; osc_f[3072] = 3.210661e+09;
    osc_v[3073] = 0.3675; osc_f[3073] = 3.679793e+09;
    osc_v[3074] = 0.5850; osc_f[3074] = 4.270506e+09;
    osc_np[7] = 3;
    osc_v[3584] = 0.1500; osc_f[3584] = 3.396680e+09;
    osc_v[3585] = 0.3675; osc_f[3585] = 3.900927e+09;
    osc_v[3586] = 0.5850; osc_f[3586] = 4.534257e+09;
    osc_np[8] = 3;
    osc_v[4096] = 0.1500; osc_f[4096] = 3.644010e+09;
    osc_v[4097] = 0.3675; osc_f[4097] = 4.191084e+09;
    osc_v[4098] = 0.5850; osc_f[4098] = 4.868835e+09;
    osc_np[9] = 3;
    osc_v[4608] = 0.1500; osc_f[4608] = 3.879395e+09;
    osc_v[4609] = 0.3675; osc_f[4609] = 4.471678e+09;
    osc_v[4610] = 0.5850; osc_f[4610] = 5.203801e+09;
    osc_np[10] = 3;
    osc_v[5120] = 0.1500; osc_f[5120] = 4.160067e+09;
    osc_v[5121] = 0.3675; osc_f[5121] = 4.805519e+09;
    osc_v[5122] = 0.5850; osc_f[5122] = 5.598211e+09;
    osc_np[11] = 3;
    osc_v[5632] = 0.1500; osc_f[5632] = 4.460336e+09;
    osc_v[5633] = 0.3675; osc_f[5633] = 5.165612e+09;
    osc_v[5634] = 0.5850; osc_f[5634] = 6.029078e+09;
    osc_np[12] = 3;
    osc_v[6144] = 0.1500; osc_f[6144] = 4.846210e+09;
    osc_v[6145] = 0.3675; osc_f[6145] = 5.625272e+09;
    osc_v[6146] = 0.5850; osc_f[6146] = 6.566597e+09;
    osc_np[13] = 3;
    osc_v[6656] = 0.1500; osc_f[6656] = 5.242875e+09;
    osc_v[6657] = 0.3675; osc_f[6657] = 6.104036e+09;
    osc_v[6658] = 0.5850; osc_f[6658] = 7.139764e+09;
    osc_np[14] = 3;
    osc_v[7168] = 0.1500; osc_f[7168] = 5.729538e+09;
    osc_v[7169] = 0.3675; osc_f[7169] = 6.690446e+09;
    osc_v[7170] = 0.5850; osc_f[7170] = 7.834036e+09;
    osc_np[15] = 3;
    osc_v[7680] = 0.1500; osc_f[7680] = 6.265720e+09;
    osc_v[7681] = 0.3675; osc_f[7681] = 7.342497e+09;
    osc_v[7682] = 0.5850; osc_f[7682] = 8.614121e+09;
  end
endtask
