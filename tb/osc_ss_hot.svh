// Oscillator table of corner ss_hot for the logic's bench: GENERATED, do not edit by hand.
// Generator: scripts/gen_osc_tables.tcl --corner ss_hot --csv <the run's vco_bands.csv>
// Source: the oscillator bench's vco_bands.csv (transistors, schematic with wire loads) of the run
//   `signoff sim signoff/avrin.toml vco --corner ss_hot`
//   on the tree of commit b555894, started 2026-12-19 12:28 UTC.
// Rows used: those at the nominal vdd 0.6650 V (3 control points in band 0);
// the bench's vdd -1 % and +1 % rows are left out. The model interpolates linearly in vctrl.
task osc_table_ss_hot;
  begin
    osc_vdd = 0.6650;
    osc_np[0] = 3;
    osc_v[0] = 0.1500; osc_f[0] = 1.358620e+09;
    osc_v[1] = 0.3325; osc_f[1] = 1.424690e+09;
    osc_v[2] = 0.5150; osc_f[2] = 1.449370e+09;
    osc_np[1] = 3;
    osc_v[512] = 0.1500; osc_f[512] = 1.428560e+09;
    osc_v[513] = 0.3325; osc_f[513] = 1.501640e+09;
    osc_v[514] = 0.5150; osc_f[514] = 1.528990e+09;
    osc_np[2] = 3;
    osc_v[1024] = 0.1500; osc_f[1024] = 1.507880e+09;
    osc_v[1025] = 0.3325; osc_f[1025] = 1.589750e+09;
    osc_v[1026] = 0.5150; osc_f[1026] = 1.620240e+09;
    osc_np[3] = 3;
    osc_v[1536] = 0.1500; osc_f[1536] = 1.593180e+09;
    osc_v[1537] = 0.3325; osc_f[1537] = 1.684910e+09;
    osc_v[1538] = 0.5150; osc_f[1538] = 1.719280e+09;
    osc_np[4] = 3;
    osc_v[2048] = 0.1500; osc_f[2048] = 1.694270e+09;
    osc_v[2049] = 0.3325; osc_f[2049] = 1.798640e+09;
    osc_v[2050] = 0.5150; osc_f[2050] = 1.837700e+09;
    osc_np[5] = 3;
    osc_v[2560] = 0.1500; osc_f[2560] = 1.801430e+09;
    osc_v[2561] = 0.3325; osc_f[2561] = 1.919600e+09;
    osc_v[2562] = 0.5150; osc_f[2562] = 1.964080e+09;
    osc_np[6] = 3;
    osc_v[3072] = 0.1500; osc_f[3072] = 1.925880e+09;
    osc_v[3073] = 0.3325; osc_f[3073] = 2.061850e+09;
    osc_v[3074] = 0.5150; osc_f[3074] = 2.113130e+09;
    osc_np[7] = 3;
    osc_v[3584] = 0.1500; osc_f[3584] = 2.063480e+09;
    osc_v[3585] = 0.3325; osc_f[3585] = 2.220380e+09;
    osc_v[3586] = 0.5150; osc_f[3586] = 2.279670e+09;
    osc_np[8] = 3;
    osc_v[4096] = 0.1500; osc_f[4096] = 2.236570e+09;
    osc_v[4097] = 0.3325; osc_f[4097] = 2.422270e+09;
    osc_v[4098] = 0.5150; osc_f[4098] = 2.492850e+09;
    osc_np[9] = 3;
    osc_v[4608] = 0.1500; osc_f[4608] = 2.420840e+09;
    osc_v[4609] = 0.3325; osc_f[4609] = 2.639760e+09;
    osc_v[4610] = 0.5150; osc_f[4610] = 2.724130e+09;
    osc_np[10] = 3;
    osc_v[5120] = 0.1500; osc_f[5120] = 2.642890e+09;
    osc_v[5121] = 0.3325; osc_f[5121] = 2.906670e+09;
    osc_v[5122] = 0.5150; osc_f[5122] = 3.008480e+09;
    osc_np[11] = 3;
    osc_v[5632] = 0.1500; osc_f[5632] = 2.898740e+09;
    osc_v[5633] = 0.3325; osc_f[5633] = 3.219070e+09;
    osc_v[5634] = 0.5150; osc_f[5634] = 3.344000e+09;
    osc_np[12] = 3;
    osc_v[6144] = 0.1500; osc_f[6144] = 3.226320e+09;
    osc_v[6145] = 0.3325; osc_f[6145] = 3.627800e+09;
    osc_v[6146] = 0.5150; osc_f[6146] = 3.771400e+09;
    osc_np[13] = 3;
    osc_v[6656] = 0.1500; osc_f[6656] = 3.604010e+09;
    osc_v[6657] = 0.3325; osc_f[6657] = 4.089220e+09;
    osc_v[6658] = 0.5150; osc_f[6658] = 4.293120e+09;
    osc_np[14] = 3;
    osc_v[7168] = 0.1500; osc_f[7168] = 4.067770e+09;
    osc_v[7169] = 0.3325; osc_f[7169] = 4.714040e+09;
    osc_v[7170] = 0.5150; osc_f[7170] = 4.983980e+09;
    osc_np[15] = 3;
    osc_v[7680] = 0.1500; osc_f[7680] = 4.650260e+09;
    osc_v[7681] = 0.3325; osc_f[7681] = 5.495040e+09;
    osc_v[7682] = 0.5150; osc_f[7682] = 5.825090e+09;
  end
endtask
