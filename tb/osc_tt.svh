// Oscillator table of corner tt for the logic's bench: GENERATED, do not edit by hand.
// Generator: scripts/gen_osc_tables.tcl --corner tt --csv <the run's vco_bands.csv>
// Source: the oscillator bench's vco_bands.csv (transistors, schematic with wire loads) of the run
//   `signoff sim signoff/avrin.toml vco --corner tt (a clean clone of commit 1ed66ed with bias_cgm's N6 at 6 units, the pump's N17 at 5 and the out_buffers' tails at 2 units of 6 fins; run folder build/w_ring/k6_tt)`
//   on the tree of commit 1ed66ed, started 2026-12-20 20:04.
// Rows used: those at the nominal vdd 0.7000 V (3 control points in band 0);
// the bench's vdd -1 % and +1 % rows are left out. The model interpolates linearly in vctrl.
task osc_table_tt;
  begin
    osc_vdd = 0.7000;
    osc_np[0] = 3;
    osc_v[0] = 0.1500; osc_f[0] = 1.823476e+09;
    osc_v[1] = 0.3500; osc_f[1] = 2.009790e+09;
    osc_v[2] = 0.5500; osc_f[2] = 2.222606e+09;
    osc_np[1] = 3;
    osc_v[512] = 0.1500; osc_f[512] = 1.907801e+09;
    osc_v[513] = 0.3500; osc_f[513] = 2.106367e+09;
    osc_v[514] = 0.5500; osc_f[514] = 2.333051e+09;
    osc_np[2] = 3;
    osc_v[1024] = 0.1500; osc_f[1024] = 2.004715e+09;
    osc_v[1025] = 0.3500; osc_f[1025] = 2.216917e+09;
    osc_v[1026] = 0.5500; osc_f[1026] = 2.458455e+09;
    osc_np[3] = 3;
    osc_v[1536] = 0.1500; osc_f[1536] = 2.105527e+09;
    osc_v[1537] = 0.3500; osc_f[1537] = 2.332501e+09;
    osc_v[1538] = 0.5500; osc_f[1538] = 2.590745e+09;
    osc_np[4] = 3;
    osc_v[2048] = 0.1500; osc_f[2048] = 2.228976e+09;
    osc_v[2049] = 0.3500; osc_f[2049] = 2.472676e+09;
    osc_v[2050] = 0.5500; osc_f[2050] = 2.748471e+09;
    osc_np[5] = 3;
    osc_v[2560] = 0.1500; osc_f[2560] = 2.351974e+09;
    osc_v[2561] = 0.3500; osc_f[2561] = 2.613904e+09;
    osc_v[2562] = 0.5500; osc_f[2562] = 2.910207e+09;
    osc_np[6] = 3;
    osc_v[3072] = 0.1500; osc_f[3072] = 2.495785e+09;
    osc_v[3073] = 0.3500; osc_f[3073] = 2.778344e+09;
    osc_v[3074] = 0.5500; osc_f[3074] = 3.096937e+09;
    osc_np[7] = 3;
    osc_v[3584] = 0.1500; osc_f[3584] = 2.647677e+09;
    osc_v[3585] = 0.3500; osc_f[3585] = 2.953215e+09;
    osc_v[3586] = 0.5500; osc_f[3586] = 3.297664e+09;
    osc_np[8] = 3;
    osc_v[4096] = 0.1500; osc_f[4096] = 2.848751e+09;
    osc_v[4097] = 0.3500; osc_f[4097] = 3.181230e+09;
    osc_v[4098] = 0.5500; osc_f[4098] = 3.552473e+09;
    osc_np[9] = 3;
    osc_v[4608] = 0.1500; osc_f[4608] = 3.043542e+09;
    osc_v[4609] = 0.3500; osc_f[4609] = 3.406116e+09;
    osc_v[4610] = 0.5500; osc_f[4610] = 3.810917e+09;
    osc_np[10] = 3;
    osc_v[5120] = 0.1500; osc_f[5120] = 3.276837e+09;
    osc_v[5121] = 0.3500; osc_f[5121] = 3.674604e+09;
    osc_v[5122] = 0.5500; osc_f[5122] = 4.117486e+09;
    osc_np[11] = 3;
    osc_v[5632] = 0.1500; osc_f[5632] = 3.529381e+09;
    osc_v[5633] = 0.3500; osc_f[5633] = 3.967708e+09;
    osc_v[5634] = 0.5500; osc_f[5634] = 4.455576e+09;
    osc_np[12] = 3;
    osc_v[6144] = 0.1500; osc_f[6144] = 3.854960e+09;
    osc_v[6145] = 0.3500; osc_f[6145] = 4.342356e+09;
    osc_v[6146] = 0.5500; osc_f[6146] = 4.880979e+09;
    osc_np[13] = 3;
    osc_v[6656] = 0.1500; osc_f[6656] = 4.195568e+09;
    osc_v[6657] = 0.3500; osc_f[6657] = 4.739920e+09;
    osc_v[6658] = 0.5500; osc_f[6658] = 5.341032e+09;
    osc_np[14] = 3;
    osc_v[7168] = 0.1500; osc_f[7168] = 4.617248e+09;
    osc_v[7169] = 0.3500; osc_f[7169] = 5.231007e+09;
    osc_v[7170] = 0.5500; osc_f[7170] = 5.905385e+09;
    osc_np[15] = 3;
    osc_v[7680] = 0.1500; osc_f[7680] = 5.089782e+09;
    osc_v[7681] = 0.3500; osc_f[7681] = 5.786464e+09;
    osc_v[7682] = 0.5500; osc_f[7682] = 6.549747e+09;
  end
endtask
