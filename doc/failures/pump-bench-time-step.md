# Locked testbench offset depends on its time step

The oscillator stand-in of the locked testbench (pump) built the fdiv edge from floor() of a phase, a 50 ps ramp with corners, and the run used a 100 ps maximum step. With the steering pump at tt (schematic) the measured offset was 15 ps at a 50 ps step, 6 ps at 20 ps and 4 ps at 10 ps, and the first cut showed cycle-to-cycle jumps of up to 80 ps at ss. Below a 20 ps step the run also stopped with a time step too small at a pulse breakpoint.

The edge is now the tanh of a sine, smooth and about 50 ps wide, and the deck runs with a 20 ps maximum step and minbreak set to merge the pulse source's near-coincident breakpoints. The loop constant was doubled (kdelay 1.2 us/V) and the run shortened to 28 cycles, of which the last 16 are averaged, so the run time stays near two minutes.

The charge balance testbench had a related fault: the detector flops start in an arbitrary state at the operating point, and one mismatch sample started with dn set, which railed dump and read as a 211 ps offset. Both detector testbenches now hold en low until just before the first edge.
