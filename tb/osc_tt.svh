// Oscillator table of corner tt for the logic's bench: GENERATED, do not edit by hand.
// Generator: scripts/gen_osc_tables.tcl --corner tt --csv <the run's vco_bands.csv>
// Source: the oscillator bench's vco_bands.csv (transistors, schematic with wire loads) of the run
//   `signoff sim signoff/avrin.toml vco --corner tt (run folder build/signoff/avrin.sim.vco/spec/vco/tt of a clone of commit 00db2ad)`
//   on the tree of commit 00db2ad, started 2026-12-22 17:27 UTC.
// Rows used: those at the nominal vdd 0.7000 V (3 control points in band 0);
// the bench's vdd -1 % and +1 % rows are left out. The model interpolates linearly in vctrl.
task osc_table_tt;
  begin
    osc_vdd = 0.7000;
    osc_np[0] = 3;
    osc_v[0] = 0.1500; osc_f[0] = 1.779400e+09;
    osc_v[1] = 0.3500; osc_f[1] = 1.944353e+09;
    osc_v[2] = 0.5500; osc_f[2] = 2.141680e+09;
    osc_np[1] = 3;
    osc_v[512] = 0.1500; osc_f[512] = 1.962985e+09;
    osc_v[513] = 0.3500; osc_f[513] = 2.156995e+09;
    osc_v[514] = 0.5500; osc_f[514] = 2.390080e+09;
    osc_np[2] = 3;
    osc_v[1024] = 0.1500; osc_f[1024] = 2.063329e+09;
    osc_v[1025] = 0.3500; osc_f[1025] = 2.270093e+09;
    osc_v[1026] = 0.5500; osc_f[1026] = 2.518171e+09;
    osc_np[3] = 3;
    osc_v[1536] = 0.1500; osc_f[1536] = 2.167645e+09;
    osc_v[1537] = 0.3500; osc_f[1537] = 2.388312e+09;
    osc_v[1538] = 0.5500; osc_f[1538] = 2.653200e+09;
    osc_np[4] = 3;
    osc_v[2048] = 0.1500; osc_f[2048] = 2.295562e+09;
    osc_v[2049] = 0.3500; osc_f[2049] = 2.531820e+09;
    osc_v[2050] = 0.5500; osc_f[2050] = 2.814306e+09;
    osc_np[5] = 3;
    osc_v[2560] = 0.1500; osc_f[2560] = 2.422876e+09;
    osc_v[2561] = 0.3500; osc_f[2561] = 2.676191e+09;
    osc_v[2562] = 0.5500; osc_f[2562] = 2.979398e+09;
    osc_np[6] = 3;
    osc_v[3072] = 0.1500; osc_f[3072] = 2.571898e+09;
    osc_v[3073] = 0.3500; osc_f[3073] = 2.844345e+09;
    osc_v[3074] = 0.5500; osc_f[3074] = 3.169990e+09;
    osc_np[7] = 3;
    osc_v[3584] = 0.1500; osc_f[3584] = 2.729284e+09;
    osc_v[3585] = 0.3500; osc_f[3585] = 3.023159e+09;
    osc_v[3586] = 0.5500; osc_f[3586] = 3.374867e+09;
    osc_np[8] = 3;
    osc_v[4096] = 0.1500; osc_f[4096] = 2.937970e+09;
    osc_v[4097] = 0.3500; osc_f[4097] = 3.256589e+09;
    osc_v[4098] = 0.5500; osc_f[4098] = 3.635072e+09;
    osc_np[9] = 3;
    osc_v[4608] = 0.1500; osc_f[4608] = 3.140005e+09;
    osc_v[4609] = 0.3500; osc_f[4609] = 3.486492e+09;
    osc_v[4610] = 0.5500; osc_f[4610] = 3.898858e+09;
    osc_np[10] = 3;
    osc_v[5120] = 0.1500; osc_f[5120] = 3.382134e+09;
    osc_v[5121] = 0.3500; osc_f[5121] = 3.761005e+09;
    osc_v[5122] = 0.5500; osc_f[5122] = 4.211542e+09;
    osc_np[11] = 3;
    osc_v[5632] = 0.1500; osc_f[5632] = 3.644194e+09;
    osc_v[5633] = 0.3500; osc_f[5633] = 4.060409e+09;
    osc_v[5634] = 0.5500; osc_f[5634] = 4.556152e+09;
    osc_np[12] = 3;
    osc_v[6144] = 0.1500; osc_f[6144] = 3.982317e+09;
    osc_v[6145] = 0.3500; osc_f[6145] = 4.443249e+09;
    osc_v[6146] = 0.5500; osc_f[6146] = 4.989614e+09;
    osc_np[13] = 3;
    osc_v[6656] = 0.1500; osc_f[6656] = 4.335929e+09;
    osc_v[6657] = 0.3500; osc_f[6657] = 4.849026e+09;
    osc_v[6658] = 0.5500; osc_f[6658] = 5.457668e+09;
    osc_np[14] = 3;
    osc_v[7168] = 0.1500; osc_f[7168] = 4.773928e+09;
    osc_v[7169] = 0.3500; osc_f[7169] = 5.349858e+09;
    osc_v[7170] = 0.5500; osc_f[7170] = 6.031484e+09;
    osc_np[15] = 3;
    osc_v[7680] = 0.1500; osc_f[7680] = 5.264475e+09;
    osc_v[7681] = 0.3500; osc_f[7681] = 5.915257e+09;
    osc_v[7682] = 0.5500; osc_f[7682] = 6.684807e+09;
  end
endtask
