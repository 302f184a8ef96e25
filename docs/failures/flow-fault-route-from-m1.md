# Flow fault tried: signal routing opened down to M1, no route markers

**Seen.** A planted slip for the layout's fault: flow/config.mk with `MIN_ROUTING_LAYER = M1` added (the
platform's default is M2; M1 carries the cells' pins and rails), to leave detailed-route markers.
Tried in a clone of commit e91ce67 by `signoff sim signoff/avrin.toml flow --corner tt -j 1`, one
core, beside the wire2x sign-off run and one other flow run. Global routing took M1 as its lowest layer
(its log: "Min routing layer: M1"), and the detailed router read 166 violations after its first pass,
then 10, 9 and 0. The routed layout read setup 0.4533 ns slow and 0.7261 ns fast, hold 0.0502 ns and
0.0199 ns, derate 5 %, 0 route violations, 1038 cells: every flow row met (739 s wall, 710.8 s CPU).

**Cause.** The block is small and lightly used (40 % of a 20.9 um square die): the router's repair
passes clear what M1 adds, as they do at the default layers (176, 2, 0 in the margin-left-out try,
docs/failures/flow-fault-no-hold-margin.md).

**What was done.** Not kept as the layout's fault: no row went from met to missed. flow/config.mk keeps
the platform's routing layers.
