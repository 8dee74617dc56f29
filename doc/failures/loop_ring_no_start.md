# Ring did not start after power-down in the closed loop

The first transistor loop held pd high for 2 ns to park the ring and then released it. No fdiv edge came in the first 100 ns. The bias was up, but both starve lines stayed at their off rails (istarve_n near 0 V), with and without the V-to-I settle bypass held for the first 20 ns. In power-down the V-to-I discharges its offset and trim filter, and the release did not recharge it within 100 ns.

Fix in the bench: the loop starts from the operating point with pd low, every block settled, and the first ring node pulled low by an initial condition. The start-up of the V-to-I after power-down is a block fault of its own, kept open under logic_startup_settle until the V-to-I bench shows the ring current back within 1 % before the band search counts.
