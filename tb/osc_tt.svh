// Oscillator table of corner tt for the logic's bench: GENERATED, do not edit by hand.
// Generator: scripts/gen_osc_tables.tcl --corner tt --csv <the run's vco_bands.csv>
// Source: the oscillator bench's vco_bands.csv (transistors, schematic with wire loads) of the run
//   `signoff sim signoff/avrin.toml vco --corner tt (a clean clone of commit cb525b7, run folder build/w_ring/tt)`
//   on the tree of commit cb525b7, started 2026-12-20 19:21.
// Rows used: those at the nominal vdd 0.7000 V (3 control points in band 0);
// the bench's vdd -1 % and +1 % rows are left out. The model interpolates linearly in vctrl.
task osc_table_tt;
  begin
    osc_vdd = 0.7000;
    osc_np[0] = 3;
    osc_v[0] = 0.1500; osc_f[0] = 1.879675e+09;
    osc_v[1] = 0.3500; osc_f[1] = 2.062623e+09;
    osc_v[2] = 0.5500; osc_f[2] = 2.282650e+09;
    osc_np[1] = 3;
    osc_v[512] = 0.1500; osc_f[512] = 1.967198e+09;
    osc_v[513] = 0.3500; osc_f[513] = 2.161787e+09;
    osc_v[514] = 0.5500; osc_f[514] = 2.395891e+09;
    osc_np[2] = 3;
    osc_v[1024] = 0.1500; osc_f[1024] = 2.067908e+09;
    osc_v[1025] = 0.3500; osc_f[1025] = 2.275355e+09;
    osc_v[1026] = 0.5500; osc_f[1026] = 2.524549e+09;
    osc_np[3] = 3;
    osc_v[1536] = 0.1500; osc_f[1536] = 2.172624e+09;
    osc_v[1537] = 0.3500; osc_f[1537] = 2.394035e+09;
    osc_v[1538] = 0.5500; osc_f[1538] = 2.660141e+09;
    osc_np[4] = 3;
    osc_v[2048] = 0.1500; osc_f[2048] = 2.301066e+09;
    osc_v[2049] = 0.3500; osc_f[2049] = 2.538144e+09;
    osc_v[2050] = 0.5500; osc_f[2050] = 2.822064e+09;
    osc_np[5] = 3;
    osc_v[2560] = 0.1500; osc_f[2560] = 2.428944e+09;
    osc_v[2561] = 0.3500; osc_f[2561] = 2.683165e+09;
    osc_v[2562] = 0.5500; osc_f[2562] = 2.987826e+09;
    osc_np[6] = 3;
    osc_v[3072] = 0.1500; osc_f[3072] = 2.578602e+09;
    osc_v[3073] = 0.3500; osc_f[3073] = 2.852128e+09;
    osc_v[3074] = 0.5500; osc_f[3074] = 3.179409e+09;
    osc_np[7] = 3;
    osc_v[3584] = 0.1500; osc_f[3584] = 2.736692e+09;
    osc_v[3585] = 0.3500; osc_f[3585] = 3.031773e+09;
    osc_v[3586] = 0.5500; osc_f[3586] = 3.385325e+09;
    osc_np[8] = 3;
    osc_v[4096] = 0.1500; osc_f[4096] = 2.946419e+09;
    osc_v[4097] = 0.3500; osc_f[4097] = 3.266438e+09;
    osc_v[4098] = 0.5500; osc_f[4098] = 3.647220e+09;
    osc_np[9] = 3;
    osc_v[4608] = 0.1500; osc_f[4608] = 3.149513e+09;
    osc_v[4609] = 0.3500; osc_f[4609] = 3.497676e+09;
    osc_v[4610] = 0.5500; osc_f[4610] = 3.912375e+09;
    osc_np[10] = 3;
    osc_v[5120] = 0.1500; osc_f[5120] = 3.392942e+09;
    osc_v[5121] = 0.3500; osc_f[5121] = 3.773738e+09;
    osc_v[5122] = 0.5500; osc_f[5122] = 4.226955e+09;
    osc_np[11] = 3;
    osc_v[5632] = 0.1500; osc_f[5632] = 3.656512e+09;
    osc_v[5633] = 0.3500; osc_f[5633] = 4.074962e+09;
    osc_v[5634] = 0.5500; osc_f[5634] = 4.573895e+09;
    osc_np[12] = 3;
    osc_v[6144] = 0.1500; osc_f[6144] = 3.996714e+09;
    osc_v[6145] = 0.3500; osc_f[6145] = 4.460314e+09;
    osc_v[6146] = 0.5500; osc_f[6146] = 5.010511e+09;
    osc_np[13] = 3;
    osc_v[6656] = 0.1500; osc_f[6656] = 4.352689e+09;
    osc_v[6657] = 0.3500; osc_f[6657] = 4.868863e+09;
    osc_v[6658] = 0.5500; osc_f[6658] = 5.482104e+09;
    osc_np[14] = 3;
    osc_v[7168] = 0.1500; osc_f[7168] = 4.793904e+09;
    osc_v[7169] = 0.3500; osc_f[7169] = 5.373544e+09;
    osc_v[7170] = 0.5500; osc_f[7170] = 6.060651e+09;
    osc_np[15] = 3;
    osc_v[7680] = 0.1500; osc_f[7680] = 5.288270e+09;
    osc_v[7681] = 0.3500; osc_f[7681] = 5.943590e+09;
    osc_v[7682] = 0.5500; osc_f[7682] = 6.719709e+09;
  end
endtask
