# bias_cgm: 5 to 38 uA drawn with en low after the OTA was added

Seen: with en low the bias drew 4.7 uA, then 30-38 uA after a pull-down was put on the OTA's
internal node. Cause: with na and nb clamped to 0 the OTA's input pair is fully on; its load mirror
pulled pb down against the pull-up, which turned the OTA's own tail on (a latch), and the added
pull-down opened a path from pb through the pair to ground.
Fix: an nmos switch (N30, gate en) in the source of the OTA's load mirror, plus a clamp on nb; pb's
pull-up widened to 2 fins. Off current now 0.6 nA (ff_cold) to 90 nA (ss_hot).
