# Trim testbench measured one control level only

The first version of testbench trim set the control level with `alter vctrl dc` and then changed the code with `alterparam` and `reset`. In ngspice, `reset` after `alterparam` reloads the deck, so the alter was dropped and every operating point ran at vctrl = vdd/2 instead of 0.45 and 0.55 vdd. A printout of v(vctrl) at each point showed 0.9 V throughout. The steps were then taken where the current is larger than at 0.45 vdd, and the figure read low (mean plus 3 sigma of 0.755 % against 0.820 % with the fix, final cell, tt).

The control level is now a deck parameter set with `alterparam` like the code, and the printout shows 0.81 V and 0.99 V at tt.
