// Oscillator table of corner ss_hot for the logic's bench: GENERATED, do not edit by hand.
// Generator: scripts/gen_osc_tables.tcl --corner ss_hot --csv <the run's vco_bands.csv>
// Source: the oscillator bench's vco_bands.csv (transistors, schematic with wire loads) of the run
//   `signoff sim signoff/avrin.toml vco --corner ss_hot (a clean clone of commit 1ed66ed with bias_cgm's N6 at 6 units, the pump's N17 at 5, the out_buffers' tails at 2 units of 6 fins and the band rule's 7 and 15; run folder build/w_ring/k6_ss_hot2)`
//   on the tree of commit 1ed66ed, started 2026-12-20 20:32.
// Rows used: those at the nominal vdd 0.6650 V (3 control points in band 0);
// the bench's vdd -1 % and +1 % rows are left out. The model interpolates linearly in vctrl.
task osc_table_ss_hot;
  begin
    osc_vdd = 0.6650;
    osc_np[0] = 3;
    osc_v[0] = 0.1500; osc_f[0] = 1.563062e+09;
    osc_v[1] = 0.3325; osc_f[1] = 1.662388e+09;
    osc_v[2] = 0.5150; osc_f[2] = 1.780727e+09;
    osc_np[1] = 3;
    osc_v[512] = 0.1500; osc_f[512] = 1.638939e+09;
    osc_v[513] = 0.3325; osc_f[513] = 1.745041e+09;
    osc_v[514] = 0.5150; osc_f[514] = 1.871597e+09;
    osc_np[2] = 3;
    osc_v[1024] = 0.1500; osc_f[1024] = 1.726141e+09;
    osc_v[1025] = 0.3325; osc_f[1025] = 1.839643e+09;
    osc_v[1026] = 0.5150; osc_f[1026] = 1.975080e+09;
    osc_np[3] = 3;
    osc_v[1536] = 0.1500; osc_f[1536] = 1.817372e+09;
    osc_v[1537] = 0.3325; osc_f[1537] = 1.939039e+09;
    osc_v[1538] = 0.5150; osc_f[1538] = 2.084460e+09;
    osc_np[4] = 3;
    osc_v[2048] = 0.1500; osc_f[2048] = 1.928792e+09;
    osc_v[2049] = 0.3325; osc_f[2049] = 2.059381e+09;
    osc_v[2050] = 0.5150; osc_f[2050] = 2.215296e+09;
    osc_np[5] = 3;
    osc_v[2560] = 0.1500; osc_f[2560] = 2.040852e+09;
    osc_v[2561] = 0.3325; osc_f[2561] = 2.181484e+09;
    osc_v[2562] = 0.5150; osc_f[2562] = 2.349760e+09;
    osc_np[6] = 3;
    osc_v[3072] = 0.1500; osc_f[3072] = 2.172008e+09;
    osc_v[3073] = 0.3325; osc_f[3073] = 2.323841e+09;
    osc_v[3074] = 0.5150; osc_f[3074] = 2.505654e+09;
    osc_np[7] = 3;
    osc_v[3584] = 0.1500; osc_f[3584] = 2.311547e+09;
    osc_v[3585] = 0.3325; osc_f[3585] = 2.476126e+09;
    osc_v[3586] = 0.5150; osc_f[3586] = 2.673680e+09;
    osc_np[8] = 3;
    osc_v[4096] = 0.1500; osc_f[4096] = 2.495590e+09;
    osc_v[4097] = 0.3325; osc_f[4097] = 2.674236e+09;
    osc_v[4098] = 0.5150; osc_f[4098] = 2.888124e+09;
    osc_np[9] = 3;
    osc_v[4608] = 0.1500; osc_f[4608] = 2.676001e+09;
    osc_v[4609] = 0.3325; osc_f[4609] = 2.871184e+09;
    osc_v[4610] = 0.5150; osc_f[4610] = 3.105663e+09;
    osc_np[10] = 3;
    osc_v[5120] = 0.1500; osc_f[5120] = 2.892669e+09;
    osc_v[5121] = 0.3325; osc_f[5121] = 3.106869e+09;
    osc_v[5122] = 0.5150; osc_f[5122] = 3.364648e+09;
    osc_np[11] = 3;
    osc_v[5632] = 0.1500; osc_f[5632] = 3.129456e+09;
    osc_v[5633] = 0.3325; osc_f[5633] = 3.366019e+09;
    osc_v[5634] = 0.5150; osc_f[5634] = 3.651718e+09;
    osc_np[12] = 3;
    osc_v[6144] = 0.1500; osc_f[6144] = 3.435771e+09;
    osc_v[6145] = 0.3325; osc_f[6145] = 3.698380e+09;
    osc_v[6146] = 0.5150; osc_f[6146] = 4.015499e+09;
    osc_np[13] = 3;
    osc_v[6656] = 0.1500; osc_f[6656] = 3.760598e+09;
    osc_v[6657] = 0.3325; osc_f[6657] = 4.054666e+09;
    osc_v[6658] = 0.5150; osc_f[6658] = 4.411097e+09;
    osc_np[14] = 3;
    osc_v[7168] = 0.1500; osc_f[7168] = 4.165094e+09;
    osc_v[7169] = 0.3325; osc_f[7169] = 4.496504e+09;
    osc_v[7170] = 0.5150; osc_f[7170] = 4.899054e+09;
    osc_np[15] = 3;
    osc_v[7680] = 0.1500; osc_f[7680] = 4.623038e+09;
    osc_v[7681] = 0.3325; osc_f[7681] = 4.999694e+09;
    osc_v[7682] = 0.5150; osc_f[7682] = 5.458025e+09;
  end
endtask
