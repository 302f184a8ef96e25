# The model beside the transistors: 26 to 55 % off the step, from an ideal vmid and the ramp's curve

## Seen
The loop bench's model_error_pct (the largest gap between the model's and the transistors' phase-error
responses, as a share of the 300 ps step) was 26.05 % at tt, 55.37 % at ss_hot and 30.00 % at ff_cold.
Those are the loop bench on the tree of commit 1cd83ca with 1b7f8fa's bias (`signoff sim ... loop
--corner C`, 2026-12-19). The largest gaps fell in the first 24 to 72 ns.
- **Under hold:** the model's vctrl fell twice as far toward vmid as the transistors' while hold was
  high before the step: -30.8 against -17.5 mV at 5 ns, tt.
- **At ff_cold:** the model settled at 0.3796 V, 5.4 mV above the transistors' 0.3743 V, and came down
  from the step far more slowly.

## Cause
- **vmid:** the model's vmid was an ideal source. The bias's vmid is a pmos diode from vdd with a
  62 uA sink (cells/bias_cgm.md). The hold switch's current, from a filter preset 35 to 100 mV above
  vmid, flows into the node, and the diode gives way: vmid rises toward the filter and the drag is
  about halved. The port's DC sweep gives about 1.1 kOhm near vmid at tt, more above it.
- **The curve:** the model's tuning curve is the ramp's, its up and down passes averaged. That
  cancels the ring's lag to first order only. At ff_cold the oscillator bench's own check
  (vco_ramp_check.csv) puts the ramp 0.57 % under the held point at mid control in band 8, and the
  loop bench's held fixture runs put it 0.3 to 0.5 % under them. The model's loop therefore needed
  vctrl 5.4 mV higher, and its C1 charged there through the slow zero.

## Fix
- **vmid port:** the model's block runs measure the vmid port by a DC sweep
  (benches/lib/model_blocks.tcl, vmid_iv.csv). The model drives the node with that current against
  its voltage (benches/lib/bhv_loop.tcl), in the loop bench's subset and in the model bench's folder.
- **Held correction:** in the loop bench the band's ramp curve is corrected to the fixture's held runs
  in that band, the preset's four (held_correction).
- **Result:** the model run on the same records (the bench's procedures run apart from the bench)
  gave 4.0 / 2.7 / 5.5 % at tt / ss_hot / ff_cold.
- **Cold start:** with the vmid port the cold start (benches/unit/bhv_coldstart.tcl) took 3.307 /
  3.511 / 3.371 us worst, against 3.355 / 3.503 / 3.267 with the ideal source.
- **Not corrected:** the model bench's own curves (every band) keep the ramp's shape. That is
  within about 0.6 % in frequency, and (an estimate from that slope, not a run) about 4 % in the gain.
