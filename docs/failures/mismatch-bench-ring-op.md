# The mismatch bench's ring deck: the operating point under offsets needs the later tries

## Seen
The mismatch bench's seed 1, its ring deck (the fixture's oscillator deck with the seed's offsets,
band 11, vctrl 0.3837 V, tt, transistors, the pump and bias as single devices as before e576a33, one
seed's process run alone): the operating point's five
finding runs (straight to source stepping, at 1, 10, 0.1, 3 and 0.3 GOhm) failed, and so did the
shunted run at 1 GOhm ("singular matrix", at the divider's xdiv.x2.n101); the shunted run at 10 GOhm
served, about 60 s of failed tries later. The same seed's balance deck needed its third finding run
(0.1 GOhm). Seed 0 (no offsets) passed at the first try of each deck.

## Cause
As in the PLL deck's operating point at a mismatch seed (its own failure note): the fixture's .ic that
pushes the ring (outp at vdd, outn 0.3 V below) holds the ring's outputs away from the point that the
offsets move; without that .ic the same deck's operating point converged at 10 GOhm by gmin stepping.
A kick by a current pulse in place of the .ic (0.5 mA for 50 ps) was tried and left out: the nominal
deck's operating point then failed at 10 GOhm, and the seed's ring ran at 4268.26 MHz against 4268.58
with the .ic, so the kick bought nothing that the tries did not.

## Fix
None in the bench: it keeps the fixture's deck as the loop bench's band search runs it, and
::avrin::fixture::run_shunted's tries find the point; a seed whose every try fails is an error of the
bench (exit 1). Open: the ring's operating point under offsets stays fragile.
