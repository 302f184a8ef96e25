# The loop bench's preset came from a ring that had not settled

## Seen
The loop bench on the tree of commit c009426 with the band fix (`signoff sim signoff/avrin.toml loop
--corner C`, transistors, 2026-12-19): static_phase_ps was 18.9 at tt and 40.67 at ss_hot, against the
specification's 40. The phase error after the step fell, came back up by 20 to 30 ps and then decayed
over hundreds of ns (ss_hot: 53 ps at 204 ns, 38 ps at 412 ns, still falling). By the end the loop had
moved vctrl 1.54 mV (tt) and 3.98 mV (ss_hot) above the preset vpre, and C1 was still charging at
ss_hot (2.85 mV above vpre at 400 ns). The behavioural loop on the bench's own parameter folder, run
apart from the bench on the same start, showed the same shape (26 ps at ss_hot, flat by 300 ns): its
tuning curve, from the model's ramp runs, put 4 GHz about 3.5 mV above vpre too.

## Cause
The oscillator fixture (benches/lib/fixture.tcl) counted the 8 cycles from the 3rd edge after 1 ns.
Its run starts from the operating point, and after the ring's start the bias takes several ns to come
back (the oscillator bench waits T_SETTLE = 5.5 ns for it). The same fixture decks run to 80 ns (band
11 at 0.382 V, tt; band 13 at 0.405 V, ss_hot; transistors, decks not kept) gave:

| window | tt | ss_hot |
|---|---|---|
| 2 to 4 ns (the fixture's) | 4.00097 GHz | 4.00026 GHz |
| 15 to 17 ns | 3.99713 GHz | 3.99174 GHz |
| 35 to 37 ns | 3.99701 GHz | 3.99177 GHz |

So the fixture read 0.10 % and 0.21 % high, and the preset sat that far below the PLL's lock point.
A start that far off in frequency leaves C1 short of its final charge. Only the loop's slow zero
(R1 C1, about 480 ns at ss_hot) makes that up, and until it does the phase error carries a tail. The
last 32 cycles' mean still held it.

Beside it, a DC current that the pump makes up: the fixture's vctrl source supplied about 0.18 uA
(0.177 uA at tt, 0.189 uA at ss_hot), about 13 ps of the steady static phase error at 52 to 57 uA.
That current was the benches' node shunt (1 GOhm from each node to ground, on the ~450 nodes at
vctrl's potential), not the oscillator, which draws about 2 nA (docs/failures/node-shunt-current.md). At ss_hot the pump's up pulse was 104 ps against dn's 63 ps, and the charge pump
alone with those widths (a dev deck: out held at 0.405 V, bias_cgm's vbn and vbp) gave 2.2 fC a cycle.

## Fix
The fixture counts from T_RING = 7 ns, in a run of T_RING + 8 ns. At 8 cycles that fits bands down to
1.4 GHz, as before. It costs about 6 ns more a fixture run, about eight runs a loop bench. With it, the loop bench at the
three corners (`signoff sim ... loop --corner C`, run folders of commit 1cd83ca's benches with
1b7f8fa's bias, 2026-12-19, transistors) preset within 0.1 mV of where the loop settled at ff_cold
(0.3742 against 0.3743 V). The step response then settled without the tail. static_phase_ps was
5.58 / 3.67 / 4.73 and wander_ps 3.94 / 2.95 / 2.69 at tt / ss_hot / ff_cold.
The figures of these runs carry the node shunt's current on vctrl. A line here once said that this
current is not 13 ps of the static error. That was wrong: on the loop bench's decks at the lock point
it was 173 nA at tt and 185 nA at ss_hot with the shunt, and 1.7 and 2.5 nA without, so about +12 ps
of static phase at tt came from the bench alone. The static error under 6 ps above is the net of
that and the loop's own error. Since then, a transient deck's operating point has been found with a
shunt and its run made without one (docs/failures/node-shunt-current.md).
