# Locked testbench offset depends on its time step

The oscillator stand-in of the locked testbench (pump) built the fdiv edge from floor() of a phase, a 50 ps ramp with corners, and the run used a 100 ps maximum step. With the steering pump at tt (schematic) the measured offset was 15 ps at a 50 ps step, 6 ps at 20 ps and 4 ps at 10 ps, and the first cut showed cycle-to-cycle jumps of up to 80 ps at ss. Below a 20 ps step the run also stopped with a time step too small at a pulse breakpoint.

The edge is now the tanh of a sine, smooth and about 50 ps wide, and the deck runs with a 20 ps maximum step and minbreak set to merge the pulse source's near-coincident breakpoints. The loop constant was doubled (kdelay 1.2 us/V) and the run shortened to 28 cycles, of which the last 16 are averaged, so the run time stays near two minutes.

The charge balance testbench had a related fault: the detector flops start in an arbitrary state at the operating point, and one mismatch sample started with dn set, which railed dump and read as a 211 ps offset. Both detector testbenches now hold en low until just before the first edge.

## Three lock points with the route

The bench now carries 4 fF of route on each drive and locks at vdd/3, vdd/2 and 2vdd/3 in turn, so it runs three times as long per sample, and its time step had to be revisited to keep the mismatch runs within CI's budget.

**Seen.** With reltol 1e-4 and 500 ps steps allowed, 20 cycles and the fdiv edge started on the reference edge, the nominal runs read within 0.5 ps of a run held to 10 ps steps, but in the 12 mismatch samples at ss (extracted pump of 4404576, `signoff sim signoff/assure_lock.toml pump --corner ss`) the samples whose fdiv led the reference by 35 to 45 ps read cycles up to 53 ps apart. The same sample 2 on the former deck (20 ps steps, 28 cycles) read a steady -34.48 ps. 200 ps steps still left 12 ps between cycles in sample 3.

**Cause.** An fdiv edge that leads the reference comes from the stand-in's smooth source, which sets no breakpoint, while the step is still as long as the quiet part of the cycle allows. The reference edge has a breakpoint and is resolved.

**Fix.** A pilot pulse source, loaded by a resistor, has corners 300 and 100 ps before each reference edge, and each corner restarts the time step. With it every sample read its eight cycles within 0.9 ps, 500 ps and 200 ps steps gave the same offsets within 0.15 ps, and the 3 sigma figure at ss was -92.1 ps with either (the pump before its local drivers). Sample 1 and 2 read 8.87 and -34.80 ps at vdd/2 against 9.95 and -34.48 on the former deck, whose 20 ps steps read 1 ps off the 10 ps run at ss themselves. Three lock points take about 45 s of CPU a sample, against 82 s for the one point of the former deck.
