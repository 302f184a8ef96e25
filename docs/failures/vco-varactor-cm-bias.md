# Supply pushing at low control, ss_hot: the varactor's cm-biased slices took their bias from the ring's outputs

## Seen
The oscillator bench's lock points at ss_hot (the `.ci/run` of be78774, transistors) read 0.1489 %/% at
N = 16 (band 13 at 0.227 V, low in the control range) against 0.1438 at mid control in the worst band.
At low control the varactor's cm-biased slices (N5, N6, N11, N12: rvt and sram, their C-V steps at
vdd - vctrl = 0.51 and 0.59 V) carry most of the gain. Their gates took their DC from the node cm, the
midpoint of 200 kOhm from outp and from outn: the ring's outputs' common mode, vdd - I R/2. At ss_hot
one stage's current moves 0.735 % for 1 % of vdd (its tail stack does not fit under the pair's source:
cells/ring_stage.md), so cm fell 1.77 mV against vdd for 1 % of vdd (benches/unit/ring_tail.sp on the
circuit of b5d350a, whose ring and vbn feed are those of ae78a09, transistors: dcm_mv -0.134 / -1.771 /
-0.037 mV at tt / ss_hot / ff_cold). With vctrl held to vdd by the loop filter, those slices' Vgs fell by as much: less
capacitance, a faster ring, in the same sense as the ring's own pushing (an estimate of about +0.06 %/%
at a low-control lock point). cm was also a slow node of the control path: vctrl reached it through
the channels' capacitance and it settled through 100 kOhm, a doublet near 10 to 30 MHz in the loop
(benches/lib/model_blocks.tcl's control-path runs).

## Cause
A bias taken from the outputs follows the tail current, and the tail current follows vdd wherever the
tail stack runs out of headroom (ss_hot).

## Fix (commit b5d350a)
bias_cgm gains an output vcm before vdd (blocks.md lets it add a replica level for the varactor's
bias): a tail of 8 units of 1 fin (nmos_lvt l=40n) on vbn under a cascode (nmos_slvt l=20n, 24 fins, gate
vbn) draws 1/14 of a stage's current through RV 5.19k from vdd, CV 10 pF across RV (cells/bias_cgm.md
has the sizes and their reasons). The replica's cascode has the headroom that the ring's lacks (vcm
0.40 V at ss_hot), so its current holds with vdd; CV holds vcm to vdd above 3 MHz, as the loop filter
holds vctrl. The varactor takes vcm as a port in place of cm and its two 200 kOhm resistors; the vco
takes it too, and every instance of bias_cgm, varactor and vco was rewired (spice/, benches/, tests/,
model/ and the crossed-pump fault's patch, whose hunk now starts a line lower).

benches/unit/ring_tail.sp (transistors, b5d350a's circuit with RV 5.25k, before the trim to 5.19k):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| cm, the balanced stage's outputs (V) | 0.5044 | 0.4241 | 0.5775 |
| vcm (V) | 0.5020 | 0.4039 | 0.5762 |
| cm's move against vdd for 1 % of vdd (mV) | -0.134 | -1.771 | -0.037 |
| vcm's move against vdd for 1 % of vdd (mV) | -0.044 | -0.362 | -0.026 |

vcm sits 20 mV below cm at ss_hot: the ring's own stack loses current in triode there, and the replica
does not. So the cm slices' steps sit about 20 mV later in the control range at ss_hot than before.

The model bench's control-path decks (benches/lib/model_blocks.tcl's deck_kac_vo and deck_kac, written by a
scratch script at tt on the cells of 6342bd6 (this fix and the next), two grid points, band 0 at 0.30 V and band 8 at 0.50 V, run by
ngspice alone, 2026-12-21): the cm slices' weight w_cm 0.0000 at both (their gates no longer move with
the outputs' level), D at 10 MHz 0.99987 at -0.41 degrees and 0.99997 at -0.14 degrees (0.98 at -2.7
degrees with cm from the outputs, model/README.md). The model bench itself was not run.

## The oscillator bench on it (ss_hot)
`signoff sim signoff/avrin.toml vco --corner ss_hot --out build/h_push/vco_ss` on commit b5d350a
(transistors, 2026-12-21, 1714 CPU-s; every supply pair without a node shunt); before: the run on a clean
clone of cb525b7, whose cells are ae78a09's (docs/failures/vco-pushing-lock-ss.md, attempt 1: the same
bands, their controls within 9 mV; the `.ci/run` of be78774 read pushing_lock 0.1489 there):

| N | band | vctrl (V) | pushing (%/%); before | band's pushing at mid control (%/%) |
|---|---|---|---|---|
| 10 | 7 | 0.2852 | 0.1185; 0.1227 | 0.1184 |
| 12 | 9 | 0.3758 | 0.1219; 0.1224 | 0.1222 |
| 14 | 11 | 0.3632 | 0.1250; 0.1275 | 0.1265 |
| 16 | 13 | 0.2270 | 0.1323; **0.1487** | 0.1331 |
| 18 | 14 | 0.2679 | **0.1364**; 0.1456 | 0.1367 |

pushing_lock 0.1364 %/% (0.1489 in the `.ci/run` of be78774), supply_pushing 0.1421 (0.1438, band 15;
0.1105 in band 0), band_low 1.6156 GHz (1.616), band_high 5.5925 (5.602), band_overlap 31.38 % (33.72),
ring_ma 2.2758 mA (2.2760). The excess at low control is gone: every lock point now reads its band's
mid-control figure within 0.002 %/%, so what is left at ss_hot is the ring's current itself
(docs/failures/vco-tail-corner-rise.md). The gain of 0.016 %/% at N = 16 is a quarter of the estimate
(+0.06) that the cm slices' Vgs move had given. The overlap fell 2.3 points: the cm slices' steps sit
20 mV later at ss_hot. tt and ff_cold were not run on this commit alone (their cm moved 0.13 and 0.04 mV
for 1 % of vdd, their pushing 0.014 and 0.005 %/%); they ran with the next repair on 6342bd6
(docs/failures/vco-tail-corner-rise.md).
