# pfd-wide-clear: wide not cleared at ff_cold, and its threshold off 150 ps

Seen (benches/unit/pfd.sp): with the first cut, the lock-window delay line (six inverters with
2 fF each) made wide rise about 250 ps into a long pulse at tt, not 150 ps; with 0.6 fF it rose
about 130 ps in at tt (a 145 ps pulse set it). At ff_cold wide stayed high after the reference edge
when dn was the long pulse: the clear pulse, three unloaded inverters wide (about 15 ps at
ff_cold), was too short to flip the latch.
Cause: delay of capacitor-loaded inverters misjudged by hand; clear pulse sized at tt only.
Fix: 0.75 fF per delay stage; the clear pulse's three inverters each carry 1 fF (about 45 ps at tt).
