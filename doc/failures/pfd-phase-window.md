# phase_ok blind to a leading fdiv

The first detector sampled NOR(up, dn) on a copy of ref delayed by 1.07 ns. When fdiv leads, dn rises first and falls with the reset that follows ref, so it is always low 1 ns after ref and the lead was never seen. A lag was seen only above about 0.3 ns.

phase_ok now samples 1 ns after the first of the two edges. The rising edge of up OR dn sets a one-shot flop, whose output clocks the sample flop through a delay line and then clears the one-shot, so a 250 ps reset pulse cannot be lost in the line. The first version of the line (four inverters at L = 0.4 um) gave only 0.73 ns from the edge to the sample at tt, so a 0.4 ns lead already read as an error. At L = 0.55 um the window is 0.99 ns at tt, 1.31 ns at ss and 0.75 ns at ff, and pfd_timing checks both signs at 2 ns and at 0.4 ns.
