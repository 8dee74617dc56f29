# Ring did not start after power-down in the closed loop

The first transistor loop held pd high for 2 ns to park the ring and then released it. No fdiv edge came in the first 100 ns. The bias was up, but both starve lines stayed at their off rails (istarve_n near 0 V), also with the V-to-I settle bypass held for the first 20 ns. In power-down the V-to-I discharges its offset and trim filter, and with the bypass the current takes 300 to 361 ns to settle within 1 % (v2i_settle deck, every corner), so 20 ns of bypass could not restart it and the 100 ns free run saw nothing.

Fix in the bench: the loop starts from the operating point with pd low, every block settled, and the first ring node pulled low by an initial condition. The sequencer must hold settle for at least 400 ns after the bias is up and before the band search counts, which stays open under logic_startup_settle.
