* power_blocks unit bench: the PLL's supply power by block, in lock at N = 16 (4 GHz)
* Run: make all (the netlists), then tclsh benches/unit/power_blocks.tcl tt (writes the options line and
* finds the operating point; `make unit` alone can't run this deck: see below)
*
* The blocks of spice/pll.spice, instantiated here as that file and spice/divider.spice instantiate them
* (the same nets, the same wire loads), but each block on its own supply through its own 0 V source
* from one vdd, so that its own current can be read: the ring (vco: four ring_stage, the cap banks and
* the varactors), the out_buffer that drives clk_out, the out_buffer that drives the divider, the
* divider's div2_tspc and div_counter, bias_cgm, the charge pump, the PFD and the loop filter (its hold
* switches and inverter; its capacitors return to its vdd pin). spice/ and cells/ are not changed.
* What the loop bench measures as the PLL's power is the sum of these sources.
*
* The loop is closed and runs at the lock point of N = 16 in band 11 (the band that loop_mc's fixture
* search chose for the nominal at tt), as the loop bench starts it but with no phase step: the filter's
* C1, C2 and C3 at the preset PRESET (0.3211 V: the nominal's preset at tt in make loop_mc on a1ab20f,
* the control where the ring gives 4 GHz on the fixture's held runs), hold high through the operating
* point (the PFD held clear) and falling at 0.3 ns, the ring kicked by .ic. A pre-run finds the divided
* clock's first rising edge at least 2 ns after hold's fall (the loop bench's HOLD_LEAD); a second run
* from the same operating point puts the reference's first rising edge there, so that the loop starts
* with no phase error, and runs 10 reference cycles. The figures are the mean of each source's current
* over 8 whole reference periods, from the reference's 3rd rising edge to its 11th (32 ns).
* The bench's own drivers and loads are on a supply of their own (vbench), as in the loop bench: the
* reference (25 ps edges through 200 Ohm), en, hold, band and M through 1 kOhm; clk_out loaded by the
* input of the kit's BUFx12f (2.34 fF, the kit's liberty at TT) and fb and wide by an INVx1's (0.62 fF),
* as capacitors, where the loop bench has the kit cells themselves.
* The operating point: ngspice's own search fails on this deck without a node shunt (source stepping
* failed at tt), as on the loop bench's whole PLL. benches/unit/power_blocks.tcl starts it as the loop
* bench does (benches/lib/fixture.tcl, run_shunted with its shunt-free try alone): a finding run of one
* time step with a node shunt, whose node voltages start this deck's run with no shunt (the PFD's and the
* divider's nodes held by .ic, the analog nodes guessed by .nodeset and solved). The line @OPTIONS@ below
* is that runner's options line. No node carries a shunt in the run, so no figure carries a shunt's
* current; where the shunt-free start fails the runner fails, and no shunted figure is printed.
*
* Prints (currents in uA, positive: drawn from vdd; power in uW at the corner's vdd):
*   tfb_first_ns             the divided clock's first rising edge in the pre-run, where the reference starts
*   i_BLOCK_ua, p_BLOCK_uw   for BLOCK = ring, buf_out, buf_div, div2, counter, bias, pump, pfd, filter
*   i_sum_ua, p_sum_mw       their sum: the PLL's own supply
*   fout_ghz                 clk_out's mean frequency over the window (128 rising edges from its start)
*   phase_start_ps, phase_end_ps   the divided edge less the reference edge at the PFD's inputs, at the
*                            window's first and last reference edges (positive: fb lags)
*   vctrl_start_v, vctrl_end_v, c1_drift_mv_us   vctrl at the window's ends, and C1's drift over it
.include corner.spice
.include $ROOT/build/netlists/bias_cgm.spice
.include $ROOT/build/netlists/pfd.spice
.include $ROOT/build/netlists/charge_pump.spice
.include $ROOT/build/netlists/loop_filter.spice
.include $ROOT/build/netlists/ring_stage.spice
.include $ROOT/build/netlists/cap_bank.spice
.include $ROOT/build/netlists/varactor.spice
.include $ROOT/build/netlists/out_buffer.spice
.include $ROOT/build/netlists/div2_tspc.spice
.include $ROOT/build/netlists/div_counter.spice
.include $ROOT/spice/vco.spice
@OPTIONS@
.param preset=0.3211
.param tref=4n ramp={25p/0.8} rsrc=200 thold=0.3n
* t0: the middle of the reference's first rising edge (1 s: the reference held low, the pre-run)
.param t0=1

* ---- supplies: one vdd, a 0 V source into each block's own supply pin ----
vsup vdd 0 {vdd}
vring   vdd vdd_ring   0
vbufo   vdd vdd_bufo   0
vbufd   vdd vdd_bufd   0
vdiv2   vdd vdd_div2   0
vcount  vdd vdd_count  0
vbias   vdd vdd_bias   0
vpump   vdd vdd_pump   0
vpfd    vdd vdd_pfd    0
vfilter vdd vdd_filter 0
* the bench's own drivers and loads
vbench vdd_b 0 {vdd}

* ---- the PLL's blocks, as spice/pll.spice and spice/divider.spice connect them ----
xbias en vbn vbp vmid vcm vdd_bias 0 bias_cgm
xpfd ref fb hold up upb dn dnb wide vdd_pfd 0 pfd
xcp up upb dn dnb vbn vbp icp vdd_pump 0 charge_pump
xlf icp vctrl hold vmid vdd_filter 0 loop_filter
xvco vctrl b0 b1 b2 b3 vbn vcm outp outn vdd_ring 0 vco
xbuf_out outp outn clk_out vbn vdd_bufo 0 out_buffer
xbuf_div outp outn divclk vbn vdd_bufd 0 out_buffer
* the divider (spice/divider.spice): div2_tspc, then div_counter, with its two local wires
xdiv2 divclk q2 q2b vdd_div2 0 div2_tspc
xcount q2 m0 m1 m2 m3 fb vdd_count 0 div_counter
cw_q2 q2 0 {cwire}
cw_q2b q2b 0 {cwire}
* wire loads of the nets local to the pll level (spice/pll.spice)
cw_vbn vbn 0 {cwire}
cw_vcm vcm 0 {cwire}
cw_vbp vbp 0 {cwire}
cw_vmid vmid 0 {cwire}
cw_up up 0 {cwire}
cw_upb upb 0 {cwire}
cw_dn dn 0 {cwire}
cw_dnb dnb 0 {cwire}
cw_icp icp 0 {cwire}
cw_vctrl vctrl 0 {cwire}
cw_outp outp 0 {cwire}
cw_outn outn 0 {cwire}
cw_divclk divclk 0 {cwire}

* ---- the bench: the pll's ports, each with its wire as at the level above ----
vref ref_src 0 pulse(0 {vdd} {t0-ramp/2} {ramp} {ramp} {tref/2-ramp} {tref})
rref ref_src ref {rsrc}
cw_ref ref 0 {cwire}
vhold hold_src 0 pwl(0 {vdd} {thold-ramp/2} {vdd} {thold+ramp/2} 0)
rhold hold_src hold 1k
cw_hold hold 0 {cwire}
* en high; band 11 = b3..b0 1011; M = 8 = m3..m0 1000; each through 1 kOhm to a rail, as the logic holds them
rtie_en vdd_b en 1k
rtie_b0 vdd_b b0 1k
rtie_b1 vdd_b b1 1k
rtie_b2 b2 0 1k
rtie_b3 vdd_b b3 1k
rtie_m0 m0 0 1k
rtie_m1 m1 0 1k
rtie_m2 m2 0 1k
rtie_m3 vdd_b m3 1k
cload_clk clk_out 0 {2.34f*cscale}
cload_fb fb 0 {0.62f*cscale}
cload_wide wide 0 {0.62f*cscale}
cw_clk_out clk_out 0 {cwire}
cw_fb fb 0 {cwire}
cw_wide wide 0 {cwire}

* ---- start: the filter at the preset, the ring kicked; the PFD held clear by hold (no .ic on it) ----
.ic v(vctrl)={preset} v(icp)={preset} v(xlf.n1)={preset}
.ic v(outp)={vdd} v(outn)={vdd-0.3}
.save v(vdd) v(ref) v(fb) v(clk_out) v(vctrl) v(xlf.n1) i(vring) i(vbufo) i(vbufd) i(vdiv2) i(vcount)
+ i(vbias) i(vpump) i(vpfd) i(vfilter)

* the pre-run's transient (the finding run cuts it to one step)
.tran 1p 12n 0 5p
.control
* the pre-run: the reference held low; the divided clock's first rising edge at least 2 ns after hold's fall
run
let vh = v(vdd)[0] / 2
meas tran tfb when v(fb)=$&vh rise=1 from=2.3n
let tfb_first_ns = tfb * 1e9
echo tfb_first_ns = $&tfb_first_ns
* the main run, from the same operating point, the reference's first rising edge at that divided edge
* (values kept as variables: the next analysis makes another plot current)
let tstop = tfb + 10 * 4e-9 + 0.5e-9
set t0s = "$&tfb"
set tstops = "$&tstop"
alterparam t0 = $t0s
reset
tran 1p $tstops 0 5p
let vh = v(vdd)[0] / 2
let vdd_v = v(vdd)[0]
let ta = $t0s + 2 * 4e-9
let tb = $t0s + 10 * 4e-9
meas tran i_ring avg i(vring) from=$&ta to=$&tb
meas tran i_buf_out avg i(vbufo) from=$&ta to=$&tb
meas tran i_buf_div avg i(vbufd) from=$&ta to=$&tb
meas tran i_div2 avg i(vdiv2) from=$&ta to=$&tb
meas tran i_counter avg i(vcount) from=$&ta to=$&tb
meas tran i_bias avg i(vbias) from=$&ta to=$&tb
meas tran i_pump avg i(vpump) from=$&ta to=$&tb
meas tran i_pfd avg i(vpfd) from=$&ta to=$&tb
meas tran i_filter avg i(vfilter) from=$&ta to=$&tb
let i_ring_ua = i_ring * 1e6
let p_ring_uw = i_ring * vdd_v * 1e6
echo i_ring_ua = $&i_ring_ua
echo p_ring_uw = $&p_ring_uw
let i_buf_out_ua = i_buf_out * 1e6
let p_buf_out_uw = i_buf_out * vdd_v * 1e6
echo i_buf_out_ua = $&i_buf_out_ua
echo p_buf_out_uw = $&p_buf_out_uw
let i_buf_div_ua = i_buf_div * 1e6
let p_buf_div_uw = i_buf_div * vdd_v * 1e6
echo i_buf_div_ua = $&i_buf_div_ua
echo p_buf_div_uw = $&p_buf_div_uw
let i_div2_ua = i_div2 * 1e6
let p_div2_uw = i_div2 * vdd_v * 1e6
echo i_div2_ua = $&i_div2_ua
echo p_div2_uw = $&p_div2_uw
let i_counter_ua = i_counter * 1e6
let p_counter_uw = i_counter * vdd_v * 1e6
echo i_counter_ua = $&i_counter_ua
echo p_counter_uw = $&p_counter_uw
let i_bias_ua = i_bias * 1e6
let p_bias_uw = i_bias * vdd_v * 1e6
echo i_bias_ua = $&i_bias_ua
echo p_bias_uw = $&p_bias_uw
let i_pump_ua = i_pump * 1e6
let p_pump_uw = i_pump * vdd_v * 1e6
echo i_pump_ua = $&i_pump_ua
echo p_pump_uw = $&p_pump_uw
let i_pfd_ua = i_pfd * 1e6
let p_pfd_uw = i_pfd * vdd_v * 1e6
echo i_pfd_ua = $&i_pfd_ua
echo p_pfd_uw = $&p_pfd_uw
let i_filter_ua = i_filter * 1e6
let p_filter_uw = i_filter * vdd_v * 1e6
echo i_filter_ua = $&i_filter_ua
echo p_filter_uw = $&p_filter_uw
let i_sum_ua = (i_ring + i_buf_out + i_buf_div + i_div2 + i_counter + i_bias + i_pump + i_pfd + i_filter) * 1e6
let p_sum_mw = i_sum_ua * vdd_v * 1e-3
echo i_sum_ua = $&i_sum_ua
echo p_sum_mw = $&p_sum_mw
* the lock: clk_out's frequency, the phase at the PFD and the control over the window
meas tran tc1 when v(clk_out)=$&vh rise=1 from=$&ta
meas tran tc129 when v(clk_out)=$&vh rise=129 from=$&ta
let fout_ghz = 128 / (tc129 - tc1) / 1e9
echo fout_ghz = $&fout_ghz
let ta0 = ta - 0.5e-9
let ta2 = ta - 2e-9
let tb0 = tb - 0.5e-9
let tb2 = tb - 2e-9
meas tran tra when v(ref)=$&vh rise=1 from=$&ta0
meas tran tfa when v(fb)=$&vh rise=1 from=$&ta2
meas tran trb when v(ref)=$&vh rise=1 from=$&tb0
meas tran tfbb when v(fb)=$&vh rise=1 from=$&tb2
let phase_start_ps = (tfa - tra) * 1e12
let phase_end_ps = (tfbb - trb) * 1e12
echo phase_start_ps = $&phase_start_ps
echo phase_end_ps = $&phase_end_ps
meas tran vca find v(vctrl) at=$&ta
meas tran vcb find v(vctrl) at=$&tb
meas tran c1a find v(xlf.n1) at=$&ta
meas tran c1b find v(xlf.n1) at=$&tb
let vctrl_start_v = vca
let vctrl_end_v = vcb
let c1_drift_mv_us = (c1b - c1a) / (tb - ta) * 1e-3
echo vctrl_start_v = $&vctrl_start_v
echo vctrl_end_v = $&vctrl_end_v
echo c1_drift_mv_us = $&c1_drift_mv_us
.endc
.end
