# The oscillator fixture's run was too short at ss_hot

Seen: the loop bench at ss_hot stopped in its band search: the fixture's run at band 8, mid control
ended without its last counted edge ("Undefined parameter [t_b]").

Cause: the fixture counted 16 cycles from the 4th rising edge after 1 ns in a 9 ns run, which holds
only down to 2.5 GHz; band 8 at ss_hot (R and C 15 % up, slow devices, 0.665 V) runs near 2.3 GHz.

Fix (benches/lib/fixture.tcl): 8 cycles from the 3rd rising edge, which fit the 9 ns run down to
1.4 GHz; 0.1 ps of crossing error is still 5e-5 of 8 cycles at 4 GHz.
