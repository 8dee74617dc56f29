# Band ratio lost to the wire loads, the followers and the extra current

With the estimated wire loads (8 fF a node, 0.6 fF a plate unit), a plate follower on every unit, 24 starve units and the W 12 and W 8 switches, band 0 at 2vdd/3 reached 1161 MHz at ss and 125 C, but band 15 at mid-rail reached 543 MHz at ff and -40 C (ring_tune, schematic, trim 64). The band search for N = 16 then finds no band below 512 MHz and sets cal_fail. The ratio of band 0 at mid-rail at ss to band 15 at mid-rail at ff had fallen from 2.55 in the previous ring to 1.94.

Cause. Three things load band 0 and hardly band 15:
- the fixed load of each node, most of it the next stage's switch gates (about 45 fF with W 16 L 0.35 and W 8 L 0.15) and now 8 fF of wire;
- a follower's gate on every bank unit;
- the ring's frequency follows its current with an exponent near 0.7 on band 0 and 0.85 on band 15, so the starve units bought to lift band 0 lift band 15 nearly as much.

A first fix went too far. With W 6 switches, one follower a group and 20 starve units, the ratio came back (band 0 at 2vdd/3 1203 MHz at ss, band 15 at vdd/3 395 MHz at ff), but the switches now limited band 0 and its gain fell to 0.32 /V at ss. In the blocks bench (schematic, every corner) bands 0 and 1 no longer overlapped at ss (-8.9 %), bandwidth_min fell to 0.74 MHz at ss and peaking rose to 2.65 dB at ff.

Fix. Switches of W 10 (pull-up, lvt L 0.35) and W 8 (pull-down, lvt L 0.15), one follower a group and 20 starve units. The blocks bench on that schematic (estimated loads, every corner) gave range_high 1163 MHz at ss, range_low 392 MHz at ff, band overlap 25.7 % at ss, band-0 gain 0.41 /V at ss, bandwidth 0.97 to 1.75 MHz and peaking 2.20 dB. Band 15 at mid-rail stays under 512 MHz at ff at every temperature (472 MHz at most), so the search for N = 16 has a band on either side of its target.
