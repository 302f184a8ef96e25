* Mismatch test fixture deck (onto): another bench's deck on the devices of the case deck's flattened
* netlist (CASES is replaced by the test's folder). XP1 and XP2 are pairs, XV an inv, XR2 an rc (no
* transistor: shared); PATHS maps xp1, xp2 and xv to paths of mismatch_deck.sp (xt.xa, xt.xb, xi).
.include CASES/mismatch_header.spice
.include CASES/mismatch_good.spice
vdd vdd 0 0.7
XP1 in m vdd 0 pair
XP2 m n vdd 0 pair
XV n o vdd 0 inv
XR2 o p rc
R9 p 0 1k
.tran 1p 10p
.control
run
.endc
.end
