# Ring no longer starved with wide, long starve units

The first cut of the split ring held the starve units' saturation voltage at the longer length, which made them three times wider: pfet W 10 L 1 and nfet W 3.75 L 0.9, 28 units a side and stage (11 fast, 17 static). On the drawn ring of the cell before, with these units swapped into its extracted netlist (development runs only, ring_tune, trim 64), band 0 ran at 2338 and 2390 MHz at tt for vctrl at vdd/2 and 2vdd/3, a gain of 0.07 /V against the 0.5 /V that the loop needs, and band 15 did not reach 14 cycles in 40 ns at ff. With 15 units a side instead of 28 the gain turned negative (2011 to 1912 MHz from 0.4 to 0.6 vdd at tt), and node n1 swung only from 0.36 to 1.37 V.

Cause. The drains of the starve units form each stage's inner nodes sp and sn. Three times the width is three times their junction and overlap capacitance, about 200 fF a side against a node load near 100 fF. That charge holds the inner node near its rail through a transition, so the switch, not the starve current, sets how fast the node moves, and the ring runs as an inverter ring of partial swing whose frequency barely follows the current.

Fix. The units keep the width of the shorter ones and take a higher saturation voltage: pfet W 3.5 L 1 and nfet W 1.25 L 0.7, 21 units a side and stage (11 fast, 10 static), with the V-to-I's diodes of the same geometry. The inner nodes carry about the load of the ring before, and the gain came back to 0.53 /V on band 0 at ss and 0.91 /V on band 7 at tt (drawn ring, extracted, ring_tune). The higher saturation voltage costs headroom, which the lvt pfet and the lower current of the split stage cover: band 0 at 2vdd/3 reaches 1086 MHz at ss and 125 C. The nfet stays at L 0.7 because L 0.9 lowered band 0 at ss by a further 1 %.
