* bhv_out_buffer: behavioural differential-to-CMOS buffer, the ports of the transistor out_buffer.
*
*   out = vss + (vdd - vss) * (1 + tanh((inp - inn) / vsharp)) / 2
*
* vsharp sets the edge: with the oscillator's 0.275 V per side at 4 GHz the differential input slews
* about 14 mV/ps, so vsharp = 60 mV gives a 10-90 % edge of about 9 ps, slow enough for the 1 ps time
* step and fast enough that the divider's threshold sees a clean edge. No delay (a constant delay
* inside the loop only shifts the oscillator's phase). vbn is not used: the ring stops when the bias
* is off, so the buffer's input is then still.
.subckt bhv_out_buffer inp inn out vbn vdd vss vsharp=0.06
Bout out vss V = V(vdd,vss) * 0.5 * (1 + tanh((V(inp) - V(inn)) / vsharp))
.ends bhv_out_buffer
