# Operating-point decks: a B source with {param} terms held vctrl at the wrong level; ngspice's own start failed at ff_cold

Seen (benches/unit/vco_lock_op.sp, its first form, `make unit` at ss_hot and ff_cold on the tree of
commit 8a2a11c, transistors):
- vctrl came from `bvc vctrl 0 v={vsel}*v(vmid)+{1-vsel}*{vfix}`, meant to give vmid in the band search
  and vfix after it. Every run of the band search read about the same frequency whatever vctrl was meant
  to be, and the first secant step (vfix 0.366 V at ss_hot) gave 3.85045 GHz against 3.85044 at
  "vmid". A one-line deck with the same source gave 0.95 V for vmid = 0.3 V, vsel = 1 (and 1.0 V for
  vfix = 0.4 V, vsel = 0), not 0.3 and 0.4: the varactors sat beyond the top of the control range, where
  the tuning is flat.
- At ff_cold, with ngspice's own operating-point start (gmin stepping first), band 6's transient op
  failed ("Transient op failed, timestep too small"); the deck went on with no vectors and printed
  nothing for that band.

Cause: the B source's expression with brace terms is not what a .param expression gives in ngspice 45
(not looked into further). The ff_cold start: the bias with the whole oscillator, from zero, as
bias.sp's .op at ff_cold failed before (cells/bias_cgm.md).

Fix: vctrl from a unity VCVS on vmid in series with a V source of (1 - vsel) x vfix (the one-line deck
gave 0.3 and 0.4 V), and the deck prints the vctrl applied in each run; the operating point by source
stepping (`.options noopiter gminsteps=0`) with a 1 GOhm node shunt, as ring_tail.sp finds its own. The
figures of the first form were discarded; the deck was rerun at every corner.
