# Pump mismatch at the top code when the bias cell feeds it with low resistors

At the ss_passives_low crossing (ss transistors, resistors and capacitors low, 1.71 V, 125 C) the pump at code 3 missed its 5 % match budget over vdd/3 to 2vdd/3 with twice the mismatch that the review had found. Fed by the bench's reference sink, as cp_dc runs it, up and dn differed by 5.7 %. Fed by the bias cell, they differed by 10.4 %, with up at 38.8 uA against dn at 43.0 uA at 2vdd/3. Code 2 held 3.5 % and codes 0 and 1 held 1.1 % or less.

Cause. The bias cell holds vdd/3 across a res_high_po resistor, so with low resistors it delivers 21.7 uA where the bench sink gives 19.0 uA. Every pump unit carries 14 % more current, and the up side, which already leaves saturation above about 1.1 V at code 3 (RV11), loses more of its current near 2vdd/3. The bench sink scales with vdd alone, so it cannot show this case.

Fix. The RV11 repair (commit a177a85) gives each unit group its own cascode, so the cascode no longer starves the units at code 3. The up side's headroom must hold for the largest current that the bias cell delivers, which is at low resistors, not only for the bench sink's 20 uA times vdd/1.8, so the crossings check the pump's match both ways. After the repair, code 3 at ss_passives_low holds 1.6 % from the sink and 2.8 % from the bias cell (make crossings BLOCKS="charge_pump pfd" on a177a85).
