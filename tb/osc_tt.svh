// Oscillator table of corner tt for the logic's bench: GENERATED, do not edit by hand.
// Generator: scripts/gen_osc_tables.tcl --corner tt --csv <the run's vco_bands.csv>
// Source: the oscillator bench's vco_bands.csv (transistors, schematic with wire loads) of the run
//   `signoff sim signoff/avrin.toml vco --corner tt`
//   on the tree of commit b555894, started 2026-12-19 12:28 UTC.
// Rows used: those at the nominal vdd 0.7000 V (3 control points in band 0);
// the bench's vdd -1 % and +1 % rows are left out. The model interpolates linearly in vctrl.
task osc_table_tt;
  begin
    osc_vdd = 0.7000;
    osc_np[0] = 3;
    osc_v[0] = 0.1500; osc_f[0] = 1.688100e+09;
    osc_v[1] = 0.3500; osc_f[1] = 1.830360e+09;
    osc_v[2] = 0.5500; osc_f[2] = 1.883780e+09;
    osc_np[1] = 3;
    osc_v[512] = 0.1500; osc_f[512] = 1.769280e+09;
    osc_v[513] = 0.3500; osc_f[513] = 1.926250e+09;
    osc_v[514] = 0.5500; osc_f[514] = 1.985060e+09;
    osc_np[2] = 3;
    osc_v[1024] = 0.1500; osc_f[1024] = 1.860970e+09;
    osc_v[1025] = 0.3500; osc_f[1025] = 2.035260e+09;
    osc_v[1026] = 0.5500; osc_f[1026] = 2.100860e+09;
    osc_np[3] = 3;
    osc_v[1536] = 0.1500; osc_f[1536] = 1.958900e+09;
    osc_v[1537] = 0.3500; osc_f[1537] = 2.153050e+09;
    osc_v[1538] = 0.5500; osc_f[1538] = 2.226780e+09;
    osc_np[4] = 3;
    osc_v[2048] = 0.1500; osc_f[2048] = 2.074220e+09;
    osc_v[2049] = 0.3500; osc_f[2049] = 2.292880e+09;
    osc_v[2050] = 0.5500; osc_f[2050] = 2.376590e+09;
    osc_np[5] = 3;
    osc_v[2560] = 0.1500; osc_f[2560] = 2.195440e+09;
    osc_v[2561] = 0.3500; osc_f[2561] = 2.441110e+09;
    osc_v[2562] = 0.5500; osc_f[2562] = 2.535830e+09;
    osc_np[6] = 3;
    osc_v[3072] = 0.1500; osc_f[3072] = 2.334850e+09;
    osc_v[3073] = 0.3500; osc_f[3073] = 2.614940e+09;
    osc_v[3074] = 0.5500; osc_f[3074] = 2.723970e+09;
    osc_np[7] = 3;
    osc_v[3584] = 0.1500; osc_f[3584] = 2.487000e+09;
    osc_v[3585] = 0.3500; osc_f[3585] = 2.807150e+09;
    osc_v[3586] = 0.5500; osc_f[3586] = 2.933190e+09;
    osc_np[8] = 3;
    osc_v[4096] = 0.1500; osc_f[4096] = 2.677430e+09;
    osc_v[4097] = 0.3500; osc_f[4097] = 3.051110e+09;
    osc_v[4098] = 0.5500; osc_f[4098] = 3.199900e+09;
    osc_np[9] = 3;
    osc_v[4608] = 0.1500; osc_f[4608] = 2.876500e+09;
    osc_v[4609] = 0.3500; osc_f[4609] = 3.311930e+09;
    osc_v[4610] = 0.5500; osc_f[4610] = 3.487420e+09;
    osc_np[10] = 3;
    osc_v[5120] = 0.1500; osc_f[5120] = 3.113430e+09;
    osc_v[5121] = 0.3500; osc_f[5121] = 3.623350e+09;
    osc_v[5122] = 0.5500; osc_f[5122] = 3.834380e+09;
    osc_np[11] = 3;
    osc_v[5632] = 0.1500; osc_f[5632] = 3.381560e+09;
    osc_v[5633] = 0.3500; osc_f[5633] = 3.987790e+09;
    osc_v[5634] = 0.5500; osc_f[5634] = 4.245710e+09;
    osc_np[12] = 3;
    osc_v[6144] = 0.1500; osc_f[6144] = 3.710530e+09;
    osc_v[6145] = 0.3500; osc_f[6145] = 4.458780e+09;
    osc_v[6146] = 0.5500; osc_f[6146] = 4.784470e+09;
    osc_np[13] = 3;
    osc_v[6656] = 0.1500; osc_f[6656] = 4.085520e+09;
    osc_v[6657] = 0.3500; osc_f[6657] = 5.007520e+09;
    osc_v[6658] = 0.5500; osc_f[6658] = 5.420800e+09;
    osc_np[14] = 3;
    osc_v[7168] = 0.1500; osc_f[7168] = 4.554140e+09;
    osc_v[7169] = 0.3500; osc_f[7169] = 5.704200e+09;
    osc_v[7170] = 0.5500; osc_f[7170] = 6.241320e+09;
    osc_np[15] = 3;
    osc_v[7680] = 0.1500; osc_f[7680] = 5.109880e+09;
    osc_v[7681] = 0.3500; osc_f[7681] = 6.571290e+09;
    osc_v[7682] = 0.5500; osc_f[7682] = 7.284870e+09;
  end
endtask
