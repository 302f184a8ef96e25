# varactor_peak.sp: a case served by its fallback start fails the whole run under `make unit`

Seen: `make unit DECK=benches/unit/varactor_peak.sp CORNER=tt` on 4a2a107 (transistors) printed every
case's figures and then "ngspice failed", exit 2. The case b8_vhi (band 8 at mid control, vdd +1 %)
found no operating point from its first two starts (vctrl at vdd/2, then at the case's control:
"Transient op failed, timestep too small ... trouble with node en") and served from its third (0.15 V,
b8_vhi_start_sel = 2). The eight cases at nominal vdd and b8_vlo all started at vdd/2 (start_sel 1).
At ff_cold every case started at vdd/2 and the run passed. At ss_hot every case started at vdd/2,
but the pushing pair's 12-period measures (b8_vlo_f12, b8_vhi_f12) fell outside the 12 ns run
("measure td when: out of interval"), so b8_push_pct_pct was not computed and the run failed too.

Cause: the deck tries its starts in turn by design (its header), and a failed try prints ngspice's
"Error:" lines and "simulation(s) aborted", which `make unit` takes, rightly, as a failed run: the
target cannot tell a try the deck handled from a run that failed.

Fix: not made. The figures of the cases whose start served first (start_sel 1) are read as they are
(docs/operating-points.md says which); the pushing pair's figures (tt, ss_hot) are not used; the 12-period window at ss_hot was not looked into. What would fix it: a
start that serves at every corner for every case (as the oscillator bench's warm start, the ring from
its balanced operating point: docs/failures/vco-cold-start-kick.md), so that no try fails.
