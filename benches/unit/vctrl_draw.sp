* vctrl_draw unit bench: the current that the vco's control input draws at its lock point, without and
* with a node shunt
* Run: make build/netlists/ring_stage.spice build/netlists/cap_bank.spice build/netlists/varactor.spice
*      build/netlists/bias_cgm.spice
*      make unit DECK=benches/unit/vctrl_draw.sp CORNER=tt
* The vco (spice/vco.spice) on bias_cgm (en high through 1 kOhm), band 11 (the loop bench's band at tt)
* from the rails through 1 kOhm, vctrl held at VC (0.374 V, the loop's lock point at tt) by a source
* from vdd as the loop filter's capacitors hold it; no divider (it does not touch vctrl). In lock the
* charge pump supplies whatever this source supplies here, so its mean current is the static current
* the loop has to make up: 1 nA for 4 ns a reference period at 52 uA of pump is 0.077 ps of static
* phase. vctrl reaches the varactors' and the cap bank's source and drain straps (their gates are the
* ring's nodes): its DC current is those devices' leakage.
* Prints (nA, positive: the source feeds vctrl):
*   i_op_na      the operating point without a shunt: the ring at its balanced DC point (every stage's
*                outputs at the common mode): the devices' leakage there, with no transient
*   i_run_na     the running ring without a shunt, the mean over 40 whole periods from 10 ns (rising
*                crossings of outp = outn; the run lasts 24 ns, room for band 11 at ss_hot's 3.2 GHz),
*                from the operating point with the ring kicked by .ic
*   i_op_sh_na, i_run_sh_na   the same with rshunt = 1 GOhm (a resistor from every node to ground, what
*                the benches' transients had): the difference is the shunts' current on the nodes
*                that sit at vctrl's potential, about VC / 1 GOhm = 0.37 nA each
*   n_nodes_sh   (i_run_sh - i_run) / (VC / 1 GOhm): how many nodes that is
*   f_run_ghz    the ring's frequency over the same 40 periods, without the shunt, to show the lock point
*   df_sh_ppm    the frequency with the shunt over that without, less 1, ppm
.include corner.spice
.include $ROOT/build/netlists/ring_stage.spice
.include $ROOT/build/netlists/cap_bank.spice
.include $ROOT/build/netlists/varactor.spice
.include $ROOT/build/netlists/bias_cgm.spice
.include $ROOT/spice/vco.spice
.options method=trap
.param code=11 vc=0.374 rpin=1k
vsup vdd 0 {vdd}
vtie vdd_b 0 {vdd}
vctl vdd vctrl {vdd-vc}
ren vdd_b en {rpin*rscale}
xbias en vbn vbp vmid vcm vdd 0 bias_cgm
vb0 b0s 0 {vdd*(floor(code/1)-2*floor(code/2))}
vb1 b1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 b3s 0 {vdd*(floor(code/8)-2*floor(code/16))}
rb0 b0s b0 {rpin*rscale}
rb1 b1s b1 {rpin*rscale}
rb2 b2s b2 {rpin*rscale}
rb3 b3s b3 {rpin*rscale}
xvco vctrl b0 b1 b2 b3 vbn vcm outp outn vdd 0 vco
cw1 outp 0 {cwire}
cw2 outn 0 {cwire}
cw3 vbn 0 {cwire}
cwvcm vcm 0 {cwire}
cw4 vbp 0 {cwire}
cw5 vmid 0 {cwire}
cw6 vctrl 0 {cwire}
.ic v(outp)={vdd} v(outn)={vdd-0.3}
.control
set wr_singlescale
* i(vctl): the current into vctl's + end (vdd) through the source to vctrl
op
let i_op_na = i(vctl) * 1e9
echo i_op_na = $&i_op_na
tran 1p 24n 0 5p
meas tran ta when v(outp)=v(outn) rise=1 from=10n
meas tran tb when v(outp)=v(outn) rise=41 from=10n
* the charge that vctl delivers between the two crossings (interpolated there), over the time
let q_ia = integ(i(vctl))
meas tran ia0 find q_ia at=$&ta
meas tran ia1 find q_ia at=$&tb
let i_run_na = (ia1 - ia0) / (tb - ta) * 1e9
let f_run_ghz = 40 / (tb - ta) / 1e9
echo i_run_na = $&i_run_na
echo f_run_ghz = $&f_run_ghz
* (values kept as variables: the next analysis makes another plot current)
set irun = "$&i_run_na"
set frun = "$&f_run_ghz"
option rshunt=1e9
op
let i_op_sh_na = i(vctl) * 1e9
echo i_op_sh_na = $&i_op_sh_na
tran 1p 24n 0 5p
meas tran tc when v(outp)=v(outn) rise=1 from=10n
meas tran td when v(outp)=v(outn) rise=41 from=10n
* the charge that vctl delivers between the two crossings (interpolated there), over the time
let q_ib = integ(i(vctl))
meas tran ib0 find q_ib at=$&tc
meas tran ib1 find q_ib at=$&td
let i_run_sh_na = (ib1 - ib0) / (td - tc) * 1e9
let n_nodes_sh = (i_run_sh_na - $irun) / (0.374 / 1e9 * 1e9)
let df_sh_ppm = (40 / (td - tc) / 1e9 / $frun - 1) * 1e6
echo i_run_sh_na = $&i_run_sh_na
echo n_nodes_sh = $&n_nodes_sh
echo df_sh_ppm = $&df_sh_ppm
.endc
.end
