# Behavioural ring lost its phase after 470 ns

The first behavioural ring integrated its phase in cycles on a 1 F capacitor and made p1 from the sine of that phase. The closed loop stopped at 472 ns with "timestep too small". By then the phase node held about 470 V, so the simulator's relative tolerance allowed an error of about half a cycle and the output edges could not be placed.

Fix: the stand-in ring is an XSPICE d_osc driven by a node that carries the frequency, so the phase never appears as a voltage. The behavioural loop then locked with a static phase error of 2.4 ps and agreed with the model within 2.2 % of the step (behavioural deck at tt, before any transistor cell was in).
