# Behavioural loop: the transient stalls at one time point (XSPICE logic, 1 ps max step)

**Seen.** `model/loop_bhv.sp` with the proposed filter (icp 70 uA) and a 1 ps max step stopped
advancing at 164.521 ns: ngspice kept printing the same time, used 100 % of a core and never ended
(no "timestep too small", no error; killed by a time-out). The earlier filter (icp 100 uA) had run
to the end with the same settings.

**Cause (part found).** The event list around the stall showed the PFD's fb input bridge giving an
unknown state (`U`) for one time point: the adc_bridge had in_low and in_high 0.2 mV apart, and a
time point fell between them, so the flip-flop was clocked by an unknown. With in_low = in_high
(no unknown band) the stall moved to 228.544 ns, again at a divider output event
(`xdiv.qo` switching, the dac_bridge ramp starting). The rest of the cause is not found: it
depends on where time points fall (the same deck with a 0.8 ps max step runs to the end; a 1 ps
step with 10 ps divider edges stalls too).

**Fix.** Bridges without an unknown band (in_low = in_high = vdd/2); every bridge and flip-flop
output delay 1 ps instead of 0.1 fs; max step 0.8 ps. The run then ends (tt, 40 s).
**Still open:** the stall is sensitive to time-point placement, so a later sweep can meet it
again. Any run of the model needs a time-out around ngspice; a stall is a failed run, never a pass.
