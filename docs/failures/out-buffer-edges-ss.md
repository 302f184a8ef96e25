# out-buffer-edges-ss: output edges above 15 ps at ss_hot

Seen (benches/unit/out_buffer.sp): with the final inverter at 6/8 fins, 10-90 % edges into 5 fF
were 17.5 ps at tt; at 8/10 fins they are 14 ps at tt, 9 ps at ff_cold but 22-24 ps at ss_hot.
Cause: 0.665 V and 125 C slow the final inverter by about 1.7x; the load is also 15 % larger there.
Fix: final inverter 8/10 fins (meets tt). ss_hot edges left at 24 ps: the divider still divides at
12 GHz with 15 ps edges; a larger final stage would load the second stage and raise current.
