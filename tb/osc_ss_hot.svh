// Oscillator table of corner ss_hot for the logic's bench: GENERATED, do not edit by hand.
// Generator: scripts/gen_osc_tables.tcl --corner ss_hot --csv <the run's vco_bands.csv>
// Source: the oscillator bench's vco_bands.csv (transistors, schematic with wire loads) of the run
//   `signoff sim signoff/avrin.toml vco --corner ss_hot (a clean clone of commit cb525b7, run folder build/w_ring/ss_hot)`
//   on the tree of commit cb525b7, started 2026-12-20 19:21.
// Rows used: those at the nominal vdd 0.6650 V (3 control points in band 0);
// the bench's vdd -1 % and +1 % rows are left out. The model interpolates linearly in vctrl.
task osc_table_ss_hot;
  begin
    osc_vdd = 0.6650;
    osc_np[0] = 3;
    osc_v[0] = 0.1500; osc_f[0] = 1.616424e+09;
    osc_v[1] = 0.3325; osc_f[1] = 1.713395e+09;
    osc_v[2] = 0.5150; osc_f[2] = 1.833983e+09;
    osc_np[1] = 3;
    osc_v[512] = 0.1500; osc_f[512] = 1.694847e+09;
    osc_v[513] = 0.3325; osc_f[513] = 1.798261e+09;
    osc_v[514] = 0.5150; osc_f[514] = 1.927128e+09;
    osc_np[2] = 3;
    osc_v[1024] = 0.1500; osc_f[1024] = 1.785043e+09;
    osc_v[1025] = 0.3325; osc_f[1025] = 1.895421e+09;
    osc_v[1026] = 0.5150; osc_f[1026] = 2.033170e+09;
    osc_np[3] = 3;
    osc_v[1536] = 0.1500; osc_f[1536] = 1.879367e+09;
    osc_v[1537] = 0.3325; osc_f[1537] = 1.997465e+09;
    osc_v[1538] = 0.5150; osc_f[1538] = 2.145261e+09;
    osc_np[4] = 3;
    osc_v[2048] = 0.1500; osc_f[2048] = 1.994665e+09;
    osc_v[2049] = 0.3325; osc_f[2049] = 2.121100e+09;
    osc_v[2050] = 0.5150; osc_f[2050] = 2.279390e+09;
    osc_np[5] = 3;
    osc_v[2560] = 0.1500; osc_f[2560] = 2.110555e+09;
    osc_v[2561] = 0.3325; osc_f[2561] = 2.246479e+09;
    osc_v[2562] = 0.5150; osc_f[2562] = 2.417233e+09;
    osc_np[6] = 3;
    osc_v[3072] = 0.1500; osc_f[3072] = 2.246270e+09;
    osc_v[3073] = 0.3325; osc_f[3073] = 2.392634e+09;
    osc_v[3074] = 0.5150; osc_f[3074] = 2.577047e+09;
    osc_np[7] = 3;
    osc_v[3584] = 0.1500; osc_f[3584] = 2.390696e+09;
    osc_v[3585] = 0.3325; osc_f[3585] = 2.548975e+09;
    osc_v[3586] = 0.5150; osc_f[3586] = 2.749259e+09;
    osc_np[8] = 3;
    osc_v[4096] = 0.1500; osc_f[4096] = 2.581306e+09;
    osc_v[4097] = 0.3325; osc_f[4097] = 2.752512e+09;
    osc_v[4098] = 0.5150; osc_f[4098] = 2.969140e+09;
    osc_np[9] = 3;
    osc_v[4608] = 0.1500; osc_f[4608] = 2.768133e+09;
    osc_v[4609] = 0.3325; osc_f[4609] = 2.954747e+09;
    osc_v[4610] = 0.5150; osc_f[4610] = 3.192030e+09;
    osc_np[10] = 3;
    osc_v[5120] = 0.1500; osc_f[5120] = 2.992589e+09;
    osc_v[5121] = 0.3325; osc_f[5121] = 3.196810e+09;
    osc_v[5122] = 0.5150; osc_f[5122] = 3.457461e+09;
    osc_np[11] = 3;
    osc_v[5632] = 0.1500; osc_f[5632] = 3.238169e+09;
    osc_v[5633] = 0.3325; osc_f[5633] = 3.463023e+09;
    osc_v[5634] = 0.5150; osc_f[5634] = 3.751934e+09;
    osc_np[12] = 3;
    osc_v[6144] = 0.1500; osc_f[6144] = 3.555844e+09;
    osc_v[6145] = 0.3325; osc_f[6145] = 3.804406e+09;
    osc_v[6146] = 0.5150; osc_f[6146] = 4.124812e+09;
    osc_np[13] = 3;
    osc_v[6656] = 0.1500; osc_f[6656] = 3.892871e+09;
    osc_v[6657] = 0.3325; osc_f[6657] = 4.170257e+09;
    osc_v[6658] = 0.5150; osc_f[6658] = 4.530166e+09;
    osc_np[14] = 3;
    osc_v[7168] = 0.1500; osc_f[7168] = 4.312646e+09;
    osc_v[7169] = 0.3325; osc_f[7169] = 4.624129e+09;
    osc_v[7170] = 0.5150; osc_f[7170] = 5.030073e+09;
    osc_np[15] = 3;
    osc_v[7680] = 0.1500; osc_f[7680] = 4.788181e+09;
    osc_v[7681] = 0.3325; osc_f[7681] = 5.140485e+09;
    osc_v[7682] = 0.5150; osc_f[7682] = 5.602339e+09;
  end
endtask
