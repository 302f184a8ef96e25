# bias_cgm's vbn filter: the follower's bias, the start's slew and an off copy's operating point

Seen (transistors; decks of the cell with the filter, vbn loaded by 60 fF or by its real users, run on
2026-12-19 in the design's run folder, not kept):
- Widening only the follower's current source N33 from 2 to 3 fins, to slew the filter's 2 pF faster,
  moved vbn from 0.4472 to 0.4571 V at tt (+9.9 mV; +11.5 mV at ss_hot, +6.7 mV at ff_cold).
- With N32 and N33 at 2 fins (4.8 uA) the port took 158 to 255 ns to come within 2 mV after en rose
  (vbn loaded by 60 fF), the slew of 2 pF at 4.8 uA; at ff_cold the bypass then opened (232 ns after
  en) only 1.5 times after that.
- The start bench's DC operating point failed with one copy off (en low at the start): its users'
  inner nodes (the ring tails' drains with vbn at 0) are held by leakage alone. rshunt = 1e9 made it
  converge but drew 0.45 nA from vbn, 0.67 mV across the filter's 500 kOhm at tt in the copy that was
  on and none in the copy whose bypass was still closed: a 0.5 mV error at 600 ns that is not in the
  circuit (rshunt 1e10 to 1e12 did not converge).
- The timer's inverters N40..N43 made of sram devices, to cut the off current at ss_hot (+2.8 nA over
  the cell before the filter, against +11 nA with lvt ones): bias.sp's DC operating point then failed
  at ff_cold ("trouble with node x1.na", the copy whose supply starts at 0 V) and bias_start.sp's at
  tt; with lvt inverters both converge at all three corners.

Cause:
- vbn is the gate of N6 at the current that N5 gives it, at N6's drain y; y sits a follower's
  gate-source voltage below vc, and l=40n devices have gds/Id of about 0.3 /V. More current in the
  same follower raises its gate-source voltage, lowers y, and N6 then needs more gate voltage.
- The follower sources only N33's current into CF.
- The sram inverters: not found. Their leakage at -40 C is far below the other devices', and decks of
  this cell at ff_cold have failed before where a node was held by leakage alone
  (docs/failures/bias_ff_op.md); no node was pinned down here.

Fix:
- N32 and N33 both at 3 fins: the same current density, so y, and vbn, stay within 4 uV of where they
  were (7.2 uA, +2.4 uA of supply current); the port now settles in 105 to 190 ns, and the bypass
  opens 2.5 to 2.8 times later (cells/bias_cgm.md).
- The inverters are lvt (the off current: 4.2 / 101 / 0.69 nA at tt / ss_hot / ff_cold, against 3.8 /
  90 / 0.67 before the filter).
- benches/unit/bias_start.sp starts both copies on (en high at the operating point, no rshunt) and
  drops one copy's en at 50 ns and raises it at 400 ns: the start is read from a real off state of the
  bias (vbn clamped, the bypass closed, the timer reset).

## Withdrawn: the filter's DC drop moved vbn with its users' leakage
The loop bench on the retuned loop with this filter (`signoff sim signoff/avrin.toml loop --corner C`
on the tree of commit 29a3980, 2026-12-19, transistors) settled slowly from its preset: static phase
error 10.0 / 39.2 / 1.5 ps and wander 1.43 / 10.14 / 8.38 ps at tt / ss_hot / ff_cold, the ss_hot
wander over the specification's 10 ps (it was met before). The phase error after the step held a
slow tail of the sign and size that a start about 0.03 % (tt) to 0.12 % (ss_hot) off in frequency
gives (model/loop_design.py's error response of the ss_hot loop with a frequency offset added;
calculated, not simulated), in the order of the gate leakage with temperature (none at ff_cold).
Cause, in part measured: vbn leaves the cell through 500 kOhm, and its users' gates draw a DC gate
current; in the oscillator bench's deck at ss_hot (band 13, vctrl 0.405 V, a 60 ns run) vbn sat
1.16 mV below the core's node vc, that is about 2 nA through the resistor. The loop bench's oscillator
fixture, from which the preset is found, loads vbn with the ring and the buffers only, the pll also
with the pump's gates: the two vbn levels differ, and the preset with them. The same drop makes the
level that the ring's tails see depend on leakage, that is on temperature and on every user's size,
and after en the drop builds up with the filter's 1 us time constant, into the band search and the
lock. Not measured: the pll's own vbn (the operating point of a stand-alone copy of its deck did not
converge without the bench's shunts).
Fix: the filter is withdrawn (the cell is as before it); random jitter is again set by the bias's
vbn noise and stands unmet (signoff/pending). A filter whose DC level holds (the filtered node inside
the bias's own loop, or a far smaller resistor with a far larger capacitor, and a start-up that
settles it before the logic counts) is the next attempt.

## Attempt 2: 50 kOhm and 10 pF, the follower at 12 fins
Built (cells/bias_cgm.md has the sizes and their reasons): RF 50 kOhm and CF 10 pF (318 kHz at tt,
241 kHz at ss_hot, 441 kHz at ff_cold, 24 times below the loop's 7.6 MHz), the follower N32/N33 at 12
fins each (28.8 uA, the same current density: CF five times larger wants the follower four times
stronger to start as fast), the bypass N37/N38 at 8 fins, the timer as before.
Seen (transistors, 2026-12-19, this run folder, on the tree of commit 237821e with this cell):
- The DC drop across RF: 2.1 / 11.3 / 0.8 uV at tt / ss_hot / ff_cold in bias_noise.sp (the users
  held); in a copy of the oscillator bench's deck at ss_hot (band 13, vctrl 0.405 V, rshunt 1e9, 30 ns
  from its operating point, not kept) 0.098 mV at the operating point and 0.138 mV once the ring runs,
  against 1.16 mV with 500 kOhm: about 8.5 times smaller.
- Start (bias_start.sp, the real users): vbn within 2 mV 173 / 232 / 129 ns after en rises, the bypass
  opens at 326 / 444 / 231 ns, the error at 600 ns 0.002 / 0.012 / 0.003 mV.
- Port noise at 8 MHz 3.27 / 3.07 / 3.53 nV/sqrt(Hz) (2.30 / 2.18 / 2.54 with 500 kOhm / 2 pF; 79 / 98 /
  61 without a filter), -20 dB a decade above the pole.
- `signoff sim signoff/avrin.toml vco --corner ss_hot`: pushing 0.2295 %/% (limit 0.25), fmin 1.450,
  fmax 5.277 GHz, overlap 39.1 % (cpu_s 1411.7): unchanged.
- `signoff sim signoff/avrin.toml model --corner tt`: rj_ps 3.45 (an estimate; limit 4), the ring
  73.6 %, the bias 23.5 %, the filter 2.2 %; bw_mhz 7.62 (cpu_s 958.6).
- `signoff sim signoff/avrin.toml loop --corner ss_hot` (53 min of wall time, 3195 CPU-s): band 13,
  vpre 0.406 V, settled from 172 ns, wander 3.32 ps (limit 10; 10.14 with the first cut), static phase
  30.3 ps (limit 40; 39.2), fout 30.8 ppm (limit 100; 79.5), spur -69.8 dBc, power 1.68 mW; the bench's
  model_agreement row gave 64.97 % against 20 (the model's, not this cell's).
Cause: consistent with the first cut's (its DC drop across the filter's resistor): with the drop
about ten times smaller the ss_hot loop settles within its limits (the cause itself not isolated).
Fix: kept (this cell). Not run here: the loop bench at tt and ff_cold, the vco bench at tt and
ff_cold, the model bench at ss_hot and ff_cold, and any bench with WIRE=2.
