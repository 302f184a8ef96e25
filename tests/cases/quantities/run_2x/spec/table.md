| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Band coverage, low end: lowest frequency of all 16 bands over the control range (schematic, oscillator bench) | test case | test case | GHz | tt | - | - | met on the schematic |
| Band coverage, high end: highest frequency of all 16 bands over the control range (schematic, oscillator bench) | test case | - | GHz | tt | - | - | not measured |
| Least overlap of adjacent bands, as a share of the narrower band's tuning range, all 15 pairs (schematic, oscillator bench) | test case | - | % | tt | - | - | not measured |
| Supply pushing \|df/f\| / \|dV/V\| from vdd-1% to vdd+1%, worst of 16 bands at mid control, control held to the loop filter's rail (schematic, oscillator bench) | test case | - | %/% | tt | - | - | not measured |
| Supply pushing \|df/f\| / \|dV/V\| from vdd-1% to vdd+1% at each ratio's lock point (N = 10..18: the band that the logic's rule picks, the control where f = N x 250 MHz), worst of the five (schematic, oscillator bench) | test case | test case | %/% | tt | - | - | met on the schematic |
| Lock reached and held at typical: phase error peak to peak over the last 32 reference cycles (schematic, loop run) | test case | - | ps | tt | - | - | not measured |
| Lock reached and held at every corner: phase error peak to peak over the last 32 reference cycles (schematic, loop run) | test case | test case | ps | tt | - | - | missed on the schematic |
| Output clock at 16 x 250 MHz: \|mean frequency at the buffer's CMOS output over the last 32 reference cycles / 4 GHz - 1\| (schematic, loop run) | test case | - | ppm | tt | - | - | not measured |
| Reference spur at 4 GHz, N = 16, from the output's phase modulation at 250 MHz in lock (schematic, loop run) | test case | - | dBc | tt | - | - | not measured |
| Static phase error, untrimmed: \|mean time from reference edge to divided edge at the PFD inputs\| over the last 32 reference cycles (schematic, loop run) | test case | test case | ps | tt | - | - | met on the schematic |
| Static phase error, untrimmed, under mismatch: worst of 20 fixed seeds (15 mV sigma threshold offset on every transistor instance) of the reference-to-divided offset at which the PFD and the charge pump, with their bias, the reference path and the loop filter at the lock point, deliver no net charge in a reference cycle (schematic, short mismatch run) | test case | - | ps | tt | - | - | not measured |
| Seeds, of the same 20, at which the oscillator with its bias, cap bank, varactor and buffers fails to start and hold oscillation in the band and at the control that N = 16 locks at (schematic, short mismatch run) | test case | - | seeds | tt | - | - | not measured |
| Worst deviation of the charge pump's up or down current from its value without offsets, over the same 20 seeds, at the lock point: the loop's bandwidth follows it (schematic, short mismatch run) | test case | test case | % | tt | - | - | missed on the schematic |
| Power that the PLL draws from its supply, mean over the last 32 reference cycles in lock at 4 GHz; bench drivers and loads on supplies of their own (schematic, loop run) | test case | - | mW | tt | - | - | not measured |
| Model against transistors on the same phase step: largest gap between their phase-error responses, each reference cycle, as a share of the step (model against schematic, loop run) | test case | - | % | tt | - | - | not measured |
| Loop bandwidth (-3 dB of the closed-loop phase transfer) at N = 16, mid-band (model) | test case | - | MHz | tt | - | - | not measured |
| Least loop bandwidth over N = 10..18 and every band that holds N x 250 MHz (model) | test case | test case | MHz | tt | - | - | missed on the schematic |
| Greatest loop bandwidth over N = 10..18 and every band that holds N x 250 MHz (model) | test case | - | MHz | tt | - | - | not measured |
| Jitter peaking of the closed-loop phase transfer, worst over N = 10..18 and every band that holds N x 250 MHz (model) | test case | - | dB | tt | - | - | not measured |
| Integrated random jitter, 10 kHz to 125 MHz, at 4 GHz: estimate from .noise and the impulse sensitivity function (model, estimate) | test case | - | ps | tt | - | - | not measured |
| Cold-start lock including band search, from reset to the lock flag, worst of N = 10..18 (model with the logic co-simulated) | test case | - | us | tt | - | - | not measured |
| Failed checks of the logic's self-checking bench, its loops closed around the model | test case | - | checks | tt | - | - | not measured |
| Cases run by the logic's bench, the one where calibration can't succeed among them | test case | - | cases | tt | - | - | not measured |
| Outputs unknown after reset in the Icarus reset test | test case | - | outputs | tt | - | - | not measured |
| Setup slack of the routed logic at the slow corner, 5 % derate | test case | - | ns | tt | - | - | not measured |
| Hold slack of the routed logic at the slow corner, 5 % derate | test case | - | ns | tt | - | - | not measured |
| Setup slack of the routed logic at the fast corner, 5 % derate | test case | - | ns | tt | - | - | not measured |
| Hold slack of the routed logic at the fast corner, 5 % derate | test case | - | ns | tt | - | - | not measured |
| On-chip-variation derate, early and late, as the flow's timer reports it back | test case | - | % | tt | - | - | not measured |
| Detailed-route violations of the logic's layout from the kit's stock OpenROAD flow | test case | - | markers | tt | - | - | not measured |
| Integrated random jitter, 10 kHz to 125 MHz, at 4 GHz, stretch (model, estimate) | test case | - | ps | tt | - | - | not measured (stretch) |
| Deterministic jitter peak to peak from 10 mV amplitude (20 mV peak to peak) of 100 MHz supply ripple at 4 GHz (model) | test case | - | ps | tt | - | - | not measured (stretch) |
| Output duty cycle's distance from 50 % at the buffer's CMOS output, in lock at 4 GHz (schematic, loop run) | test case | - | % | tt | - | - | not measured (stretch) |
