* loop_filter and bias_cgm unit bench: the filter's preset from the PLL's real start
* The logic holds en low and hold high in OFF, then raises en (BIAS) and keeps hold high through
* BIAS_WAIT reference cycles and the band search (rtl/avrin_ctrl.sv). With en low bias_cgm ties vmid to
* vdd, so at the operating point every node of the filter sits at vdd; after en rises vmid's pull-down
* (the sink N12) and the hold switches take C2, C3 and C1 down to vmid.
*   XB, XF: bias_cgm and loop_filter as wired in the PLL (spice/pll.spice: vmid with its wire load), hold
*       high through 1 kOhm, en low at the operating point and rising at 20 ns through 1 kOhm with a
*       20 ps edge. The pump's idle leakage on in (pA to nA) is left out: the hold switch outweighs it.
*   XBS, XFS: the same pair with en high at its operating point: the settled values (hold high, so
*       in, vctrl and n1 sit at vmid but for the switches' junction leakage).
* Figures (times from en's rise, ns; errors against the settled copy, mV):
*   vmid_set_v, vctrl_set_v, n1_set_v   the settled copy's operating point
*   t_NODE_1mv_ns, t_NODE_5mv_ns        the last time NODE (n1, in, vctrl, vmid) is 1 mV / 5 mV from its
*                                       settled value; t_vbn_2mv_ns the same for vbn at 2 mV
*   err_NODE_search_mv                  NODE's error when the search starts: en rising + BIAS_WAIT
*                                       (rtl/avrin_params.svh; written below as tsr by hand: change it
*                                       with the logic's)
*   err_NODE_end_mv                     NODE's error at the run's end (a check that the run settled)
* A search that starts again from lock (a retune, TRACK's time-out) has no BIAS_WAIT: hold rises with the
* filter at the lock point, and the first window counts from SEARCH_SETTLE + CNT_SYNC_LAT cycles (40 ns)
* after it, for SEARCH_WINDOW cycles (to 296 ns).
*   XBRL, XFRL / XBRH, XFRH: a bias on from the start and a filter with in, vctrl and n1 at 0.15 V / vdd -
*       0.15 V (the ends of the lock range) at the operating point, hold low, rising at 20 ns.
*   t_re_lo_1mv_ns, t_re_hi_1mv_ns       the last time vctrl is 1 mV from the settled vmid, from hold's rise
*   err_re_lo_w0_mv, err_re_lo_w1_mv    vctrl's error at the first window's start (40 ns) and end (296 ns)
*   (and the same for hi); vmid_re_lo_max_mv, vmid_re_hi_max_mv: vmid's largest move from its level
.include corner.spice
.include $ROOT/build/netlists/loop_filter.spice
.include $ROOT/build/netlists/bias_cgm.spice
.options method=trap reltol=1e-4
* en rises at 20 ns; the search starts BIAS_WAIT reference cycles (4 ns each) later: tenv and tsr in
* the .control section below (the logic's BIAS_WAIT of 256 cycles, 1.024 us)
Vdd vdd 0 {vdd}
Ven ens 0 pwl(0 0 19.99n 0 20.01n {vdd})
Ren ens en {1k*rscale}
Cwen en 0 {cwire}
Vh hs 0 {vdd}
Rh hs hh {1k*rscale}
Cwh hh 0 {cwire}
XB en vbn vbp vmid vcm vdd 0 bias_cgm
XF ip vp hh vmid vdd 0 loop_filter
Cwm vmid 0 {cwire}
* the re-search's copies: en high from the start, hold rising at 20 ns, the filter at a lock point
Vhr hrs 0 pwl(0 0 19.99n 0 20.01n {vdd})
Rhr hrs hr {1k*rscale}
Cwhr hr 0 {cwire}
XBRL vdd vbnrl vbprl vmidrl vcmrl vdd 0 bias_cgm
XFRL iprl vprl hr vmidrl vdd 0 loop_filter
Cwrl vmidrl 0 {cwire}
XBRH vdd vbnrh vbprh vmidrh vcmrh vdd 0 bias_cgm
XFRH iprh vprh hr vmidrh vdd 0 loop_filter
Cwrh vmidrh 0 {cwire}
.ic v(iprl)=0.15 v(vprl)=0.15 v(xfrl.n1)=0.15 v(iprh)={vdd-0.15} v(vprh)={vdd-0.15} v(xfrh.n1)={vdd-0.15}
* the settled copy: en high from the start
XBS vdd vbns vbps vmids vcms vdd 0 bias_cgm
XFS ips vps hh vmids vdd 0 loop_filter
Cwms vmids 0 {cwire}
.control
tran 0.1n 5u 0 1n
let tenv = 20e-9
let tsr = tenv + 1.024e-6
* n1
let err = abs(v(xf.n1) - v(xfs.n1))
let sgn = v(xf.n1) - v(xfs.n1)
meas tran t1 when err=1e-3 cross=last
meas tran t5 when err=5e-3 cross=last
meas tran es find sgn at=$&tsr
meas tran ee find sgn at=4.99u
meas tran sv find v(xfs.n1) at=4.99u
let t1n = (t1 - $&tenv) * 1e9
let t5n = (t5 - $&tenv) * 1e9
let esm = es * 1e3
let eem = ee * 1e3
echo "t_n1_1mv_ns = $&t1n"
echo "t_n1_5mv_ns = $&t5n"
echo "err_n1_search_mv = $&esm"
echo "err_n1_end_mv = $&eem"
echo "n1_set_v = $&sv"
* in
let err = abs(v(ip) - v(ips))
let sgn = v(ip) - v(ips)
meas tran t1 when err=1e-3 cross=last
meas tran t5 when err=5e-3 cross=last
meas tran es find sgn at=$&tsr
meas tran ee find sgn at=4.99u
meas tran sv find v(ips) at=4.99u
let t1n = (t1 - $&tenv) * 1e9
let t5n = (t5 - $&tenv) * 1e9
let esm = es * 1e3
let eem = ee * 1e3
echo "t_in_1mv_ns = $&t1n"
echo "t_in_5mv_ns = $&t5n"
echo "err_in_search_mv = $&esm"
echo "err_in_end_mv = $&eem"
echo "in_set_v = $&sv"
* vctrl
let err = abs(v(vp) - v(vps))
let sgn = v(vp) - v(vps)
meas tran t1 when err=1e-3 cross=last
meas tran t5 when err=5e-3 cross=last
meas tran es find sgn at=$&tsr
meas tran ee find sgn at=4.99u
meas tran sv find v(vps) at=4.99u
let t1n = (t1 - $&tenv) * 1e9
let t5n = (t5 - $&tenv) * 1e9
let esm = es * 1e3
let eem = ee * 1e3
echo "t_vctrl_1mv_ns = $&t1n"
echo "t_vctrl_5mv_ns = $&t5n"
echo "err_vctrl_search_mv = $&esm"
echo "err_vctrl_end_mv = $&eem"
echo "vctrl_set_v = $&sv"
* vmid
let err = abs(v(vmid) - v(vmids))
let sgn = v(vmid) - v(vmids)
meas tran t1 when err=1e-3 cross=last
meas tran t5 when err=5e-3 cross=last
meas tran es find sgn at=$&tsr
meas tran ee find sgn at=4.99u
meas tran sv find v(vmids) at=4.99u
let t1n = (t1 - $&tenv) * 1e9
let t5n = (t5 - $&tenv) * 1e9
let esm = es * 1e3
let eem = ee * 1e3
echo "t_vmid_1mv_ns = $&t1n"
echo "t_vmid_5mv_ns = $&t5n"
echo "err_vmid_search_mv = $&esm"
echo "err_vmid_end_mv = $&eem"
echo "vmid_set_v = $&sv"
* the re-search from the lock range's ends
let tw0 = tenv + 40e-9
let tw1 = tenv + 296e-9
let err = abs(v(vprl) - v(vmids))
meas tran t1 when err=1e-3 cross=last
let sgn = v(vprl) - v(vmids)
meas tran e0 find sgn at=$&tw0
meas tran e1 find sgn at=$&tw1
let dm = abs(v(vmidrl) - v(vmids))
meas tran dmx max dm from=$&tenv to=4.99u
let t1n = (t1 - $&tenv) * 1e9
let e0m = e0 * 1e3
let e1m = e1 * 1e3
let dmm = dmx * 1e3
echo "t_re_lo_1mv_ns = $&t1n"
echo "err_re_lo_w0_mv = $&e0m"
echo "err_re_lo_w1_mv = $&e1m"
echo "vmid_re_lo_max_mv = $&dmm"
let err = abs(v(vprh) - v(vmids))
meas tran t1 when err=1e-3 cross=last
let sgn = v(vprh) - v(vmids)
meas tran e0 find sgn at=$&tw0
meas tran e1 find sgn at=$&tw1
let dm = abs(v(vmidrh) - v(vmids))
meas tran dmx max dm from=$&tenv to=4.99u
let t1n = (t1 - $&tenv) * 1e9
let e0m = e0 * 1e3
let e1m = e1 * 1e3
let dmm = dmx * 1e3
echo "t_re_hi_1mv_ns = $&t1n"
echo "err_re_hi_w0_mv = $&e0m"
echo "err_re_hi_w1_mv = $&e1m"
echo "vmid_re_hi_max_mv = $&dmm"
let errb = abs(v(vbn) - v(vbns))
meas tran tb2 when errb=2e-3 cross=last
let tb2n = (tb2 - $&tenv) * 1e9
echo "t_vbn_2mv_ns = $&tb2n"
wrdata preset v(vmid) v(ip) v(vp) v(xf.n1) v(vmids)
.endc
.end
