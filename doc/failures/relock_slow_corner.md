# Relock above 3 us at ss

After a 10 ms standby with the loop locked 10 mV inside the lower tracking threshold, the loop took 3.22 us from the standby exit to locked at ss (N = 31), against the specification's 3 us. The run was the logic around the plant with parameters from a development run of the blocks bench at ss (schematic).

Cause: the exit presets vctrl to mid-rail, so the ring restarts about 4 % fast. Before the loop answers, the phase error grows to about 6 ns, and the charge that the pump stores in C1 for it decays only with the filter zero's time constant (about 0.9 us at ss). The settle bypass and the 16 lock cycles add almost 1 us of fixed time.

Fix: the pump runs at its top code while the logic is in acquire and returns to the register's code when lock is declared. The same run gives 2.72 us, and 1.47 us from the upper threshold.
